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

## Still open

ripple_h, ripple_l, gain_l, nf_h, nf_l and function miss on the extracted core. They stand in signoff/pending with their figures. The next lever is the drawn capacitance itself: bank units whose plates do not face their own switch node, and a tank that is designed from the start for the 15 to 20 fF of wiring a node that this floorplan gives.
