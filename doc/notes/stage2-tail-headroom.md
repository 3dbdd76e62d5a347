# Stage-2 tail in saturation at the slow corners

After the stage-2 degeneration rose to 35 ohm, the stage-2 tail HBTs had 0.21 V collector-emitter at slow_hot and 0.23 V at slow_cold, at the terminals, in schematic operating points with a stand-in bank.

## Cause

- The degeneration drops 150 mV at 4.3 mA.
- At slow_hot beta falls to about 240, and the stage-2 base current pulled the 130 uA base-level generator down by 120 mV through its 3.3 kohm source impedance.

## Fix

- The stage-2 base level was raised by 0.15 V and its generator runs at 200 uA, which halves the sag.
- The stage-1 base level was raised by 50 mV for the same reason.

The lowest terminal collector-emitter voltage of a stage device is now 0.35 V, at slow_cold.

## After the split tail

The revised stage 2 puts each emitter on its own tail, so the degeneration drops no DC voltage and the tails gained its 150 mV. The lowest collector-emitter voltage of any HBT of the IP is now 0.41 V at slow_hot, from `signoff sim signoff/mikrobandamp.toml op --corner slow_hot --samples 0` on the schematic of the note Revision for the corners (figure `vce_min_v`).
