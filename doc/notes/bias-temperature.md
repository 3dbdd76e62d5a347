# Tail current over temperature

The stage tails are npn13G2 mirrors of the 100 uA reference in the bias block. The reference device (Nx=1 at 100 uA) runs at a lower current density than the tails, which carry 625 uA per emitter in stage 1 and 430 uA per emitter in stage 2. The tail degeneration therefore sees the reference's I R less a PTAT term, Vt ln(J_tail/J_ref).

## What was wrong

Supply power at tt process rose 5.4 % at -40 C and fell 4.4 % at 85 C against 27 C, so the tails ran about 5 % hot at cold and 4 % short at 85 C.

## Cause

The reference degeneration was 1.5 kohm of rppd alone. Its I R of 150 mV followed only the +170 ppm/K of rppd, about 0.025 mV/K, while the PTAT term grows by 0.16 mV/K for stage 1 (density ratio 6.25) and 0.13 mV/K for stage 2 (ratio 4.3). The tail I R fell as the temperature rose.

## Fix

The reference degeneration is now 1.09 kohm of rppd in series with 400 ohm of rsil. rsil has a first-order coefficient of +3100 ppm/K against +170 ppm/K for rppd, so the reference's I R rises by about 0.14 mV/K and cancels the PTAT term. The total stays 1.49 kohm at 27 C, so the typical currents are unchanged.

We sized rsil with R = 7 l/(w + 0.02) + 9/w ohm (w and l in um), which matches the kit model at tt and 27 C for widths of 0.5 and 1 um.

One reference serves both stages through the shared vtail rail. Stage 1, with the larger density ratio and the smaller degeneration drop, would need more rsil than stage 2. 400 ohm splits the difference and holds the total supply power flat. Stage 1 still rises slightly toward cold and stage 2 falls slightly.

The block also has estimated wire loads of 5 fF on its output rails and on the nodes of the reference loop, since it stays schematic.

## Results

All figures are from the schematic. The "before" column is the same command run on the previous bias block (all-rppd reference).

Supply power at tt process and 2.5 V, from `signoff sim signoff/mikrobandamp.toml op --corner tt --samples 0 --at temp=-40,27,85`:

| Temperature | Before | After |
| --- | --- | --- |
| -40 C | 38.365 mW (+5.4 %) | 36.300 mW (-0.3 %) |
| 27 C | 36.413 mW | 36.397 mW |
| 85 C | 34.802 mW (-4.4 %) | 36.415 mW (+0.05 %) |

Locked corners, from `signoff sim signoff/mikrobandamp.toml op --samples 0`:

| Corner | Power before | Power after | vce_max after |
| --- | --- | --- | --- |
| tt | 36.413 mW | 36.397 mW | 1.187 V |
| slow_hot | 33.461 mW | 35.371 mW | 1.210 V |
| slow_cold | 36.661 mW | 34.951 mW | 1.241 V |
| fast_cold | 39.919 mW | 37.426 mW | 1.212 V |

The highest collector-emitter voltage in the bias block is 1.23 V (XQrc at slow_cold), read from the transient that the op bench saves.

## Reference loop stability

The reference loop (XQref, its cascode XQrc, the beta helper XQhelp with XQhd, the 20 kohm pull-down and XCref) is checked by the bias_loop bench. The bench steps the reference from 100 to 105 uA with a 20 ps edge through the usual 1 Mohm and 0.2 pF source, with the stages and the mixer load in place. It prints the overshoot of vtail in percent of its final change and the time to settle within 2 %. A run prints no figure when vtail has not settled by the end or a measure fails. The limit is 10 %, which a second-order loop with about 60 deg of phase margin just meets.

From `signoff sim signoff/mikrobandamp.toml bias_loop --corner C --samples 0`:

| Corner | Overshoot | Settling to 2 % | vtail step |
| --- | --- | --- | --- |
| tt | 6.27 % | 3.90 ns | 8.88 mV |
| slow_hot | 2.24 % | 4.03 ns | 10.44 mV |
| slow_cold | 4.66 % | 3.82 ns | 8.92 mV |
| fast_cold | 7.18 % | 3.02 ns | 7.37 mV |

The compensation was left as it was here. It was raised later, from 216 to 430 fF, after the loop overshot at a crossed corner (note Crossed corners).

## Effect on other rows

The tails no longer gain current at cold, so fast_cold loses about 6 % of its power and the stages compress sooner there. From `signoff sim signoff/mikrobandamp.toml compression --corner fast_cold --samples 0`:

| Figure | Before | After | Limit |
| --- | --- | --- | --- |
| gain_dev_l_db | 0.979 dB | 1.162 dB | at most 1 dB |
| gain_dev_h_db | 1.503 dB | 1.727 dB | at most 1 dB |

compression_l now misses at fast_cold. The note Gain spread over corners and compression at fast_cold traces this to the current swing of stage 2, so the stage-2 revision is where it can be recovered without a cold rise of the tails.

slow_hot gains about 6 % of power. There the lowest collector-emitter voltage of a stage-2 tail HBT falls from 0.36 V to 0.33 V at the terminals, read from the same op bench transients.
