.subckt mba_bias iref vcc gnd vtail
XQref iref iref gnd gnd npn13G2 Nx=1      ; 1 device, 1 emitter
XQmir vtail iref gnd gnd npn13G2
+ Nx=1 m=2                                ; 2 devices, 2 emitters
XRref vcc iref gnd rppd w=1u l=10u
.ends mba_bias
