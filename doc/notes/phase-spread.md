# Element phase spread in band H

The first mismatch run of the ac bench (40 fixed-seed samples at tt, schematic) gave a sigma of 1.89 deg for the gain phase at 40 GHz in band H, against the specification's 1.6666 deg. Band L gave 1.43 deg and passes.

## Shares by device family

We reran the 40 sample decks with one kit family in its mismatch section and the others at their typical sections. Every figure in this section is from the schematic, made by `make mismatch-families`, which runs `signoff sim signoff/mikrobandamp.toml ac --corner tt` and then `python3 benches/mismatch_families.py --split families hbt`. The share is the row's variance over that of the run with every family varying.

| Mismatch in | Sigma, band H | Share H | Sigma, band L | Share L |
| --- | --- | --- | --- | --- |
| every family (as signoff) | 1.894 deg | 100 % | 1.426 deg | 100 % |
| none | 0 | 0 | 0 | 0 |
| npn13G2 | 2.018 deg | 113 % | 1.547 deg | 118 % |
| cap_cmim | 0.200 deg | 1 % | 0.146 deg | 1 % |
| rppd | 0.131 deg | 0.5 % | 0.105 deg | 0.5 % |
| sg13_lv MOS | 0.022 deg | 0 % | 0.015 deg | 0 % |

A family at its typical section draws no random numbers, so the devices that still vary get other draws than in the full run. Each row is therefore its own set of 40 samples, a sigma from 40 samples is good to about 11 %, and the shares add to more than 100 %.

The HBTs carry the whole spread. The kit draws one area factor for each npn13G2 instance with a sigma of 10 %, whatever its emitter count, and that factor scales its currents, junction capacitances and resistances together. A larger device therefore matches no better, and copies made with m share one draw. Only separate instances in parallel average out. The MIM units are no concern, because their capacitance varies by 1 % over the square root of the area in um², which is 0.5 to 0.7 % for the 3 to 5 fF units.

## Shares within the HBTs

The groups below were run with every other npn13G2 at mm_ok=0, from the same command.

| Varying HBTs | Sigma, band H | Share H | Sigma, band L | Share L |
| --- | --- | --- | --- | --- |
| stage-1 pair (Nx=4) | 1.309 deg | 48 % | 1.074 deg | 57 % |
| stage-1 cascodes (Nx=2) | 0.244 deg | 2 % | 0.050 deg | 0 % |
| stage-1 tail | 0.114 deg | 0 % | 0.095 deg | 0 % |
| stage-2 pair (Nx=4) | 1.398 deg | 54 % | 1.103 deg | 60 % |
| stage-2 cascodes (Nx=4) | 0.547 deg | 8 % | 0.313 deg | 5 % |
| stage-2 tail | 0.052 deg | 0 % | 0.042 deg | 0 % |
| bias block | 0.137 deg | 1 % | 0.112 deg | 1 % |
| mixer load of the testbench | 0.796 deg | 18 % | 0.515 deg | 13 % |

The two input pairs give about half of the variance each. The tail devices and the bias block move the gain (0.03 to 0.07 dB a group) but hardly the phase.

Note that the mixer load, which stands for the second mixer's transconductor, is not part of the IP, yet its mismatch counts in the row. It alone gives 0.8 deg in band H, and no change to the IP removes it.

## Fix

We propose to build each input-pair side and each cascode from separate Nx=1 instances in parallel. The emitter count and the currents stay the same, and LVS still matches, because parallel npn13G2 devices merge by emitter count.

| Devices | Now | Proposed |
| --- | --- | --- |
| stage-1 pair, XQinp and XQinn | Nx=4 each | 4 instances of Nx=1 a side |
| stage-1 cascodes, XQcp and XQcn | Nx=2 each | 2 instances of Nx=1 a side |
| stage-2 pair, XQinp and XQinn | Nx=4 each | 4 instances of Nx=1 a side |
| stage-2 cascodes, XQcp and XQcn | Nx=4 each | 4 instances of Nx=1 a side |

The effect was measured on a copy of the cells, from the schematic. The first three rows come from `python3 benches/mismatch_families.py --split --cells CELLS` with the changed cells.spice, the last from `signoff sim signoff/mikrobandamp.toml ac --corner tt` in a copy of the project with the changed stage cells. Both give the same figures for the full proposal.

| Split | Phase sigma H | Phase sigma L | Gain sigma H | Gain sigma L |
| --- | --- | --- | --- | --- |
| pairs | 1.610 deg | 1.091 deg | 0.134 dB | 0.128 dB |
| pairs, stage-2 cascodes | 1.560 deg | 1.112 deg | 0.126 dB | 0.119 dB |
| pairs, both cascodes (proposed) | 1.293 deg | 0.957 deg | 0.137 dB | 0.129 dB |

With the pairs and stage-2 cascodes split, `python3 benches/mismatch_families.py --split hbt --cells CELLS` gave 0.684 deg (stage-1 pair) and 0.725 deg (stage-2 pair) in band H, about half the figures above, as four independent draws predict. The mixer load stayed at 0.790 deg and is now the largest group. From the group figures we expect about 1.36 deg in band H for the proposal. The fixed seeds give 1.29 deg, and the steps between the rows above are partly the change of draws, because every added instance shifts the draws of the devices after it.

The proposal also brings the gain spread in band H (0.137 dB) under the specification's 0.1666 dB.

It costs the following, with the figures from the same signoff run:
- 20 more npn13G2 instances, each with its own ring. At the 6.7 um pitch of the kit and tool notes (section Layout and extraction) a side of four units is a row about 27 um long.
- More collector capacitance. In the kit model the collector-substrate capacitance grows with Nx^0.8, so four Nx=1 cascodes add up to 1.5 fF a side at p2 and two add up to 0.4 fF at p1. The base-emitter capacitance rises by about 3.5 %.
- The nominal phase at band centre moved from 608.06 to 611.34 deg in band H and from 597.72 to 600.01 deg in band L.
- The lowest gain in band fell from 18.10 to 18.03 dB in band H and from 15.50 to 15.47 dB in band L, and the ripple rose from 1.33 to 1.40 dB in band H and from 0.92 to 0.93 dB in band L.

Stage 2 is under revision, so its part of the split must be carried into its new sizes. The other corners and the noise, compression, sparams, op and function benches have not been run with the split. A trim of the fixed p2 units for the added collector capacitance has not been tried.

## Adopted

The split units are in the cells and drawn as separate devices. On the extracted core `signoff run signoff/mikrobandamp.toml` gives a phase sigma of 1.61 deg in band H and 1.33 deg in band L over the 40 samples, and a gain sigma of 0.199 and 0.169 dB. Note that signoff's extracted netlist merges the units of each input pair and of the stage-2 cascodes back into one Nx=4 device, so those draw one mismatch factor there. The extracted figures therefore do not show the averaging that the schematic showed (listed in signoff/pending as extracted_mismatch).
