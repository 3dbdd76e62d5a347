.subckt mba_top inp inn outp outn bsel iref vcc vddl gnd

Xbias iref vcc gnd vtail vcasc vb1 cts1 cts2 mba_bias
Xcore inp inn p1p p1n s1p s1n p2p p2n outp outn vb1 vcasc vtail bsel vddl gnd mba_core

* TRANSFORMERS
* Primaries are centre-tapped to vcc. Secondary centre taps take their DC
* level from the bias block through series resistors.
XT1 p1p p1n vcc s1p s1n cts1 mba_xfmr lhalf=267p ; stagger, 6 % below the band centre
XT2 p2p p2n vcc outp outn cts2 mba_xfmr lhalf=235p kmag=-0.24 ; wider split and stagger, 5 % above the band centre
.ends mba_top
