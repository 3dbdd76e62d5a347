.subckt mba_core inp inn outp outn vtail vcc gnd
Xstage inp inn outp outn vtail vcc gnd mba_pair m=3        ; 3 x 4 devices, 3 x 10 emitters
Xspare outp outn outp outn vtail vcc gnd mba_pair          ; 4 devices, 10 emitters
.ends mba_core

.subckt mba_pair inp inn outp outn vtail vcc gnd
XQp cp inp tail gnd npn13G2 Nx=2
XQn cn inn tail gnd npn13G2 Nx=2
XQt tail vtail gnd gnd npn13G2 Nx=4
Xcasc outp outn cp cn vcc gnd mba_cascode
.ends mba_pair
