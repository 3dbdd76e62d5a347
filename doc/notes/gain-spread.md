# Gain spread over corners and compression at fast_cold

With stage-2 degeneration of 15 ohm the two-stage gain ran from 9.9 dB (slow_hot, band L) to 18.5 dB (fast_cold, band H), and -14 dBm compressed the gain by 1.1 dB at fast_cold. These figures come from schematic runs with a stand-in bank of fixed capacitors.

## Cause

- Each stage's gain follows Re + re + 1/gm, and at 15 ohm the resistor was under half of that sum. Temperature moved the two-stage gain by 2.3 dB and the HBT process corner by 1.8 dB.
- Stage-2 current swing sets the compression. Levelling band H by damping T2 lowered the output but left the stage-2 current swing unchanged, so the compression did not move.

## Fix

- Stage-2 degeneration raised to 35 ohm.
- Band-H levelling moved to a 1.4 kohm differential resistor across the T1 secondary, switched in by the bank in band H only. It lowers the drive to stage 2 and therefore its current swing.

## Later

The T1-secondary levelling was replaced by switched emitter degeneration in stage 2, which leaves stage 2 more degeneration in band H and less in band L (note Revision for the corners).
