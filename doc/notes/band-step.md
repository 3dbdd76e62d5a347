# Band step on the extracted core

Band L is band H scaled by 0.8, so every tank and both cross capacitors must rise by 1/0.8^2 = 1.5625 when the bank switches in. On the first drawn core the bank gave 1.29 to 1.35 on the tanks, which put each band-L resonance at 0.86 to 0.88 of its band-H one. On the final core it gives 1.26 to 1.32 and 0.87 to 0.89 (section The step on the final core). We built the full step in the bank and measured what it costs. It closes the ratio on every tank, but the band-L loss of the switches at the slow corners takes 6 dB from gain_l, so it was not adopted. The 0 V switch-node hold of the band change and the band-L degeneration lever were measured on the way, and neither was adopted either.

## Measuring the step

`make tank-extracted` runs the ac bench at one corner and then `python3 -m mikrobandamp.tank_extracted RUN_FOLDER --step` on its run folder. The tool reuses the run deck and its extracted `cells.spice`, replaces both transformers by DC feeds, drives each tank differentially with the other three at AC ground, and reads the capacitance and conductance per side at 40 GHz (band H) and 32 GHz (band L). The resonance columns use the coil halves of `cells/mba_top.sp` without coupling. With `--step` it runs again with every switched MIM of the bank scaled by 1.45 in area and prints, for each tank and cross pair, the area factor at which the band-L capacitance is exactly 1.5625 times band H. The switch-node wiring and the off-state capacitance are then in the figure, whatever the layout draws.

Committed core, extracted layout, from the command above at slow_hot and fast_cold (capacitance in fF per side, conductance in mS per side):

| Tank | C H | C L | L/H | fL/fH, slow_hot | G H | G L | L/H, fast_cold | G L - G H, fast_cold |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| p1 | 69.07 | 92.89 | 1.345 | 0.862 | 0.327 | 1.018 | 1.304 | 0.189 |
| s1 | 84.84 | 109.24 | 1.288 | 0.881 | 2.208 | 2.961 | 1.295 | 0.387 |
| p2 | 71.89 | 95.80 | 1.333 | 0.866 | 3.882 | 4.646 | 1.294 | 0.216 |
| s2 | 70.01 | 94.35 | 1.348 | 0.862 | 3.099 | 3.578 | 1.310 | 0.115 |
| T1 cross | 22.67 | 33.18 | 1.464 | | | | 1.438 | |
| T2 cross | 16.70 | 24.07 | 1.441 | | | | 1.420 | |

The area factors it gives for the committed core at slow_hot are 1.56 (p1), 1.89 (s1), 1.60 (p2), 1.55 (s2), 1.16 (T1 cross) and 1.21 (T2 cross). s1 needs the most because it carries the largest band-H capacitance (stage-2 input, 18.5 fF of wiring and the widest switch).

## Attempt 1: the full step (ripple rows)

The measured cause of the ripple is the short step: both transformers sit 2 to 3 % low in band H and 4 to 5 % high in band L between slow_hot and fast_cold. We sized the switched MIMs with the tool (two passes, the second on the redrawn core), kept today's switches, held the secondary switch nodes at 0 V (section Band change), staggered T2 to k_m -0.15 with its cross units scaled for it, took the band-L degeneration to 30 ohm and retuned the coils by probes at slow_hot and fast_cold.

| Device (each of two) | Committed | Full step |
| --- | --- | --- |
| p1 switched MIM | 5.12 um, 40.1 fF | 6.585 um, 66.1 fF |
| s1 switched MIM | 5.235 um, 41.9 fF | 7.52 um, 86.0 fF |
| p2 switched MIM | 5.19 um, 41.2 fF | 6.61 um, 66.6 fF |
| s2 switched MIM | 5.185 um, 41.2 fF | 6.74 um, 69.2 fF |
| T1 cross switched MIMs | 5.025 um, 38.7 fF | 5.395 um, 44.5 fF |
| T2 cross fixed MIM | 2.855 um, 12.7 fF | 2.355 um, 8.7 fF |
| T2 cross switched MIMs | 4.23 um, 27.5 fF | 4.085 um, 25.7 fF |
| XRdlp, XRdln | w 3 um, l 0.565 um (72 ohm) | w 8 um, l 0.655 um (30 ohm) |
| XT1 | 201 pH, -0.22 | 165 pH, -0.22 |
| XT2 | 222 pH, -0.206 | 188 pH, -0.15 |

The core grew from 421.2 x 90.8 um to 439.7 x 92.5 um, and `signoff run signoff/mba_core.toml --only drc,lvs,pex` passed. The step measured on it:

| Tank | C H | C L | L/H, slow_hot | L/H, fast_cold | G L - G H, slow_hot | band-L Q at 32 GHz, slow_hot | band-H capacitance of the switched branch |
| --- | --- | --- | --- | --- | --- | --- | --- |
| p1 | 77.62 | 121.20 | 1.562 | 1.511 | 1.99 | 6.7 | 22 fF (34 fF off-state in series) |
| s1 | 101.72 | 158.88 | 1.562 | 1.578 | 3.36 | about 6.5 | 29 fF (43 fF off-state in series) |
| p2 | 78.46 | 122.24 | 1.558 | 1.506 | 2.01 | 6.7 | 23 fF (35 fF off-state in series) |
| s2 | 79.08 | 123.37 | 1.560 | 1.511 | 1.89 | 7.4 | 25 fF (39 fF off-state in series) |
| T1 cross | 23.01 | 36.03 | 1.566 | 1.526 | | | |
| T2 cross | 12.07 | 18.84 | 1.561 | 1.518 | | | |

The Q is ωC/ΔG of the switched MIM against the added band-L conductance. On s1 the band-H damping and the stage-2 input also change between bands, so its Q is scaled from p1 by MIM and switch width. The off-state figure is the switch-node capacitance that reproduces the measured step in series with the MIM. At fast_cold the same bank gives a Q of 17 to 20 and a step of only 1.51 on p1, p2 and s2 (1.58 on s1), because the off-state capacitance and the switch resistance both move with the corner.

Figures from `signoff sim signoff/mikrobandamp.toml BENCH --corner C --samples 0`, extracted core:

| Row | tt | slow_hot | slow_cold | fast_cold | Committed, worst |
| --- | --- | --- | --- | --- | --- |
| lowest gain, H / L (dB) | 14.97 / 9.32 | 12.22 / 2.63 | 14.15 / 5.56 | 14.49 / 10.94 | 12.10 / 8.91 (slow_hot) |
| ripple, H / L (dB) | 2.47 / 1.53 | 2.56 / 3.87 | 2.64 / 3.33 | 5.41 / 3.77 | 3.84 (slow_hot) / 3.81 (fast_cold) |
| NF, H / L (dB) | | 9.73 / 11.81 | | | 9.79 / 9.82 |
| gain change at -14 dBm, H / L (dB) | | | | 0.905 / 0.754 | 0.97 / 0.82 |

Band L lost 6 dB at slow_hot and 5 dB at slow_cold. The switches are on at ss with 1.08 V on their gates, and at 1.6 times the MIM their loss grows with the square of the capacitance. By the measured conductances and the coil loss, each tank of T1 drops from about 220 to 150 ohm per side in band L and each tank of T2 from about 140 to 110 ohm (estimate). Probes on copies of the run folders showed no way back within the bank:

- Switches 1.6 times wider lower the band-L conductance of p1 from 2.39 to 2.00 mS, but raise every band-H tank by 7 to 11 fF, and the MIMs must then grow to 1.9 to 2.4 times today's area.
- Band-L degeneration of about 4 ohm instead of 30 raises the slow_hot band-L centre to 7.8 dB and the fast_cold one to 16.6 dB, which is already where compression_l sits today.
- Half the step (band-L ratios 0.835 to 0.855) gives 7.35 dB lowest band-L gain at slow_hot, with 4.9 dB of band-H ripple.

The step of 1/0.8^2 is therefore not reachable with sg13_lv switches at this band-L Q. The full step is kept only as the sizes above.

## Band change

When bsel switches, the switch nodes of the secondaries move by vddl and their MIMs push charge onto the centre-tap generators. Tying the bias resistors of s1, s2, both cross pairs, the s1 damping branch and the stage-2 degeneration switch to gnd instead of enable_h (enable_l for the damping branch) holds those nodes at 0 V in both bands. The layout script routes the upper end of each of those resistors to gnd, and DRC, LVS and extraction pass. The change is in the project history as its own commit, followed by its revert.

Operating levels at slow_hot, from an ngspice operating point in each band on a copy of the ac run folder (probe):

| Node | Band H, committed | Band L, committed | Band H, 0 V hold | Band L, 0 V hold |
| --- | --- | --- | --- | --- |
| s1, s2 and cross switch nodes | 1.08 V | 0 V | 0 V | 0 V |
| p1 and p2 switch nodes | 1.08 V | 0 V | 1.08 V | 0 V |
| s1 damping switch nodes | 0 V | 1.08 V | 0 V | 0 V |
| stage-2 degeneration switch nodes | 1.08 V | 0 V | 0 V | 0 V |
| T1 / T2 secondary centre tap | 1.477 / 1.329 V | same | 1.477 / 1.329 V | same |
| stage-2 emitters | 0.616 V | same | 0.616 V | same |

The off switches now have no reverse bias, which adds 2.8 fF to s1, 2.2 fF to s2 and 1 to 1.5 fF to each primary in band H and leaves band L as it was. The band step falls further (s1 from 1.288 to 1.246), and the coils had to move to T1 197 pH at -0.235 and T2 220 pH. Figures of that build from `signoff sim`, extracted core:

| Row | tt | slow_hot | slow_cold | fast_cold | Committed, worst |
| --- | --- | --- | --- | --- | --- |
| lowest gain, H / L (dB) | 14.97 / 11.99 | 11.92 / 8.58 | 13.86 / 10.33 | 17.82 / 14.90 | 12.10 / 8.91 (slow_hot) |
| ripple, H / L (dB) | 3.98 / 3.59 | 3.55 / 3.21 | 3.64 / 3.58 | 3.97 / 4.12 | 3.84 / 3.81 |
| NF, H / L (dB) | | 9.78 / 9.97 | | | 9.79 / 9.82 |
| gain change at -14 dBm, H / L (dB) | | | | 0.896 / 0.806 | 0.97 / 0.82 |
| phase spread sigma, H / L (deg), 40 samples | 1.39 / 1.12 | | | | 1.40 / 1.13 |
| supply power (mW), highest collector-emitter voltage (V) | 36.53, 1.19 | | | | 36.53, 1.19 |

Band-H compression at fast_cold does not suffer from the off switch swinging around 0 V: 0.896 dB at 17.81 dB of centre gain, where the committed core gives 0.965 dB at 18.17 dB. The hold costs 0.33 dB of gain_l and 0.15 dB of nf_l and raises ripple_l to 4.12 dB, because it shortens the step that the ripple rows already miss. It belongs with a bank that reaches the full step, and we left it out until one does. The long band-change transient was not run.

## Attempt 2: band-L degeneration (gain_l)

The review measured +1.2 dB on gain_l at slow_hot for 30 ohm in the switched branch of the stage-2 degeneration. With the 0 V hold and the coils searched over all four corners (T1 199 pH at -0.25, T2 218 pH at -0.206), from `signoff sim`, extracted core:

| Row | tt | slow_hot | slow_cold | fast_cold |
| --- | --- | --- | --- | --- |
| lowest gain, H / L (dB) | 15.39 / 13.16 | 12.72 / 9.60 | 14.35 / 11.50 | 18.17 / 16.67 |
| ripple, H / L (dB) | 4.07 / 3.53 | 3.85 / 3.16 | 4.38 / 3.55 | 3.92 / 3.60 |
| NF, H / L (dB) | | 9.65 / 9.71 | | |
| gain change at -14 dBm, H / L (dB) | | | | 0.987 / 1.058 |

gain_l rose to 9.60 dB (8.58 dB with the hold alone), but the fast_cold band-L centre rose by 1.2 dB to 17.62 dB and compression_l failed. Probes with 45 ohm gave 0.6 dB at slow_hot for 0.7 dB at fast_cold. Note that the branch also acts in band H, through the off switch and the 400 fF capacitors, and lowering it raises the band-H centre gain as well. The lever moves both corners by about the same amount. Within the 0.9 dB compression aim it is worth about 0.3 dB of gain_l, and about 0.7 dB up to the 1 dB limit.

## What is left

- gain_l, ripple_h, ripple_l, nf_h and nf_l stand at the committed figures.
- A full band step needs a switched branch whose band-L Q stays near 14 at ss and 85 C without adding band-H capacitance. The sg13_lv switch at 1.08 V of gate drive does not give it.
- The 0 V hold can be taken back in once the step is built. Its cost in band H is listed above.

These attempts made about 230 ngspice runs: 38 through `signoff sim` (the 40-sample mismatch run counted once), about 185 probes on copies of run folders and 8 runs of the tank tool.

## The step on the final core

`make tank-extracted` at slow_hot on the final common-emitter core (extracted), with the 0 V hold and the retuned coils of the note Revision for the drawn core. The resonance columns take each tank alone with its coil half, without the coupling:

| Tank | C H (fF) | C L (fF) | L/H | f H (GHz) | f L (GHz) | fL/fH | G H (mS) | G L (mS) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| p1 | 75.97 | 98.86 | 1.301 | 41.89 | 36.72 | 0.877 | 0.835 | 1.390 |
| s1 | 91.80 | 115.32 | 1.256 | 38.11 | 34.00 | 0.892 | 1.943 | 2.276 |
| p2 | 74.23 | 97.83 | 1.318 | 40.41 | 35.20 | 0.871 | 4.873 | 5.596 |
| s2 | 74.91 | 97.31 | 1.299 | 40.22 | 35.29 | 0.877 | 3.090 | 3.554 |
| T1 cross | 22.73 | 35.93 | 1.581 | | | | | |
| T2 cross | 12.94 | 19.99 | 1.545 | | | | | |

The tanks step by 0.87 to 0.89 in frequency where the bands ask for 0.80, and the cross capacitors by about the full 1/0.8^2. The ripple rows are met with this step because T1's split was widened instead (note Revision for the drawn core). The switched MIM areas that a full step would need are 1.74 (p1), 2.14 (s1), 1.64 (p2) and 1.74 (s2) times today's.
