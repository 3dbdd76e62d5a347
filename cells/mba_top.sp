.subckt mba_top inp inn outp outn bsel iref vcc vddl gnd

Xbias iref vcc gnd vtail vcasc vb1 cts1 cts2 mba_bias
Xcore inp inn p1p p1n s1p s1n p2p p2n outp outn vb1 vcasc vtail bsel vddl gnd mba_core

* TRANSFORMERS
* Primaries are centre-tapped to vcc through series resistors. Secondary centre taps take their DC
* level from the bias block through series resistors. Split and coils come
* from a search of the ac and noise benches over the four corners on the extracted core.
XT1 p1p p1n ctp1 s1p s1n cts1 mba_xfmr lhalf=190p kmag=-0.265 ; wide split, so the band edges hold at slow_hot and fast_cold
XT2 p2p p2n ctp2 outp outn cts2 mba_xfmr lhalf=209p kmag=-0.2

* T1 PRIMARY CENTRE TAP
* The stage-1 pair is common-emitter, so its collectors sit at the T1 centre tap. The drop across this
* resistor keeps their collector-emitter voltage well under 1.5 V at fast_cold, where a -14 dBm signal
* swings it by about 0.1 V more. It carries only common mode, so the differential gain and noise do not see it.
XRctp1 vcc ctp1 gnd rppd w=10u l=3.97u    ; 110 ohm, 0.55 V at 5 mA

* T2 PRIMARY CENTRE TAP
* Only the common mode flows through the centre tap, so this resistor damps the
* common-mode ring of the T2 primary after a supply step and leaves the
* differential gain alone. It drops 0.13 V at 8.6 mA.
XRctp2 vcc ctp2 gnd rppd w=20u l=0.89u    ; 15 ohm
.ends mba_top

* WIRE LOADS OF THE CORE
* Used only by the tank capacitance table, which is a schematic view. Each value
* is the wiring of that tank node in the extracted core, the mean of both sides,
* from signoff extract signoff/mba_core.toml mba_core. Every bench simulates the
* extracted core itself.
.subckt mba_core_wires p1p p1n s1p s1n p2p p2n s2p s2n gnd
XCwp1p p1p gnd cparasitic c=17.6f
XCwp1n p1n gnd cparasitic c=17.6f
XCws1p s1p gnd cparasitic c=19.7f
XCws1n s1n gnd cparasitic c=19.7f
XCwp2p p2p gnd cparasitic c=18.6f
XCwp2n p2n gnd cparasitic c=18.6f
XCws2p s2p gnd cparasitic c=15.3f
XCws2n s2n gnd cparasitic c=15.3f
.ends mba_core_wires
