.subckt mba_bank p1p p1n s1p s1n p2p p2n s2p s2n bsel vddl enable_h enable_l gnd

* BAND-SELECT DRIVERS
* enable_h is high in band H and biases the primary switch nodes, enable_l is high in band L and drives the
* switch gates. enable_l is taken from enable_h, so the switch-node bias always moves first.
* Every switch node that reaches a secondary (s1, s2, both cross pairs and the s1 damping) is held at 0 V in
* both bands. A band change then pushes no charge through those MIMs onto the centre-tap generators. The off
* switch has no reverse bias at 0 V, which adds 2 to 3 fF a side to s1 and s2 in band H.
Xdriver_in_n bsel_n bsel gnd gnd sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; small input, the pin may be driven through 1 kohm
Xdriver_in_p bsel_n bsel vddl vddl sg13_lv_pmos w=10u l=0.13u ng=3 as=2.4p ad=2.4p ps=14.773u pd=14.773u
Xdriver_mid_n bsel_p bsel_n gnd gnd sg13_lv_nmos w=16u l=0.13u ng=5 as=3.52p ad=3.52p ps=21.4u pd=21.4u ; fanout of four
Xdriver_mid_p bsel_p bsel_n vddl vddl sg13_lv_pmos w=40u l=0.13u ng=11 as=8.145p ad=8.145p ps=48.116u pd=48.116u
Xdriver_h_n enable_h bsel_p gnd gnd sg13_lv_nmos w=60u l=0.13u ng=15 as=12p ad=12p ps=70u pd=70u ; drives every bias resistor in parallel
Xdriver_h_p enable_h bsel_p vddl vddl sg13_lv_pmos w=150u l=0.13u ng=37 as=29.108p ad=29.108p ps=168.414u pd=168.414u
Xdriver_l_n enable_l enable_h gnd gnd sg13_lv_nmos w=40u l=0.13u ng=11 as=8.145p ad=8.145p ps=48.116u pd=48.116u ; node switch gates, about 0.4 pF
Xdriver_l_p enable_l enable_h vddl vddl sg13_lv_pmos w=100u l=0.13u ng=25 as=19.6p ad=19.6p ps=113.8u pd=113.8u

* T1 PRIMARY
* Switch capacitors have their top plate (PLUS) on the switch node. The larger bottom-plate parasitic then loads
* the tank, where it is fixed capacitance, and not the off-state residual.
* No damping resistor: the switch loss alone gives about 1.6 kohm per side, and T1 stays light for noise.
* No fixed capacitor either. The common-emitter stage 1 and its neutralization capacitors load p1 more
* than the cascodes did, and removing the fixed pair puts the T1 peaks back where they were.
Xcap_p1_switch_p p1_switch_a p1p cap_cmim w=5.12u l=5.12u ; 40.1 fF, sets the band-L step
Xcap_p1_switch_n p1_switch_b p1n cap_cmim w=5.12u l=5.12u
Xswitch_p1 p1_switch_a enable_l p1_switch_b gnd sg13_lv_nmos w=41.65u l=0.13u ng=13 as=8.393p ad=8.393p ps=49.8u pd=49.8u ;  Q 14 at 38 GHz
Xbias_p1_a p1_switch_a enable_h gnd rppd w=0.5u l=2.647u ; 1.5 kohm, loads the tank little and settles within 1 ns
Xbias_p1_b p1_switch_b enable_h gnd rppd w=0.5u l=2.647u

* T1 SECONDARY
* The switch width sets the off-state residual and so the band-H value. The trim capacitors hold room
* for extracted wiring, because this node has no other fixed capacitance.
Xcap_s1_trim_p s1p gnd cap_cmim w=1.145u l=1.145u ; 2.15 fF, the kit's smallest MIM after the extracted wiring took the room
Xcap_s1_trim_n s1n gnd cap_cmim w=1.145u l=1.145u
Xcap_s1_switch_p s1_switch_a s1p cap_cmim w=5.235u l=5.235u ; 41.9 fF, sets the band-L step
Xcap_s1_switch_n s1_switch_b s1n cap_cmim w=5.235u l=5.235u
Xswitch_s1 s1_switch_a enable_l s1_switch_b gnd sg13_lv_nmos w=52.15u l=0.13u ng=17 as=10.369p ad=10.369p ps=61.24u pd=61.24u ; trims band H
Xbias_s1_a s1_switch_a gnd gnd rppd w=0.5u l=2.063u ; 1.2 kohm, the wider switch needs more charge
Xbias_s1_b s1_switch_b gnd gnd rppd w=0.5u l=2.063u

* T1 SECONDARY DAMPING IN BAND H
* On in band H only. The band-H degeneration of stage 2 raises its input resistance to about
* 1.9 kohm a side, which would leave T1 undamped and rippling by 5 dB in band H.
* s1 sits at the stage-2 base level, so blocking capacitors let the switch nodes sit at 0 V.
Xlevel_p s1p level_p gnd rppd w=2u l=3.65u ; 507 ohm, about 620 ohm per side with the switch and capacitor
Xlevel_n s1n level_n gnd rppd w=2u l=3.65u
Xcap_level_p level_a level_p cap_cmim w=5.11u l=5.11u ; 40 fF, 100 ohm at 40 GHz
Xcap_level_n level_b level_n cap_cmim w=5.11u l=5.11u
Xswitch_level level_a enable_h level_b gnd sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 220 ohm, small off-state loading
Xbias_level_a level_a gnd gnd rppd w=0.5u l=5.566u ; 3 kohm
Xbias_level_b level_b gnd gnd rppd w=0.5u l=5.566u

* T2 PRIMARY
Xcap_p2_fixed_1 p2p p2n cap_cmim w=1.145u l=1.145u ; 2.15 fF, the kit's smallest, the extracted wiring does the rest
Xcap_p2_fixed_2 p2n p2p cap_cmim w=1.145u l=1.145u
Xcap_p2_switch_p p2_switch_a p2p cap_cmim w=5.19u l=5.19u ; 41.2 fF, sets the band-L step
Xcap_p2_switch_n p2_switch_b p2n cap_cmim w=5.19u l=5.19u
Xswitch_p2 p2_switch_a enable_l p2_switch_b gnd sg13_lv_nmos w=42.87u l=0.13u ng=13 as=8.641p ad=8.641p ps=51.25u pd=51.25u ; Q 14 at 38 GHz
Xbias_p2_a p2_switch_a enable_h gnd rppd w=0.5u l=2.647u ; 1.5 kohm
Xbias_p2_b p2_switch_b enable_h gnd rppd w=0.5u l=2.647u
Xdamp_p2 p2p p2n gnd rppd w=2u l=2.82u ; 400 ohm, T2 is the well-damped transformer of the pair and flattens the T1 peaks

* T2 SECONDARY
Xcap_s2_fixed_1 s2p s2n cap_cmim w=1.145u l=1.145u ; 2.15 fF, the kit's smallest, the extracted wiring does the rest
Xcap_s2_fixed_2 s2n s2p cap_cmim w=1.145u l=1.145u
Xcap_s2_switch_p s2_switch_a s2p cap_cmim w=5.185u l=5.185u ; 41.2 fF, sets the band-L step
Xcap_s2_switch_n s2_switch_b s2n cap_cmim w=5.185u l=5.185u
Xswitch_s2 s2_switch_a enable_l s2_switch_b gnd sg13_lv_nmos w=42.87u l=0.13u ng=13 as=8.641p ad=8.641p ps=51.25u pd=51.25u ; Q 14 at 38 GHz
Xbias_s2_a s2_switch_a gnd gnd rppd w=0.5u l=2.647u ; 1.5 kohm
Xbias_s2_b s2_switch_b gnd gnd rppd w=0.5u l=2.647u
Xdamp_s2 s2p s2n gnd rppd w=2u l=6.685u ; 900 ohm, the mixer bases load s2 as well

* T1 CROSS CAPACITORS
* Each is Cc/2, started from k_c = -2k_m/(1 - k_m) and set by the ac bench on the extracted core.
* Each cross switch has its own gate resistor, so the gate follows the channel at RF. With the gate tied straight to enable_l the switched step drops by a fifth and s1 gains 5 fF.
Xcap_t1_cross_p_fixed p1p s1n cap_cmim w=3.5u l=3.5u ; 19 fF, with the off switch and the wiring the band-H Cc/2, as large as the axis stack takes
Xcap_t1_cross_p_switch_1 t1_cross_p_a p1p cap_cmim w=5.445u l=5.445u ; 45.4 fF, raises the cross capacitor for band L
Xcap_t1_cross_p_switch_2 t1_cross_p_b s1n cap_cmim w=5.445u l=5.445u
Xswitch_t1_cross_p t1_cross_p_a t1_cross_p_gate t1_cross_p_b gnd sg13_lv_nmos w=39.87u l=0.13u ng=7 as=8.431p ad=8.431p ps=50.28u pd=50.28u ; Q 14 between the ends
Xgate_t1_cross_p t1_cross_p_gate enable_l gnd rppd w=0.5u l=3.62u ; 2 kohm, floats the gate at RF
Xbias_t1_cross_p_a t1_cross_p_a gnd gnd rppd w=0.5u l=5.566u ; 3 kohm, keeps the in-phase loading of the tank small
Xbias_t1_cross_p_b t1_cross_p_b gnd gnd rppd w=0.5u l=5.566u

Xcap_t1_cross_n_fixed p1n s1p cap_cmim w=3.5u l=3.5u
Xcap_t1_cross_n_switch_1 t1_cross_n_a p1n cap_cmim w=5.445u l=5.445u
Xcap_t1_cross_n_switch_2 t1_cross_n_b s1p cap_cmim w=5.445u l=5.445u
Xswitch_t1_cross_n t1_cross_n_a t1_cross_n_gate t1_cross_n_b gnd sg13_lv_nmos w=39.87u l=0.13u ng=7 as=8.431p ad=8.431p ps=50.28u pd=50.28u
Xgate_t1_cross_n t1_cross_n_gate enable_l gnd rppd w=0.5u l=3.62u
Xbias_t1_cross_n_a t1_cross_n_a gnd gnd rppd w=0.5u l=5.566u
Xbias_t1_cross_n_b t1_cross_n_b gnd gnd rppd w=0.5u l=5.566u

* T2 CROSS CAPACITORS
Xcap_t2_cross_p_fixed p2p s2n cap_cmim w=2.8u l=2.8u ; 12.2 fF, with the off switch and the wiring the band-H Cc/2
Xcap_t2_cross_p_switch_1 t2_cross_p_a p2p cap_cmim w=4.15u l=4.15u ; 26.5 fF
Xcap_t2_cross_p_switch_2 t2_cross_p_b s2n cap_cmim w=4.15u l=4.15u
Xswitch_t2_cross_p t2_cross_p_a t2_cross_p_gate t2_cross_p_b gnd sg13_lv_nmos w=27.72u l=0.13u ng=7 as=5.861p ad=5.861p ps=34.96u pd=34.96u
Xgate_t2_cross_p t2_cross_p_gate enable_l gnd rppd w=0.5u l=3.62u
Xbias_t2_cross_p_a t2_cross_p_a gnd gnd rppd w=0.5u l=5.566u
Xbias_t2_cross_p_b t2_cross_p_b gnd gnd rppd w=0.5u l=5.566u

Xcap_t2_cross_n_fixed p2n s2p cap_cmim w=2.8u l=2.8u
Xcap_t2_cross_n_switch_1 t2_cross_n_a p2n cap_cmim w=4.15u l=4.15u
Xcap_t2_cross_n_switch_2 t2_cross_n_b s2p cap_cmim w=4.15u l=4.15u
Xswitch_t2_cross_n t2_cross_n_a t2_cross_n_gate t2_cross_n_b gnd sg13_lv_nmos w=27.72u l=0.13u ng=7 as=5.861p ad=5.861p ps=34.96u pd=34.96u
Xgate_t2_cross_n t2_cross_n_gate enable_l gnd rppd w=0.5u l=3.62u
Xbias_t2_cross_n_a t2_cross_n_a gnd gnd rppd w=0.5u l=5.566u
Xbias_t2_cross_n_b t2_cross_n_b gnd gnd rppd w=0.5u l=5.566u

.ends mba_bank
