# Revision for the drawn core

The first drawn core missed gain_l, both ripple rows and both noise rows (note Retune on the extracted core). A review of its extraction named the causes: a band step of 0.86 in frequency where the bands need 0.80, the stage-1 cascode's share of the noise, and wiring at the device clusters. This revision changed the circuit at those causes and redrew the core with a short layout script. Every figure below is from the extracted core.

## What changed

| Block | Before | Now | Why |
| --- | --- | --- | --- |
| mba_stage1 | cascode pair, 24 ohm degeneration | common-emitter pair, 6.3 fF cross-coupled neutralization MIMs, 21 ohm degeneration | the cascodes made 13 to 21.5 % of the output noise at slow_hot |
| mba_top | T1 centre tap on vcc | through 110 ohm rppd | holds the stage-1 collector-emitter voltage down at fast_cold |
| mba_top | T1 -0.22 and 201 pH, T2 -0.206 and 222 pH | T1 -0.265 and 190 pH, T2 -0.2 and 209 pH | band edges at slow_hot and fast_cold |
| mba_bank | T1 cross 3.3 and 5.025 um, T2 cross 2.855 and 4.23 um | 3.5 and 5.445 um, 2.8 and 4.15 um | k_c of the new splits |
| mba_bank | T2 primary damping 500 ohm | 400 ohm | flattens the T2 peak that set the band-H ripple at the slow corners |
| mba_bank, mba_stage2 | secondary switch nodes at vddl in band H | at 0 V in both bands | band-change charge on the centre-tap generators |
| mba_stage1 | one degeneration resistor a side | one 84 ohm rppd a unit, four a side | the extraction merged the four parallel units into one device with one mismatch draw, which took the extracted phase spread in band H to 1.76 deg |
| mba_stage2 | band-H degeneration 75 ohm | 64 ohm | sets the fast_cold band-centre gain for 0.89 dB of compression in band H |
| layout | placer and lane router, 995 lines | coordinate table, about 480 lines | ports of each transformer together, switches between their MIMs |

## Attempts by row

Each attempt is a change at a cause that a measurement named. The figures are worst corner, from `signoff sim signoff/mikrobandamp.toml BENCH --corner C --samples 0` unless the note named says otherwise.

| Row | Attempt | Change | Result |
| --- | --- | --- | --- |
| nf_h, nf_l | 1 to 3 | common-emitter stage 1 with 2.15 fF, then 6 fF of neutralization, then 21 ohm degeneration (note Stage 1 without its cascode, probes) | 8.68 / 9.20, 8.96 / 9.34, 8.74 / 9.16 dB |
| gain_l, ripple_h, ripple_l | 1 | the full 1/0.8^2 band step in the bank (note Band step on the extracted core) | ripple_h 2.47 to 2.64 dB at three corners, but gain_l 2.63 dB |
| gain_l | 2 | band-L stage-2 degeneration 30 ohm (same note) | gain_l 9.60 dB, compression_l 1.06 dB |
| gain_l, ripple_h, ripple_l | 3 | redrawn core, T1 split widened with its cross capacitors, T2 primary damped harder, coils retuned by probes on the extraction | ripple 2.67 / 2.63 dB, gain_l 9.19 dB with 56 ohm of band-H degeneration, 8.94 dB once it went to 64 ohm for compression margin |

The probes of attempt 3 moved the coils, both splits, the T2 cross units and damping, the band-H degeneration, and the switched MIMs of the bank by 1.12 and 1.25 in area. A larger step lowered gain_l by 0.9 to 1.9 dB and raised nf_l by 0.2 to 0.5 dB, so the bank kept its MIMs. T2 staggered toward -0.15 narrowed T2 and raised the worst ripple to 4.6 to 9 dB at fast_cold in band L. T1 at -0.265 was the lever: its wider split holds the band edges at slow_hot and fast_cold, and the 400 ohm T2 damping takes down the T2 peak near 45 GHz that set ripple_h at the slow corners.

## Phase spread and merged units

The first run of the redrawn common-emitter core gave 1.76 deg of phase spread in band H (40 samples at tt), against 1.6666 deg. signoff's extraction merges parallel units with identical terminals into one device, which takes one mismatch draw, and the four input units of each half, now on the T1 primary, were such a group. A probe with the extracted netlist's merged stage-1 device split back into four units gave 1.34 deg, and with every merged group split, 1.22 deg. The circuit got one 84 ohm degeneration resistor a unit in place of one 21 ohm resistor a half, which is the same degeneration and keeps the units apart in the extraction. The run on that core gave 1.33 deg.

## Figures of the revision

From `signoff run signoff/mikrobandamp.toml` on the extracted core, worst corner:

| Row | Before | Now | Limit |
| --- | --- | --- | --- |
| lowest gain, band H / L | 12.10 / 8.91 dB | 12.24 / 8.94 dB | at least 10 dB |
| ripple, band H / L | 3.84 / 3.81 dB | 2.83 / 2.60 dB | at most 3 dB |
| NF at slow_hot, band H / L | 9.79 / 9.82 dB | 8.70 / 9.37 dB | at most 9 dB |
| gain change at -14 dBm, fast_cold, H / L | 0.97 / 0.82 dB | 0.89 / 0.88 dB | at most 1 dB |
| phase spread sigma, H / L | 1.40 / 1.13 deg | 1.32 / 0.96 deg | at most 1.6666 deg |
| lowest mu, H / L | 1.076 / 1.097 | 1.071 / 1.098 | above 1 |
| ring-down ratio | 0.063 | 0.030 | at most 0.1 |
| transient gain | 8.92 dB | 8.97 dB | at least 10 dB |
| highest collector-emitter voltage | 1.25 V | 1.39 V | at most 1.5 V |
| supply power at tt | 36.53 mW | 36.54 mW | at most 37 mW |

## What would close the missed rows

- gain_l stands at 8.94 dB at slow_hot, at the band-L centre in T1's valley, and function and core_gain (8.97 dB each) follow it. Closing it takes about 1.1 dB. Ten percent more stage current would give it, but 37 mW at tt leaves 0.46 mW. The band-L degeneration gives it at 30 ohm but takes compression_l past 1 dB. The remaining lever is the band-L loss of the bank, whose tank Q is near 7 at slow_hot. A switch with half the on-resistance and no more off-state capacitance would lift it toward 10, which sg13_lv devices at 1.08 V of gate drive do not give.
- nf_l stands at 9.37 dB at 34 GHz, in T1's band-L valley, where stage 2 makes 34 % of the output noise (datasheet, section Noise contributions). Closing it takes about 9.5 % less output noise, which is about 1.5 dB more T1 transimpedance at that frequency, or stage 2's share cut by 30 %. A smaller T1 split fills the valley but costs the ripple rows.
