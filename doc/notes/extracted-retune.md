# Retune on the extracted core

The schematic carried 5 fF of estimated wiring on each tank node. The drawn core gives each tank net 14 to 20 fF of extracted wiring, most of it coupling to the plates of its own bank capacitors and to the switch nodes behind them (layout note, section on the tank nets). The tanks are only about 50 fF a side in band H, so the first simulation of the extracted core moved every tank down by about 15 % in frequency, and band H rippled by 15 dB at tt.

## Cause

- Each switched unit's top plate couples about 1 fF to its switch node, and the bottom plates couple to the substrate. These are part of the drawn capacitor and cannot be routed away.
- The Metal5 spines and the port runs to the core edge add the rest, about 0.06 fF/um.
- The first compact floorplan gave 19 to 23 fF on p1, s1 and p2. Shorter spines, narrower ports and reordered track lanes brought them to 16 to 20 fF.

## Retune

The fixed tank capacitors and the T1-secondary trim went to the kit's smallest MIM (1.145 um square, 2.15 fF), which returns their room, and the rest came from the coils and the bank. Each attempt below was a coordinate search over the coils, the band-L switched units, the cross capacitors and the p1 fixed pair, with every candidate drawn, extracted and run through the ac bench at the four corners and the noise bench at slow_hot. The figures are from the extracted core, lowest gain and ripple in dB as band H / band L, NF at slow_hot.

| Attempt | Layout | Change | tt | slow_hot | slow_cold | fast_cold | NF slow_hot |
| --- | --- | --- | --- | --- | --- | --- | --- |
| E1 | first | coils, bank, cross and fixed capacitors only | 14.46 / 11.42, 4.03 / 3.38 | 11.44 / 8.04, 3.80 / 3.02 | 13.42 / 9.78, 3.85 / 3.34 | 17.18 / 13.37, 3.60 / 4.81 | 10.09 / 10.22 |
| E2 | first | also 20 ohm stage-1 degeneration, 2 kohm input feed, stage-2 degeneration and T1 damping | 15.63 / 12.54, 4.03 / 3.42 | 12.24 / 9.12, 4.02 / 3.05 | 14.57 / 10.93, 3.75 / 3.39 | 18.48 / 15.47, 3.83 / 3.96 | 9.46 / 9.50 |
| E3 | second | the same search on the shorter tank nets | 16.01 / 13.03, 3.79 / 3.27 | 12.67 / 9.58, 3.87 / 2.92 | 14.94 / 11.41, 3.74 / 3.27 | 18.90 / 15.96, 3.65 / 3.81 | 9.41 / 9.38 |
| E4 (D2, not kept) | third | T1-secondary trim removed, p1 fixed pair at the smallest MIM, and both splits moved (T1 -0.235 and 210 pH, T2 -0.195 and 218 pH) | 15.35 / 12.36, 3.46 / 2.75 | 12.64 / 8.95, 3.36 / 2.44 | 14.25 / 10.70, 3.80 / 2.78 | 18.17 / 15.66, 3.29 / 2.84 | 9.71 / 9.81 |

E4 was not a coordinate search of this kind, and its best candidate was not kept. Section Attempt E4 below has both.

E3 then compressed by 1.25 dB (band H) and 1.08 dB (band L) at fast_cold, from `signoff run signoff/mikrobandamp.toml`. The stage-1 degeneration went back to 24 ohm, which gives 0.99 and 0.86 dB but NF of 9.80 and 9.81 dB at slow_hot, from `signoff sim signoff/mikrobandamp.toml compression --corner fast_cold --samples 0` and the noise bench. The design keeps 24 ohm, so that the compression rows hold. The figures of the whole run on the final core are in the datasheet.

The wiring lowers every tank's impedance by about 15 %, and the coils had to shrink by 20 % (T1 from 255 to 201 pH) to hold the bands. Stage 1 therefore has about 2 dB less transimpedance, which is what moved NF at slow_hot from 8.9 to 9.8 dB and band-L gain at slow_hot from 10.0 to about 9 dB. The flat part of each transformer also narrowed, so the ripple rose to about 3.8 dB at every corner.

## Common-mode stability at the input

On the extracted core the common-mode reflection at the input exceeded 1 from about 35 to 100 GHz (|Scc11| up to 1.06 at 51 GHz at tt), so mu of the common mode was -1.35 at tt and below zero at every corner. The schematic gave 1.11. The differential mode was stable throughout. The ring-down bench, which drives the input from 50 ohm a side and kicks the common mode, still saw it decay.

The tail of stage 1 carries only common mode. Its drawn wiring (49 fF) and the collectors of the tail transistors give the input-pair emitters a capacitive common-mode load, and an emitter loaded by a capacitor shows a negative resistance at the base of about ft/(2 pi f^2 C). The 2 kohm feed resistors are the only loss in parallel with it, so a few femtofarads decide the sign.

### Attempts 1 and 2

Changing the input feed from 2 to 1 kohm or the stage-1 degeneration from 20 to 24 ohm left mu unchanged on the extracted core. We ran the sparams deck of tt by hand with ngspice on edited copies of the extracted netlist that signoff wrote. Removing the wiring capacitors of the stage-1 tail, collectors or bases one group at a time left mu of the common mode at -1.25 to -1.35. The schematic core in the same deck gave -1.44, and a bisection on the schematic traced it to the input feed: 1 kohm a side gave 1.11, 2 kohm -1.34. On the extracted core 1 kohm is no longer enough (-1.35). A series 20 ohm and 0.6 pF from the tail to ground (ideal elements added to the extracted netlist) gave 1.10 in both bands at tt, with the differential mu unchanged.

Drawn with kit devices (20 ohm rppd, 600 fF cap_cmim on the axis row), that snubber passed DRC and LVS and gave 1.10 in band L at fast_cold, but band H stayed at -0.91 there, and the longer axis row added 0.6 to 1.5 fF to every tank net, which cost 1.3 dB of band-H gain at slow_hot. It was reverted.

### Attempt 3

We first looked for the band-H failure at fast_cold on copies of the fast_cold run folder of `signoff sim signoff/mikrobandamp.toml sparams --corner fast_cold --samples 0`, with ideal elements added to the extracted netlist as a probe only. A copy with the corner lines of the run deck changed served for tt, slow_hot and slow_cold. Once the common mode is stable its mu is set at 1 or 100 GHz, and when it is not mu is near -1.3 whatever the margin, so the table gives the peak of |Scc11| from 1 to 100 GHz, which must stay below 1.

| Probe at fast_cold, tail to ground | Band H peak | Band L peak |
| --- | --- | --- |
| none | 1.107 at 78 GHz | 1.108 at 79 GHz |
| 0.6 pF alone | 1.014 at 24 GHz | 1.014 at 24 GHz |
| 20 ohm and 0.3 pF | 1.014 at 46 GHz | 1.011 at 43 GHz |
| 40 ohm and 0.6 pF | 1.012 at 77 GHz | 1.013 at 76 GHz |
| 20 ohm and 0.6 pF | 0.9967 at 46 GHz | 0.9935 at 43 GHz |
| 20 ohm and 0.6 pF, 10 fF more on the tail | 0.9995 | 0.9960 |
| 20 ohm and 0.6 pF, 1 fF more on every tank net | 0.9963 | 0.9932 |
| 10 ohm and 0.6 pF | 0.9921 | 0.9911 |
| 20 ohm and 1.2 pF | 0.9878 | 0.9843 |
| 15 ohm and 1.2 pF | 0.9820 | 0.9795 |
| 10 ohm and 1.2 pF | 0.9764 | 0.9750 |
| 9 ohm and 0.72 pF (the drawn snubber at bcs) | 0.9866 | 0.9858 |

- The 20 ohm and 0.6 pF snubber left 0.3 % between the peak and 1 in band H, where the common-mode peak lies higher than in band L. About 10 fF more on the tail uses that up, while 1 fF more on every tank net does not matter. The reverted layout was not extracted again, but the tail wiring that a drawn snubber adds is of that order (5.7 fF for the one below), which explains why band H failed at fast_cold and band L did not.
- A larger capacitor and a smaller resistor keep the tail resistive over more of the sweep. A capacitor alone leaves the tail capacitive and fails near 24 GHz, 0.3 pF fails in band, and 40 ohm fails above 70 GHz.
- The drawn value moved to its corners (about 10 ohm and 0.8 pF at tt, 11 ohm and 0.88 pF at slow_hot and slow_cold) peaks at 0.985 to 0.986 near 10 to 14 GHz, where the capacitor runs out.

We drew the snubber as two equal halves, one in each half of the core, each a 20 ohm rppd (w 10 um, l 0.5 um) and a 0.4 pF cap_cmim (29.1 by 9.19 um) in series from the tail to ground. In parallel they give 10 ohm and 0.8 pF. The resistors sit on rows 1 and -1 after the degeneration resistors, and the capacitors beside the input capacitors on rows 2 and -2, as tall as those. Nothing moved right of the stage-1 region, and the extraction (`signoff extract signoff/mba_core.toml mba_core`) gives every tank net the same capacitance as before to 0.01 fF and the tail 5.7 fF more (55.0 fF). `signoff run signoff/mba_core.toml --only drc,lvs,pex` passes.

Figures of the drawn snubber, extracted core, from `signoff sim signoff/mikrobandamp.toml BENCH --corner CORNER --samples 0` (the phase spread from the same command without `--samples 0`, 40 samples at tt):

| Row | tt | slow_hot | slow_cold | fast_cold | Before |
| --- | --- | --- | --- | --- | --- |
| mu_h | 1.090 | 1.076 | 1.077 | 1.102 | -1.37 (fast_cold) |
| mu_l | 1.100 | 1.097 | 1.097 | 1.098 | -1.42 (fast_cold) |
| peak of abs(Scc11) | 0.986 | 0.986 | 0.986 | 0.987 | 1.107 (fast_cold) |
| lowest gain, band H / band L (dB) | 15.32 / 12.32 | 12.10 / 8.91 | 14.22 / 10.67 | 18.17 / 15.19 | 12.09 / 8.91 (slow_hot) |
| ripple, band H / band L (dB) | 3.76 / 3.25 | 3.84 / 2.89 | 3.77 / 3.24 | 3.63 / 3.81 | 3.85 (slow_hot) / 3.81 (fast_cold) |
| NF, band H / band L (dB) | | 9.79 / 9.82 | | | 9.80 / 9.81 |
| gain change at -14 dBm, band H / band L (dB) | | | | 0.97 / 0.82 | 0.99 / 0.86 |
| ring-down ratio | 0.054 | | | | 0.054 |
| supply power (mW), highest HBT collector-emitter voltage (V) | 36.53, 1.19 | | | | 36.53, 1.19 |
| phase spread sigma, band H / band L (deg) | 1.40 / 1.13 | | | | 1.61 / 1.33 |
| gain spread sigma, band H / band L (dB, stretch) | 0.211 / 0.181 | | | | 0.199 / 0.169 |

Both mu rows are met at every corner. In band H at tt, slow_hot and slow_cold the lowest mu is now that of the differential mode at 100 GHz (1.076 at slow_hot), which the snubber does not touch. The common mode has its lowest mu, 1.09 to 1.10, at 100 GHz, and at 1 GHz at fast_cold. The tanks did not move, so no coil or bank value was retuned. The mismatch figures moved in opposite directions by about the scatter of a sigma from 40 samples (about 11 %). The added devices change the order of the mismatch draws, so we read these as a new draw and not as an effect of the snubber.

## Attempt E4

E4 looked for a lever that the searches of E1 to E3 did not move. All figures are from the extracted core. The probes ran ngspice once each on a copy of a run folder of `signoff sim signoff/mikrobandamp.toml BENCH --corner C --samples 0` on the committed design, with the edit named in the text applied to the copied deck or netlist. The candidates ran through that command itself.

### Where the ripple sits

The ac deck of a probe also wrote the gain from EMF/2 to the T1 secondary (stage 1 and T1) and from the T1 secondary to the output (stage 2, T2 and the mixer load). Their spread across each band, peak to peak in dB:

| Corner | Band H, to s1 | Band H, s1 to output | Band L, to s1 | Band L, s1 to output |
| --- | --- | --- | --- | --- |
| tt | 3.70 | 1.12 | 3.34 | 1.29 |
| slow_hot | 3.16 | 2.11 | 2.74 | 0.64 |
| fast_cold | 4.32 | 1.21 | 3.57 | 2.88 |

- T1 carries the ripple. Its two peaks sit near or outside the band edges and it droops by 3 to 4 dB between them, because its tanks are lightly damped for noise. The T2 stage varies by about 1 dB, except at the upper edge of band H at slow_hot and the lower edge of band L at fast_cold.
- The lowest band-L gain at slow_hot lies at the band centre (32 GHz, 8.91 dB), in the T1 dip. The compression rows are taken at the band centres at fast_cold, where band H gives 0.97 dB against 1 dB. Filling the T1 dip raises the band-centre gain at every corner, so a change that helps gain_l at slow_hot must leave the fast_cold centre gains where they are.

### Tail current above 27 C

More tail current at 85 C alone would raise gain_l and lower the NF at slow_hot without touching tt (power) or fast_cold (compression). Probes with the bench's reference current raised at slow_hot give its worth:

| Reference current | Supply current | Lowest gain H / L (dB) | Ripple H / L (dB) | NF H / L (dB) | Tail collector-emitter voltage, stage 1 / stage 2 |
| --- | --- | --- | --- | --- | --- |
| 100 uA | 14.95 mA | 12.10 / 8.91 | 3.84 / 2.89 | 9.79 / 9.82 | 0.40 / 0.51 V |
| 120 uA | not printed | 13.02 / 9.82 | 4.03 / 2.83 | 9.50 / 9.47 | not printed |
| 130 uA | 20.56 mA | 13.31 / 10.14 | 4.14 / 2.81 | not run | 0.27 / 0.38 V |

A rise of about 20 % is what the stage-1 tail can take at slow_hot. We then tried to build it as a hot-only boost in the bias block: an npn13G2 (Nx=1) with its collector on vtail and its emitter into the reference emitter node, its base on a divider from vcc of rhigh (w 0.5 um, length varied) over rppd (w 0.5 um, l 113 um). rhigh falls with temperature, so the base level should rise. Operating points of the whole IP, one ngspice run a corner with the top length stepped:

| rhigh length | Supply current at tt | Supply current at slow_hot |
| --- | --- | --- |
| none | 14.61 mA | 14.95 mA |
| 38 um | +0.5 % | +1.0 % |
| 34 um | +4.0 % | +4.7 % |
| 30 um | +21.7 % | +18.6 % |

The boost is about as strong at tt as at slow_hot, and 37 mW at tt leaves room for only 1.3 % more current there. The reference HBT needs 0.791 V at tt and 0.743 V at slow_hot (vtail less the reference emitter, from the same probes), only 48 mV less over 58 K, because slow_hot also takes the wcs HBT. The base level comes from vcc, which is 5 % lower at slow_hot (about 40 mV at the base), and the res_wcs corner moves rhigh against rppd. A boost that holds at tt and acts at slow_hot would need a level that neither vcc nor the resistor corner moves, which the bias block does not have. We kept no part of it.

### Coils and splits alone

The two stages add in dB, and the s1-to-output gain does not depend on T1. Fifteen probes at slow_hot and fast_cold each moved one of k1 (-0.20, -0.24), the T1 coil (193, 209 pH), k2 (-0.17, -0.24) or the T2 coil (214, 230 pH). A search over a quadratic interpolation of both stage gains then held the fast_cold centre gains and gain_l at slow_hot. Every point that lowered both ripples also lowered the T1 gain from 34 to 38 GHz in band L at slow_hot, where nf_l peaks. The best of them, C1 (T1 -0.235 and 201 pH, T2 -0.17 and 224 pH), gave, from the ac bench at the four corners and the noise bench:

| Row | tt | slow_hot | slow_cold | fast_cold |
| --- | --- | --- | --- | --- |
| lowest gain, H / L (dB) | 15.33 / 12.35 | 11.50 / 8.94 | 14.28 / 10.73 | 18.12 / 14.79 |
| ripple, H / L (dB) | 3.25 / 2.74 | 3.76 / 2.40 | 2.93 / 2.74 | 3.15 / 3.71 |
| NF, H / L (dB) | | 9.77 / 9.93 | | |

nf_l rose by 0.11 dB, so the committed splits sit on the trade between the ripple rows and the T1 gain that the noise needs.

### Less T1 capacitance, then the splits

The two 2.15 fF trim capacitors on the T1 secondary were meant as room for wiring, and the wiring took more than that room. We removed them and took the p1 fixed pair from 1.3 to 1.145 um (2.7 to 2.15 fF), which takes about 2 fF from each side of both T1 tanks. The extraction (`signoff extract signoff/mba_core.toml mba_core`) gives s1p and s1n 17.44 and 18.21 fF of wiring (18.09 and 18.85 fF before), and the other tank nets within 0.03 fF of their old values. `signoff run signoff/mba_core.toml --only drc,lvs,pex` passes.

With the same two MIM edits in the old extracted netlist, probes at slow_hot, slow_cold and fast_cold moved k1 (-0.20, -0.24) and the T1 coil (201, 215 pH) around -0.22 and 208 pH. Five more probes gave the T2 stage at slow_cold. The same search over the three corners gave two candidates, which we ran on the drawn core:

| Row | D1: T1 -0.24, 212 pH, T2 -0.19, 219 pH | D2: T1 -0.235, 210 pH, T2 -0.195, 218 pH | Committed |
| --- | --- | --- | --- |
| lowest gain, H / L (dB), worst corner | 12.38 / 8.97 (slow_hot) | 12.64 / 8.95 (slow_hot) | 12.10 / 8.91 (slow_hot) |
| ripple, H (dB), worst corner | 3.71 (slow_cold) | 3.80 (slow_cold) | 3.84 (slow_hot) |
| ripple, L (dB), worst corner | 2.64 (slow_cold) | 2.84 (fast_cold) | 3.81 (fast_cold) |
| band-centre gain at fast_cold, H / L (dB) | 18.17 / 16.34 | 18.18 / 16.43 | 18.17 / 16.55 |
| NF at slow_hot, H / L (dB) | 9.73 / 9.82 | 9.71 / 9.81 | 9.79 / 9.82 |

D1 lowered ripple_h further, but its nf_l was 0.005 dB above the committed figure (9.821 against 9.817). D2 improved every missed row, and we ran the rest of the benches on it with `signoff sim signoff/mikrobandamp.toml BENCH --corner C --samples 0`:

| Row | tt | slow_hot | slow_cold | fast_cold | Committed |
| --- | --- | --- | --- | --- | --- |
| lowest gain, H / L (dB) | 15.35 / 12.36 | 12.64 / 8.95 | 14.25 / 10.70 | 18.17 / 15.66 | 12.10 / 8.91 (slow_hot) |
| ripple, H / L (dB) | 3.46 / 2.75 | 3.36 / 2.44 | 3.80 / 2.78 | 3.29 / 2.84 | 3.84 (slow_hot) / 3.81 (fast_cold) |
| NF, H / L (dB) | | 9.71 / 9.81 | | | 9.79 / 9.82 |
| gain change at -14 dBm, H / L (dB) | | | | 0.95 / 0.79 | 0.97 / 0.82 |
| mu, H / L | 1.091 / 1.100 | 1.076 / 1.097 | 1.077 / 1.097 | 1.102 / 1.098 | 1.076 / 1.097 (slow_hot) |
| ring-down ratio | 0.043 | 0.052 | 0.052 | 0.038 | 0.054 (tt) |
| transient gain (dB) | 12.55 | 8.96 | | | 8.92 (slow_hot) |
| supply power (mW), highest collector-emitter voltage (V) | 36.53, 1.19 | 35.50, 1.22 | | | 36.53, 1.19 |

D2 met ripple_l at every corner and kept every met row that was run. Its mismatch run was not made at first. The D2 change in full:

| File | Committed | D2 |
| --- | --- | --- |
| mba_bank | Xcap_s1_trim_p and Xcap_s1_trim_n, 1.145 um | removed |
| mba_bank | Xcap_p1_fixed_1 and Xcap_p1_fixed_2, 1.3 um | 1.145 um |
| mba_top | XT1 lhalf=201p kmag=-0.22 | lhalf=210p kmag=-0.235 |
| mba_top | XT2 lhalf=222p kmag=-0.206 | lhalf=218p kmag=-0.195 |
| layout script | SIZES and row 1 with the trim unit | without it, p1 fixed units at 1.145 um |

D2 was first held back because tests/test_tank.py pins the coil values of mba_top (201 and 222 pH, -0.22 and -0.206), and its lossless equal-peak case for T2 gives 0.21 dB (band H) and 0.34 dB (band L) between the two peaks at -0.195 with the present T2 cross capacitors, against 0.2 dB.

### Adoption run

We applied the change in the table to the cells and the layout script. `signoff run signoff/mba_core.toml --only drc,lvs,pex` passed, and the extracted netlist was the one of the D2 runs above, net for net. The ac bench at the four corners and the noise bench at slow_hot gave the D2 figures above again to the last printed digit, and so did every other bench that had run on D2 before.

Candidate D2b added the T2 cross capacitors resized for -0.195 by the lossless equal-peak relation. The cross capacitance scales with k_c/(1 - k_c), where k_c = -2k_m/(1 - k_m), so it is 6.6 % less than at -0.206 in both bands. We scaled every part of the T2 cross units by that factor:

| Device, each of two | D2 | D2b |
| --- | --- | --- |
| fixed cross capacitor | 2.855 um, 12.7 fF | 2.755 um, 11.8 fF |
| switched cross capacitors | 4.23 um, 27.5 fF | 4.085 um, 25.7 fF |
| cross switch | 27.72 um, 7 fingers | 25.88 um, 7 fingers |

DRC, LVS and extraction passed, and the tank nets of T2 lost 0.03 to 0.04 fF of wiring. The figures of D2b on the extracted core, from `signoff sim signoff/mikrobandamp.toml ac --corner C --samples 0` and the noise bench at slow_hot:

| Row | tt | slow_hot | slow_cold | fast_cold |
| --- | --- | --- | --- | --- |
| lowest gain, H / L (dB) | 15.48 / 12.48 | 12.75 / 9.08 | 14.40 / 10.84 | 18.29 / 15.17 |
| ripple, H / L (dB) | 3.38 / 2.38 | 3.31 / 2.10 | 3.71 / 2.43 | 3.22 / 3.07 |
| NF, H / L (dB) | | 9.71 / 9.81 | | |

D2b lowered both ripples at every corner except band L at fast_cold, where it rose from 2.84 to 3.07 dB, and raised gain_l at slow_hot by 0.13 dB. It loses ripple_l, which D2 meets, so we kept D2 and ran the rest on it. Every figure below is from the extracted core, from `signoff sim signoff/mikrobandamp.toml BENCH --corner C --samples 0`, the core-gain row from `signoff sim signoff/mba_core.toml core_gain --corner slow_hot --samples 0`, and the spreads from `signoff sim signoff/mikrobandamp.toml ac --corner tt` (40 fixed-seed samples).

| Row | tt | slow_hot | slow_cold | fast_cold | Committed |
| --- | --- | --- | --- | --- | --- |
| gain change at -14 dBm, H / L (dB) | | | | 0.95 / 0.79 | 0.97 / 0.82 |
| mu, H / L | 1.091 / 1.100 | 1.076 / 1.097 | 1.077 / 1.097 | 1.102 / 1.098 | 1.076 / 1.097 (slow_hot) |
| ring-down ratio | 0.043 | 0.052 | 0.052 | 0.038 | 0.063 (slow_hot) |
| transient gain (dB) | 12.55 | 8.96 | | | 8.92 (slow_hot) |
| supply power (mW), highest collector-emitter voltage (V) | 36.53, 1.19 | 35.50, 1.22 | | | 36.53, 1.19 (tt) |
| bias-loop overshoot | 2.1 % | 0.18 % | | | 2.1 % (tt), 0.18 % (slow_hot) |
| core gain, lower band centre (dB) | | 8.95 | | | 8.91 (slow_hot) |
| phase spread sigma, H / L (deg) | 1.73 / 1.39 | | | | 1.40 / 1.13 |
| gain spread sigma, H / L (dB, stretch) | 0.182 / 0.160 | | | | 0.211 / 0.181 |

The mismatch run lost phase_spread_h (1.73 deg against at most 1.6666 deg), which the committed design meets, so cells and layout went back to the committed design. `make tank` and the changes to the tank tests were therefore not made.

We did not establish how much of the rise comes from D2 itself. The HBTs carry the whole phase spread (note Element phase spread in band H), and each kit device takes its mismatch draw in netlist order. In the extracted netlist every HBT comes after the bank capacitors, so the two removed trim MIMs move the draw of every HBT, and the D2 run is a new draw as well as a new design. A sigma from 40 samples is good to about 11 %, and the drawn snubber moved the same row from 1.61 to 1.40 deg, which section Attempt 3 reads as a new draw. The committed 1.40 deg therefore lies only about one and a half times that scatter below the limit. A rerun of the 40 sample decks of D2 with the HBT draws of the committed design would separate the two and was not made.

gain_l, ripple_h, ripple_l, nf_h, nf_l and function therefore still stand at the committed figures after four recorded attempts. Even D2 moves gain_l and nf_l by only 0.04 and 0.01 dB.

E4 made 109 ngspice runs: 76 probes (each stepped operating point of the boost probes counted as one), 20 runs of the ac and noise benches for the committed design and for C1, D1 and D2, and the 13 checks of D2. The adoption run made 27 runs of signoff sim: 10 of the ac and noise benches for D2 and D2b, 16 on D2 for the rest (the mismatch run counted once), and the core-gain bench at slow_hot.

## Still open

ripple_h, ripple_l, gain_l, nf_h, nf_l and function miss on the extracted core. They stand in signoff/pending with their figures, after four recorded attempts. D2 of attempt E4 is the nearest candidate. It meets ripple_l at every corner but misses phase_spread_h on the mismatch run, so it was not adopted. The band-centre gain ties gain_l at slow_hot to compression_h at fast_cold, so the rows that remain need either a tail current that rises only above 27 C, which takes a level in the bias block that vcc and the resistor corners do not move, or less wiring on the tank nets, where about 10 fF of each net's 16 to 20 fF goes to ground, mostly from the Metal5 spines and port runs (extraction of the committed core).

The revision for the drawn core took these rows up again and met ripple_h, ripple_l and nf_h (note Revision for the drawn core).
