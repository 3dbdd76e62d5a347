# Band change

When bsel switches, the bank's switch nodes used to move by vddl: they sat at vddl through their bias resistors while the switches were off in band H, and at 0 V in band L. Every switched MIM passes that step to its tank, and on a secondary the charge ends on the centre-tap generator of the bias block. On the T2 secondary it reaches the output common mode directly, and on the T1 secondary it moves the stage-2 bases and so the stage-2 tails.

## Record

`make band-change` runs benches/band_change.sp through `signoff sim benches/records.toml band_change --corner C` at slow_hot and fast_cold. A 36 GHz tone at -30 dBm available sits inside both bands, bsel goes high at 0.5 ns and low again at 10.5 ns (20 ps edges through 1 kohm), and the run lasts 20.5 ns. A change has settled at the end of the last 4-period window whose swing is more than 0.5 dB, or whose mean output common mode is more than 10 mV, from the values of the last nanosecond before the next edge. The deck also prints both centre taps and the stage-2 tail node. The run takes about 16 minutes of one core, so it stays outside CI. The function bench in CI still switches once, from band H at 40 GHz to band L at 32 GHz.

## Before the change (committed core, extracted)

From `signoff sim benches/records.toml band_change --corner slow_hot --samples 0` on the core with its switch nodes biased from enable_h:

| Figure | H to L | L to H |
| --- | --- | --- |
| settling time | 7.56 ns | 7.44 ns |
| largest excursion of the output common mode | -0.168 V | +0.163 V |
| lowest T2 centre tap | 1.150 V | |
| lowest stage-2 tail node | 0.459 V | |
| final stage-2 tail node | 0.612 V | 0.620 V |

The common mode sets the settling time in both directions. Its excursion recovers through the T2 centre-tap generator with a time constant near 2.7 ns, so 10 mV takes about 2.8 time constants. The stage-2 tail node falls by 0.15 V at the change, which at slow_hot leaves the tail HBTs near saturation.

## Fix

The bias resistors of every switch node on a secondary (s1, s2, both cross pairs, the s1 damping branch and the stage-2 degeneration switch) now go to gnd, so those nodes sit at 0 V in both bands and a band change moves them by nothing. The primary switch nodes keep their bias from enable_h, because the primaries are tapped to vcc through low resistance and their charge does not reach a generator. The off switches lose their reverse bias, which adds 2.8 fF to s1, 2.2 fF to s2 and 1 to 1.5 fF to each primary in band H (note Band step on the extracted core, section Band change).

## After the change (retuned core, extracted)

From `make band-change` on the retuned common-emitter core with the 0 V hold, before its stage-1 degeneration was split into one resistor a unit (the bank and the stage-2 bias are the same in the final core):

| Figure | slow_hot, H to L | slow_hot, L to H | fast_cold, H to L | fast_cold, L to H |
| --- | --- | --- | --- | --- |
| settling time | 0.56 ns | 0.44 ns | 0.22 ns | 0.33 ns |
| largest excursion of the output common mode | +0.081 V | -0.084 V | +0.153 V | -0.153 V |
| T2 centre tap, lowest to highest | 1.316 to 1.409 V | 1.245 to 1.344 V | 1.515 to 1.684 V | 1.376 to 1.550 V |
| lowest stage-2 tail node | 0.583 V | 0.541 V | 0.787 V | 0.702 V |
| final stage-2 tail node | 0.616 V | 0.616 V | 0.834 V | 0.834 V |
| final output common mode | 1.3285 V | 1.3286 V | 1.5298 V | 1.5298 V |

The switch nodes no longer move, so the generator has nothing to recover from. What is left of the excursion comes from the gate edges coupling through the switches, and it is gone within 0.6 ns. The excursion is larger at fast_cold, where vddl is 1.32 V and the gate edges are faster, and it settles sooner. The datasheet's band-change time is the longest of these, 0.56 ns.
