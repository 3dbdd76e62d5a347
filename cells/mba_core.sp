.subckt mba_core inp inn p1p p1n s1p s1n p2p p2n s2p s2n vb1 vcasc vtail bsel vddl gnd

* STAGES
Xstage1 inp inn p1p p1n vb1 vcasc vtail gnd mba_stage1
Xstage2 s1p s1n p2p p2n vcasc vtail enable_h enable_l gnd mba_stage2

* BAND-SELECT BANK
Xbank p1p p1n s1p s1n p2p p2n s2p s2n bsel vddl enable_h enable_l gnd mba_bank
.ends mba_core
