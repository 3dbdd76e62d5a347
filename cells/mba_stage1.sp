.subckt mba_stage1 inp inn colp coln vb1 vcasc vtail gnd

* INPUT COUPLING
XCinp inp bp cap_cmim w=13u l=13u          ; 250 fF, 16 ohm at 40 GHz beside the 50 ohm source
XCinn inn bn cap_cmim w=13u l=13u

* BASE BIAS FEED
XRbp bp vb1 gnd rppd w=0.5u l=3.63u        ; 2 kohm a side, light termination keeps NF down
XRbn bn vb1 gnd rppd w=0.5u l=3.63u

* INPUT PAIR
* Common-emitter, with the collectors on the T1 primary. A cascode adds its own noise through the
* capacitance of its emitter node, which was the largest stage-1 share at 48 GHz.
XQinp_1 colp bp ep_1 gnd npn13G2 Nx=1          ; four separate units a side, each with its own mismatch draw and emitter; Nx=4 in all halves rb, 2.5 mA is a quarter of ikf
XQinp_2 colp bp ep_2 gnd npn13G2 Nx=1
XQinp_3 colp bp ep_3 gnd npn13G2 Nx=1
XQinp_4 colp bp ep_4 gnd npn13G2 Nx=1
XQinn_1 coln bn en_1 gnd npn13G2 Nx=1
XQinn_2 coln bn en_2 gnd npn13G2 Nx=1
XQinn_3 coln bn en_3 gnd npn13G2 Nx=1
XQinn_4 coln bn en_4 gnd npn13G2 Nx=1

* NEUTRALIZATION
* Each MIM matches the whole base-collector capacitance of its opposite half, the intrinsic junction (1.2 to
* 1.6 fF) and the extrinsic one that VBIC places at the parasitic transistor (about 4 fF). The differential
* mode is stable at fast_cold from 5 to 7 fF, and unstable at 4.5 fF and at 8 fF.
XCneutp colp bn cap_cmim w=2u l=2u        ; 6.3 fF, the middle of the range that is stable at fast_cold on the extracted core
XCneutn coln bp cap_cmim w=2u l=2u

* DEGENERATION
* One resistor a unit keeps the units apart, so the extraction cannot merge them into one device with one
* mismatch draw. The four in parallel are the 21 ohm at which the common-emitter stage compresses less than
* the cascode did at 24 ohm.
XRep_1 ep_1 tail gnd rppd w=2.5u l=0.54u   ; 84 ohm, four in parallel give the 21 ohm a side
XRep_2 ep_2 tail gnd rppd w=2.5u l=0.54u
XRep_3 ep_3 tail gnd rppd w=2.5u l=0.54u
XRep_4 ep_4 tail gnd rppd w=2.5u l=0.54u
XRen_1 en_1 tail gnd rppd w=2.5u l=0.54u
XRen_2 en_2 tail gnd rppd w=2.5u l=0.54u
XRen_3 en_3 tail gnd rppd w=2.5u l=0.54u
XRen_4 en_4 tail gnd rppd w=2.5u l=0.54u

* CASCODE RAIL DECOUPLING
XCcas vcasc gnd cap_cmim w=12u l=12u       ; stage 1 has no cascode, this decouples the stage-2 cascode rail

* INPUT ROW DUMMIES
* One unit at each outer end of the input row, so the end units see the same neighbours as the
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
