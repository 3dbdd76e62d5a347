# Revision for the corners

The first cut met every row at tt but lost band L at slow_hot (8.8 dB), rippled by 4.0 dB in band H at slow_hot and fast_cold, and compressed band H by 1.5 dB at fast_cold. The tanks move by about ±5 % in frequency between the MIM and HBT corners, and the gain moves by about ±4 dB from slow_hot to fast_cold, so the band edges and the gain window are both too narrow. The architecture note, section Revision after the first cut, has the corner sensitivities and the levers that were fixed before this work.

## What was built

- Stage 2 has a split tail: each emitter sits on its own Nx=10 tail at 4.3 mA, and the degeneration is a differential rppd between the emitters, so it drops no DC voltage.
- A switched branch (rppd, 400 fF, sg13_lv switch, 400 fF, rppd) lies in parallel with that degeneration and closes in band L only. Band H therefore gets about 50 ohm of degeneration a side and band L about 33 ohm, which levels band H down to band L inside stage 2.
- The tail current is held flat from -40 to 85 C by an rsil part of the reference degeneration (note Tail current over temperature).
- The T1 secondary got two 4.6 fF cap_cmim to ground as room for extracted wiring, and T1 was retuned for them.
- The input pairs and cascodes are separate Nx=1 units (note Element phase spread in band H).

## Attempts

Every figure below is from the schematic with 5 fF of estimated wiring on each tank node. Gain and ripple come from `signoff sim signoff/mikrobandamp.toml ac --corner C --samples 0` at each corner, NF from the noise bench at slow_hot and compression from the compression bench at fast_cold. Gains and ripples are in dB, in the order band H / band L.

| Attempt | tt gain, ripple | slow_hot gain, ripple | slow_cold gain, ripple | fast_cold gain, ripple | NF slow_hot | Compression fast_cold |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 15.51 / 15.67, 5.64 / 3.49 | 13.36 / 10.10, 5.00 / 4.17 | 14.42 / 13.25, 5.85 / 3.13 | 17.96 / 19.14, 4.70 / 3.95 | 8.31 / 8.82 | 0.70 / 1.56 |
| 2 | 14.95 / 15.50, 3.40 / 3.12 | 12.56 / 9.41, 3.60 / 4.50 | 13.92 / 12.47, 3.79 / 3.54 | 17.33 / 18.98, 2.93 / 3.45 | 8.90 / 9.09 | 0.64 / 1.47 |
| 3 | 16.08 / 14.57, 2.41 / 1.99 | 13.39 / 10.00, 2.76 / 2.44 | 15.07 / 12.79, 2.79 / 1.77 | 17.69 / 17.97, 2.88 / 2.09 | 8.71 / 8.89 | 0.79 / 0.98 |

- Attempt 1 took the fixed levers alone: the T1-secondary levelling branch removed, 142 ohm of band-H degeneration, T2 at k_m = -0.24 with its cross capacitors resized, T1 at -0.2. Band H rippled by 5.6 dB at tt. The stronger band-H degeneration raises the stage-2 input resistance from about 750 to 1900 ohm a side, and stage 2 was the main damping of T1 in band H, where the bank switches are off.
- Attempt 2 put a band-H damping branch back on the T1 secondary (680 ohm a side). Band H flattened, but band L at slow_hot fell to 9.4 dB and NF rose to 9.09 dB. The double hump of T2 at -0.24 lined up with that of T1.
- Attempt 3 set the coils, splits, damping and degeneration by a coordinate search that ran the ac bench at the four corners and the noise bench at slow_hot for every candidate, with a compression estimate calibrated on two compression runs. The search moved T1 to k_m = -0.22 and brought T2 back to -0.206, with T2 damped harder (500 and 900 ohm differential) and T1 lighter. A 15 ohm rppd in the T2 primary centre tap was added after the ringdown bench gave 0.106 at fast_cold in band L (the supply kick rang the T2 primary common mode at 40 to 46 GHz). It carries only common-mode current and gave 0.041 there, with the ac figures unchanged.

Attempt 3 meets every locked row that runs at the four corners on the schematic, at the margins in the table. Its mismatch rows were run only later, on the extracted core, and the model rows are not built. Band-L gain at slow_hot (10.00 dB) and band-L compression at fast_cold (0.98 dB) are tied by the band-L degeneration: 76 ohm in the switched branch gave 9.93 dB and 0.96 dB, 72 ohm gave 10.00 dB and 0.98 dB. No passive part of the kit moves the other way over temperature and process, so the aims of 10.5 dB and 0.9 dB were not reached.

The other benches of attempt 3 at the four corners (schematic, `signoff sim signoff/mikrobandamp.toml BENCH --corner C --samples 0`): lowest mu 1.098 (fast_cold, band L), worst ring-down ratio 0.059 (slow_cold), power 36.53 mW at tt, highest collector-emitter voltage 1.24 V (slow_cold), lowest 0.41 V (slow_hot), transient gain at least 11.43 dB (slow_hot), bias-loop overshoot at most 6.6 % (fast_cold).
