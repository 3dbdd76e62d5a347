# Mikrobandamp datasheet

Mikrobandamp amplifies a 100 ohm differential IF signal by two npn13G2 cascode stages, each loaded by a gain-equalized transformer (T1 at k_m = -0.22, T2 at -0.206, cross capacitors of Cc/2 for k_c = -2k_m/(1 - k_m)). A cap_cmim bank behind sg13_lv switches raises every tank and cross capacitance for band L. Stage 2 levels the bands with switched emitter degeneration, and a switched branch damps the T1 secondary in band H. Gain is the differential output voltage over half the source EMF, with the second mixer as load.

Every figure here comes from the drawn core, extracted, with the bias block as schematic, unless a row says otherwise. signoff labels such rows "on the schematic" because the bias block has no layout. Nothing here comes from the Python model, which is not built yet.

## Bands

| | Band H | Band L |
| --- | --- | --- |
| frequency range | 32 to 48 GHz | 26 to 38 GHz |
| band centre for phase and compression | 40 GHz | 32 GHz |
| bsel | low | high (vddl) |
| bank switches | off | on |
| stage-2 degeneration a side | about 38 ohm | about 26 ohm |
| T1 secondary damping branch | on | off |

## Performance over corners

From `signoff run signoff/mikrobandamp.toml` on the extracted core, each row at tt, slow_hot (ss, 2.375 V, 85 C, wcs), slow_cold (ss, 2.375 V, -40 C, wcs) and fast_cold (ff, 2.625 V, -40 C, bcs). The mismatch rows are the sigma of 40 fixed-seed samples at tt.

| Row | Limit | tt | slow_hot | slow_cold | fast_cold | Status |
| --- | --- | --- | --- | --- | --- | --- |
| lowest gain, band H | at least 10 dB | 15.32 | 12.09 | 14.22 | 18.17 | met |
| lowest gain, band L | at least 10 dB | 12.32 | 8.91 | 10.67 | 15.19 | missed |
| ripple, band H | at most 3 dB | 3.76 | 3.85 | 3.77 | 3.63 | missed |
| ripple, band L | at most 3 dB | 3.25 | 2.89 | 3.24 | 3.81 | missed |
| gain change at -14 dBm, 40 GHz | at most 1 dB | 0.58 | 0.44 | 0.45 | 0.99 | met |
| gain change at -14 dBm, 32 GHz | at most 1 dB | 0.49 | 0.33 | 0.33 | 0.86 | met |
| noise figure, band H | at most 9 dB | 7.47 | 9.80 | 7.38 | 5.37 | missed |
| noise figure, band L | at most 9 dB | 7.54 | 9.81 | 7.51 | 5.40 | missed |
| lowest mu, band H | above 1 | -1.35 | -1.33 | -1.33 | -1.37 | missed |
| lowest mu, band L | above 1 | -1.41 | -1.39 | -1.39 | -1.42 | missed |
| ring-down ratio | at most 0.1 | 0.054 | 0.063 | 0.060 | 0.040 | met |
| highest HBT collector-emitter voltage | at most 1.5 V | 1.19 | 1.22 | 1.25 | 1.22 | met |
| transient gain, 40 GHz then 32 GHz | at least 10 dB | 12.56 | 8.92 | 10.63 | 16.60 | missed |
| bias-loop step overshoot | at most 10 % | 2.1 | 0.18 | 0.96 | 3.1 | met |
| supply power | at most 37 mW | 36.53 | | | | met |

| Mismatch row | Limit | Value | Status |
| --- | --- | --- | --- |
| phase spread at 40 GHz, sigma | at most 1.6666 deg | 1.61 deg | met |
| phase spread at 32 GHz, sigma | at most 1.6666 deg | 1.33 deg | met |
| gain spread at 40 GHz, sigma (stretch) | at most 0.1666 dB | 0.199 dB | missed |
| gain spread at 32 GHz, sigma (stretch) | at most 0.1666 dB | 0.169 dB | missed |
| noise figure (stretch) | at most 7 dB | 9.81 dB (slow_hot) | missed |

The misses come from the wiring of the drawn tanks, 14 to 20 fF a node against about 50 fF of tank, which the retune could not absorb (note Retune on the extracted core). The mu rows miss in common mode only: the common-mode reflection at the input exceeds 1 above about 35 GHz on the extracted core, while the ring-down bench, with its 50 ohm source, sees every mode decay. Before its retune for the drawn core, the revised circuit met every corner row on the schematic with 5 fF of estimated wiring a node (note Revision for the corners). The core alone is judged by `signoff run signoff/mba_core.toml`: zero DRC errors, LVS match, and its lower band-centre gain is 8.91 dB at slow_hot against its own 10 dB row.

At the crossed corners (ff at 85 C and 2.375 V, ss at -40 C and 2.625 V, and the MIM and HBT corners crossed at tt) the core amplifies by at least 11.19 dB in band L, and the bias loop holds its overshoot under 10 % (note Crossed corners). `signoff run signoff/mba_bias.toml` keeps the ff, 85 C, 2.375 V crossing in CI.

## Curves

Gain over frequency in both bands at the four corners, from `make plots` (`signoff sim` of the ac bench, extracted core). The grey span is the band.

![gain](img/gain.png)

Noise figure for a 290 K source in both bands at the four corners, from `make plots` (`signoff sim` of the noise bench, extracted core).

![noise figure](img/noise_figure.png)

## Supply

| Item | Value | Source |
| --- | --- | --- |
| vcc current at tt, reference included | 14.61 mA | op bench at tt, extracted core (36.53 mW at 2.5 V) |
| stage 1 tail | 2 x 2.5 mA | design value |
| stage 2 tails | 2 x 4.3 mA, one a side | design value |
| tail current over temperature | within 1 % from -40 to 85 C | op bench at tt process, schematic (note Tail current over temperature) |
| vddl current | leakage only | op bench, schematic |

## Layout

The core (both stages, the bank with its drivers, and the cross capacitors) is drawn by layout/mba_core.py from the kit's PCells, 421 x 91 um. Signal flows left to right, the p half lies above a horizontal axis and the n half is its mirror image, and the bank and cross-capacitor units sit in ABBA lines on the axis. The picture is made by `make layout-png`.

![layout](img/mba_core_layout.png)

## Tank capacitance

The per-node capacitance of the four tanks and the two cross capacitors, split into devices, wiring and bank in each band, is in the Tank capacitance note, generated by `make tank` from schematic runs at tt. That note still shows the first cut, because its generator fails on the revised core (signoff/pending, row tank_table).
