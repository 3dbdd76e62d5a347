* a few devices of each group, named and wired like the extracted core
.subckt mba_core inp inn p1p p1n s1p s1n p2p p2n s2p s2n vb1 vcasc vtail bsel vddl gnd
X0 inp xstage1_bp cap_cmim l=9u w=9u
X1 vb1 xstage1_bp gnd rppd l=3.63u w=0.5u b=0
X2 xstage1_cp xstage1_bp xstage1_ep gnd npn13g2 nx=4
X3 xstage1_cn xstage1_bn xstage1_en gnd npn13g2 nx=4
X4 xstage1_ep xstage1_tail gnd rppd l=0.655u w=10u b=0
X5 p1p vcasc xstage1_cp gnd npn13g2 nx=1
X6 p1n vcasc xstage1_cn gnd npn13g2 nx=1
X7 xstage1_tail xstage1_vtb emitter gnd npn13g2 nx=4
X8 emitter gnd gnd rppd l=1.08u w=10u b=0
X9 xbank_p1_switch_a p1p cap_cmim l=3.62u w=3.62u
X10 xbank_p1_switch_a enable_l xbank_p1_switch_b gnd sg13_lv_nmos w=3.2u l=0.13u
X11 enable_h xbank_p1_switch_a gnd rppd l=2.645u w=0.5u b=0
X12 xstage2_cp s1p xstage2_ep gnd npn13g2 nx=4
X13 p2p vcasc xstage2_cp gnd npn13g2 nx=4
X14 xstage2_ep xstage2_en gnd rppd l=0.89u w=4u b=0
X15 p2p p2n gnd rppd l=3.595u w=2u b=0
X16 xbank_s2_switch_a s2p cap_cmim l=3.665u w=3.665u
X17 enable_h xbank_bsel_p gnd gnd sg13_lv_nmos w=4u l=0.13u
X18 enable_l enable_h vddl vddl sg13_lv_pmos w=4u l=0.13u
X19 vcasc gnd cap_cmim l=6u w=6u
X20 p1p xstage1_bn cap_cmim l=1.955u w=1.955u
Cw0 p1p gnd 1.6e-14
Cw1 net_12_3 xstage1_tail 1e-16
Rfloat0 net_12_3 0 1e15
.ends mba_core

.subckt mba_bias iref vcc gnd vtail vcasc vb1 cts1 cts2
XQref cref vtail eref gnd npn13G2 Nx=1
XRref eref gnd gnd rppd w=1u l=2u
XRct1 vcc cts1 gnd rppd w=1u l=2u
XRct2 vcc cts2 gnd rppd w=1u l=2u
.ends mba_bias
