* The cells as an extraction returns them: parallel units merged into one
* device with their emitters as Nx, and mba_core flattened.
.subckt mba_bias iref vcc gnd vtail
XQref iref iref gnd gnd npn13G2 Nx=1
XQmir vtail iref gnd gnd npn13G2 Nx=2
XRref vcc iref gnd rppd w=1u l=10u
.ends mba_bias

.subckt mba_core inp inn outp outn vtail vcc gnd
X0 stage_cp inp stage_tail gnd npn13G2 Nx=6
X1 stage_cn inn stage_tail gnd npn13G2 Nx=6
X2 stage_tail vtail gnd gnd npn13G2 Nx=4
X3 stage_tail vtail gnd gnd npn13G2 Nx=4
X4 stage_tail vtail gnd gnd npn13G2 Nx=4
X5 outp vcc stage_cp gnd npn13G2 Nx=6
X6 outn stage_cn gnd rppd w=3u l=1u
X7 spare_cp outp spare_tail gnd npn13G2 Nx=2
X8 spare_cn outn spare_tail gnd npn13G2 Nx=2
X9 spare_tail vtail gnd gnd npn13G2 Nx=4
X10 outp vcc spare_cp gnd npn13G2 Nx=2
X11 outn spare_cn gnd rppd w=1u l=1u
.ends mba_core
