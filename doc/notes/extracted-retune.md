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

On the extracted core the common-mode reflection at the input exceeds 1 from about 35 to 100 GHz (|Scc11| up to 1.06 at 51 GHz at tt), so mu of the common mode is -1.35 at tt and every other corner. The schematic gave 1.11. Changing the input feed from 2 to 1 kohm or the stage-1 degeneration from 20 to 24 ohm left it unchanged. The ring-down bench, which drives the input from 50 ohm a side and kicks the common mode, still sees it decay.

We ran the sparams deck of tt by hand with ngspice on edited copies of the extracted netlist that signoff wrote. Removing the wiring capacitors of the stage-1 tail, collectors or bases one group at a time left mu of the common mode at -1.25 to -1.35. The schematic core in the same deck gave -1.44, and a bisection on the schematic traced it to the input feed: 1 kohm a side gave 1.11, 2 kohm -1.34. On the extracted core 1 kohm is no longer enough (-1.35), because the drawn tail node carries 49 fF. The tail carries only common mode, and a series 20 ohm and 0.6 pF from the tail to ground (ideal elements added to the extracted netlist) gave 1.10 in both bands at tt, with the differential mu unchanged.

Drawn with kit devices (20 ohm rppd, 600 fF cap_cmim on the axis row), that snubber passed DRC and LVS and gave 1.10 in band L at fast_cold, but band H stayed at -0.91 there, and the longer axis row added 0.6 to 1.5 fF to every tank net, which cost 1.3 dB of band-H gain at slow_hot. It was not kept, for lack of time to retune the tanks around it.

## Still open

ripple_h, ripple_l, gain_l, nf_h, nf_l, function, mu_h and mu_l miss on the extracted core. They stand in signoff/pending with their figures. The next lever is the drawn capacitance itself: bank units whose plates do not face their own switch node, and a tank that is designed from the start for the 15 to 20 fF of wiring a node that this floorplan gives.
