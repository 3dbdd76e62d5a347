.subckt mba_stage2 basep basen colp coln vcasc vtail enable_h enable_l gnd

* INPUT PAIR
XQinp_1 cp basep ep gnd npn13G2 Nx=1          ; four separate units a side average the mismatch; 4.3 mA is under half of ikf for Nx=4
XQinp_2 cp basep ep gnd npn13G2 Nx=1
XQinp_3 cp basep ep gnd npn13G2 Nx=1
XQinp_4 cp basep ep gnd npn13G2 Nx=1
XQinn_1 cn basen en gnd npn13G2 Nx=1
XQinn_2 cn basen en gnd npn13G2 Nx=1
XQinn_3 cn basen en gnd npn13G2 Nx=1
XQinn_4 cn basen en gnd npn13G2 Nx=1

* DEGENERATION
* Each emitter has its own tail, so the degeneration sits between the emitters and carries no DC current.
XRdeg ep en gnd rppd w=4u l=0.72u          ; 64 ohm, 32 ohm a side levels band H, set for compression in band H at fast_cold

* BAND-L DEGENERATION SWITCH
* Closed in band L only. Its series rppd sets the band-L degeneration, so the switch resistance and its
* corners count for about an eighth of the branch. The capacitors let the switch nodes sit at 0 V in both bands.
XRdlp ep deg_rp gnd rppd w=3u l=0.565u     ; 72 ohm, about 26 ohm a side in band L
XRdln en deg_rn gnd rppd w=3u l=0.565u
XCdlp deg_rp deg_a cap_cmim w=16.3u l=16.3u ; 400 fF, 12 ohm at 32 GHz
XCdln deg_rn deg_b cap_cmim w=16.3u l=16.3u
XSdl deg_a enable_l deg_b gnd sg13_lv_nmos w=30u l=0.13u ng=9 as=6.3p ad=6.3p ps=37.4u pd=37.4u ; about 22 ohm on
XRbias_a deg_a gnd gnd rppd w=0.5u l=1.79u ; 1 kohm, settles the switch nodes in about 0.4 ns
XRbias_b deg_b gnd gnd rppd w=0.5u l=1.79u

* CASCODE
XQcp_1 colp vcasc cp gnd npn13G2 Nx=1          ; four separate units a side
XQcp_2 colp vcasc cp gnd npn13G2 Nx=1
XQcp_3 colp vcasc cp gnd npn13G2 Nx=1
XQcp_4 colp vcasc cp gnd npn13G2 Nx=1
XQcn_1 coln vcasc cn gnd npn13G2 Nx=1
XQcn_2 coln vcasc cn gnd npn13G2 Nx=1
XQcn_3 coln vcasc cn gnd npn13G2 Nx=1
XQcn_4 coln vcasc cn gnd npn13G2 Nx=1
XCcas vcasc gnd cap_cmim w=12u l=12u

* ROW DUMMIES
* One unit at each outer end of the input row and of the cascode row, every terminal on gnd.
XQdummy_in_p gnd gnd gnd gnd npn13G2 Nx=1
XQdummy_in_n gnd gnd gnd gnd npn13G2 Nx=1
XQdummy_cas_p gnd gnd gnd gnd npn13G2 Nx=1
XQdummy_cas_n gnd gnd gnd gnd npn13G2 Nx=1

* TAIL
XQt1 ep vtb et1 gnd npn13G2 Nx=10          ; 4.3 mA for each emitter
XRt1 et1 gnd gnd rppd w=10u l=0.58u        ; 22 ohm
XQt2 en vtb et2 gnd npn13G2 Nx=10
XRt2 et2 gnd gnd rppd w=10u l=0.58u
XRtb vtail vtb gnd rppd w=2u l=0.5u
XCtb vtb gnd cap_cmim w=12u l=12u
.ends mba_stage2
