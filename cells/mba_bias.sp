.subckt mba_bias iref vcc gnd vtail vcasc vb1 cts1 cts2

* REFERENCE MIRROR
* Part of the degeneration is rsil, so the reference's I R rises with temperature
* about as fast as Vt ln(J_tail/J_ref) and the tails hold their current.
XQref cref vtail eref gnd npn13G2 Nx=1     ; 100 uA from the bench
XRref eref ers gnd rppd w=1u l=3.95u       ; 1.09 kohm, 1.49 kohm and 150 mV with XRrs
XRrs ers gnd gnd rsil w=1u l=57u           ; 400 ohm at +3100 ppm/K
XQrc iref vb1 cref gnd npn13G2 Nx=1        ; cascode keeps the reference below 1.5 V
XQhelp hc iref vtail gnd npn13G2 Nx=1      ; beta helper drives every tail base
XQhd vcc vcc hc gnd npn13G2 Nx=1           ; one Vbe of drop keeps the helper below 1.5 V
XRpd vtail gnd gnd rppd w=0.5u l=38.73u       ; 20 kohm helper pull-down
XCref iref gnd cap_cmim w=17u l=17u        ; 430 fF, loop compensation, holds the step overshoot under 10 % at ff, 85 C, 2.375 V
XCtail vtail gnd cap_cmim w=20u l=20u

* CASCODE RAIL
XRcasa vcc vcasc gnd rppd w=0.5u l=3.0u    ; 1.68 kohm over 13 kohm sets Vx near 0.3 V at 170 uA
XRcasb vcasc gnd gnd rppd w=0.5u l=25.08u
XCcas vcasc gnd cap_cmim w=20u l=20u

* BASE LEVELS
XRb1t vcc g1 gnd rppd w=1u l=28.03u  ; 130 uA
XQb1 g1 g1 gb1 gnd npn13G2 Nx=1
XRb1b gb1 gnd gnd rppd w=1u l=22.21u  ; vb1 = Vbe + I R
XRb1 g1 vb1 gnd rppd w=1u l=0.5u
XCb1 vb1 gnd cap_cmim w=20u l=20u

XRb2t vcc g2 gnd rppd w=1u l=15.93u  ; 200 uA, stiff against the stage-2 base current at slow_hot
XQb2 g2 g2 gb2 gnd npn13G2 Nx=1
XRb2b gb2 gnd gnd rppd w=1u l=16.51u
XCb2 g2 gnd cap_cmim w=20u l=20u
XRct1 g2 cts1 gnd rppd w=1u l=0.9u         ; series feed damps the stage-2 common mode

XRb3t vcc g3 gnd rppd w=1u l=31.05u
XQb3 g3 g3 gb3 gnd npn13G2 Nx=1
XRb3b gb3 gnd gnd rppd w=1u l=19.19u
XCb3 g3 gnd cap_cmim w=20u l=20u
XRct2 g3 cts2 gnd rppd w=1u l=0.9u

* ESTIMATED WIRE LOADS
* Schematic only. The block is not drawn, so these stand in for its routing.
XCwtail vtail gnd cparasitic c=5f
XCwcasc vcasc gnd cparasitic c=5f
XCwb1 vb1 gnd cparasitic c=5f
XCwcts1 cts1 gnd cparasitic c=5f
XCwcts2 cts2 gnd cparasitic c=5f
XCwiref iref gnd cparasitic c=5f
XCwcref cref gnd cparasitic c=5f
XCweref eref gnd cparasitic c=5f
XCwers ers gnd cparasitic c=5f
XCwhc hc gnd cparasitic c=5f
.ends mba_bias
