.subckt mba_stage1 inp inn colp coln vb1 vcasc vtail gnd

* INPUT COUPLING
XCinp inp bp cap_cmim w=13u l=13u          ; 250 fF, 16 ohm at 40 GHz beside the 50 ohm source
XCinn inn bn cap_cmim w=13u l=13u

* BASE BIAS FEED
XRbp bp vb1 gnd rppd w=0.5u l=3.63u        ; 2 kohm a side, light termination keeps NF down
XRbn bn vb1 gnd rppd w=0.5u l=3.63u

* INPUT PAIR
XQinp_1 cp bp ep gnd npn13G2 Nx=1          ; four separate units a side, each with its own mismatch draw; Nx=4 in all halves rb, 2.5 mA is a quarter of ikf
XQinp_2 cp bp ep gnd npn13G2 Nx=1
XQinp_3 cp bp ep gnd npn13G2 Nx=1
XQinp_4 cp bp ep gnd npn13G2 Nx=1
XQinn_1 cn bn en gnd npn13G2 Nx=1
XQinn_2 cn bn en gnd npn13G2 Nx=1
XQinn_3 cn bn en gnd npn13G2 Nx=1
XQinn_4 cn bn en gnd npn13G2 Nx=1

* DEGENERATION
XRep ep tail gnd rppd w=10u l=0.655u       ; 24 ohm, the least that keeps -14 dBm within 1 dB
XRen en tail gnd rppd w=10u l=0.655u

* CASCODE
XQcp_1 colp vcasc cp gnd npn13G2 Nx=1          ; two separate units; Nx=4 in all would add collector capacitance and cost gain at slow_hot
XQcp_2 colp vcasc cp gnd npn13G2 Nx=1
XQcn_1 coln vcasc cn gnd npn13G2 Nx=1
XQcn_2 coln vcasc cn gnd npn13G2 Nx=1
XCcas vcasc gnd cap_cmim w=12u l=12u       ; local AC ground for the cascode bases

* CASCODE ROW DUMMIES
* One unit at each outer end of the cascode row, so the end units see the same neighbours as the
* inner ones. Every terminal is on gnd, and LVS drops them as shorted devices.
XQdummy_p gnd gnd gnd gnd npn13G2 Nx=1
XQdummy_n gnd gnd gnd gnd npn13G2 Nx=1

* TAIL
XQt1 tail vtb et1 gnd npn13G2 Nx=4         ; 2.5 mA each
XRt1 et1 gnd gnd rppd w=10u l=1.08u        ; 35 ohm, sets the ratio to the 100 uA reference
XQt2 tail vtb et2 gnd npn13G2 Nx=4
XRt2 et2 gnd gnd rppd w=10u l=1.08u
XRtb vtail vtb gnd rppd w=2u l=0.5u        ; 100 ohm isolation from the shared rail
XCtb vtb gnd cap_cmim w=12u l=12u

* TAIL SNUBBER
* The tail wiring and the tail collectors load the emitters with capacitance in common mode, which gives the
* input pair a negative common-mode input resistance above about 30 GHz. The series R and C hold the tail
* resistive there. The tail carries no differential signal, so gain and noise do not move.
XRsnubber_p tail snubber_p gnd rppd w=10u l=0.5u      ; 20 ohm, 10 ohm with the n half, half the value that left band H no margin at fast_cold
XCsnubber_p snubber_p gnd cap_cmim w=29.1u l=9.19u   ; 0.4 pF, as large as fits beside the input capacitors at their height
XRsnubber_n tail snubber_n gnd rppd w=10u l=0.5u
XCsnubber_n snubber_n gnd cap_cmim w=29.1u l=9.19u
.ends mba_stage1
