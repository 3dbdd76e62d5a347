.subckt mba_core inp inn p1p p1n s1p s1n p2p p2n s2p s2n vb1 vcasc vtail bsel vddl gnd

* STAGES
Xstage1 inp inn p1p p1n vb1 vcasc vtail gnd mba_stage1
Xstage2 s1p s1n p2p p2n vcasc vtail enable_h enable_l gnd mba_stage2

* BAND-SELECT BANK
Xbank p1p p1n s1p s1n p2p p2n s2p s2n bsel vddl enable_h enable_l gnd mba_bank

* ESTIMATED WIRE LOADS
* Schematic only. They go once the core has a drawn layout and is extracted.
XCwp1p p1p gnd cparasitic c=5f
XCwp1n p1n gnd cparasitic c=5f
XCws1p s1p gnd cparasitic c=5f
XCws1n s1n gnd cparasitic c=5f
XCwp2p p2p gnd cparasitic c=5f
XCwp2n p2n gnd cparasitic c=5f
XCws2p s2p gnd cparasitic c=5f
XCws2n s2n gnd cparasitic c=5f
.ends mba_core
