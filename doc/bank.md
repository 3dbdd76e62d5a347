# Band-select bank

The bank holds all capacitance added to the four tanks of the two gain-equalized transformers, both pairs of cross capacitors, the damping resistors, the band-H damping branch across s1 and the band-select drivers. The drivers also serve the switched degeneration of stage 2. The transformer follows Bhagavatula et al., "An Ultra-Wideband IF Millimeter-Wave Receiver With a 20 GHz Channel Bandwidth Using Gain-Equalized Transformers", IEEE Journal of Solid-State Circuits, 2016, Section III. Band H (32 to 48 GHz) uses the fixed capacitance only. In band L (26 to 38 GHz) switched units raise every tank total and both cross capacitors. The Mikrobandamp specification asks the bank to retune all six by one ratio, and it does not. On the extracted core at slow_hot the tanks rise by 1.26 to 1.32, which puts their resonances at 0.87 to 0.89 of band H, and the cross capacitors by 1.55 to 1.58 (note Band step on the extracted core). The aim is 1/0.8² = 1.5625 for all six, which would move the whole response down by 0.8 in frequency. That full step was built and lost band-L gain to the switch loss, so it was not kept (same note).

The cross capacitors start from the electric coupling k_c = Cc/(Cc + C2) = -2k_m/(1 - k_m) that equalizes the peaks for each transformer's magnetic coupling, T1 at k_m = -0.265 and T2 at -0.2. Each of the two cross capacitors (P+ to S-, P- to S+) is Cc/2, and C2 is the whole capacitance per side of the secondary. The drawn wiring couples each primary to the secondary on its own side, which works against the cross capacitors, so their values were set on the extracted core by the ac bench. There k_c is 0.33 for T1 and 0.26 for T2 in band H and 0.38 and 0.29 in band L at slow_hot, which is 0.77 to 0.92 of the relation (note Band step on the extracted core, section The step on the final core).

The subcircuit `mba_bank` uses kit devices only (`cap_cmim`, `rppd`, `sg13_lv_nmos`, `sg13_lv_pmos`).

## Ports

| Port | Direction | Function |
| --- | --- | --- |
| p1p, p1n | inout | T1 primary, stage-1 collectors, DC at the T1 centre tap, 0.55 V below vcc |
| s1p, s1n | inout | T1 secondary, stage-2 bases, DC at the stage-2 base level from the bias block |
| p2p, p2n | inout | T2 primary, stage-2 cascode collectors, DC at vcc |
| s2p, s2n | inout | T2 secondary, outputs, DC at the output level from the bias block |
| bsel | input | 1.2 V CMOS, low selects band H, high selects band L |
| vddl | supply | driver supply, 1.08 to 1.32 V |
| gnd | supply | ground and substrate |

No DC current flows into any tank node, because every bank element on a tank node is either a capacitor or a resistor across the two sides of one winding.

## Topology

Every switched unit is differential. A tank node drives one MIM capacitor, the capacitor meets an NMOS switch at node a, and the switch meets the second capacitor at node b, which returns to the other end of the unit. Each switch therefore sees half the swing. For a tank unit the ends are node+ and node-. For a cross unit the ends are P+ and S- (and P- and S+).

- Band L: the gate is at vddl and both switch nodes are pulled to 0 V through rppd resistors.
- Band H: the gate is at 0 V and both switch nodes are pulled to vddl, which keeps the junctions reverse biased by vddl and the gate at -vddl from the channel.

The switch capacitors have their top plate (PLUS) on the switch node. The larger bottom-plate parasitic then adds to the tank, where it is plain fixed capacitance, instead of raising the off-state residual.

Each cross switch has its own 2 kohm gate resistor, so the gate follows the channel at RF. With the gate tied straight to enable_l the gate capacitance loads the midpoint of the unit. In a scratch comparison on an earlier tuning of the bank (schematic, tt, bank alone, not in the repository) this cut the switched cross step by about a fifth and added 5 fF to s1 in band H, which s1 has no room for. The tank-unit switches see a differential virtual ground at the gate and are driven directly.

The fixed tank capacitors are differential, each split into two anti-parallel halves so that the bottom plates alternate between the two sides. T1 secondary has no fixed capacitor. Its band-H share is almost filled by the off-state residual of its switch and the even-mode loading of the T1 cross units, so the switch width is used as the band-H trim there.

We keep T1 free of damping resistors, because it sits ahead of most of the gain and every resistor on it adds noise. Apart from the damping branch in band H, the switch loss is its only damping. T2 has one damping resistor across each winding (400 ohm on p2 and 900 ohm on s2, differential), so they carry no DC current.

The damping branch sits across s1 and is on in band H only. Stage 2 has more degeneration in band H and so damps T1 less there, and the branch makes up for it. Each side is a 507 ohm rppd and a 40 fF blocking capacitor, and one 3 µm switch joins the two sides. The blocking capacitors are needed because s1 sits at the stage-2 base level, so the switch nodes can sit at 0 V like every other switch on a secondary.

The drivers buffer bsel with three inverters into enable_h (high in band H), which biases the switch nodes of the p1 and p2 units and drives the damping-branch gate, and one more inverter into enable_l (high in band L), which drives the tank, cross and stage-2 degeneration gates. Every switch node on a secondary (s1, s2, both cross pairs, the damping branch and the stage-2 degeneration switch) is biased to gnd and sits at 0 V in both bands, so a band change moves it by nothing and puts no charge on the centre-tap generators (note Band change). The off switches there have no reverse bias, which adds 1 to 3 fF a tank in band H.

## Device values

Capacitances are per side in differential mode. A differential capacitor of value C adds 2C per side, and a switched unit with capacitors Cs adds Cs per side when on.

| Node | Fixed | Switch capacitors | Switch | Bias resistors | Damping, differential |
| --- | --- | --- | --- | --- | --- |
| p1 | none | 2 x 40.1 fF | 41.65 µm, 13 fingers | 2 x 1.5 kohm | none |
| s1 | 2.15 fF to gnd per side (trim) | 2 x 41.9 fF | 52.15 µm, 17 fingers | 2 x 1.2 kohm, to gnd | damping branch in band H |
| p2 | 2 x 2.15 fF differential | 2 x 41.2 fF | 42.87 µm, 13 fingers | 2 x 1.5 kohm | 400 ohm |
| s2 | 2 x 2.15 fF differential | 2 x 41.2 fF | 42.87 µm, 13 fingers | 2 x 1.5 kohm, to gnd | 900 ohm |

The fixed capacitors are the kit's smallest MIM, and p1 has none, because the extracted wiring of the drawn core (15 to 20 fF a node) took their place. On p1 the common-emitter stage's collectors and neutralization MIMs took the rest.

| Cross unit (two per transformer) | T1 | T2 |
| --- | --- | --- |
| fixed capacitor | 19 fF | 12.2 fF |
| switch capacitors | 2 x 45.4 fF | 2 x 26.5 fF |
| switch | 39.87 µm, 7 fingers | 27.72 µm, 7 fingers |
| gate resistor | 2 kohm | 2 kohm |
| bias resistors, to gnd | 2 x 3 kohm | 2 x 3 kohm |

| Damping branch on s1 | Value |
| --- | --- |
| rppd, per side | 507 ohm |
| blocking capacitor, per side | 40 fF |
| switch, shared | 3 µm, 1 finger |
| bias resistors, to gnd | 2 x 3 kohm |

All MOS devices use L = 0.13 µm and carry explicit as, ad, ps and pd from the kit's own formula for odd finger counts, so drain and source are symmetric. Each unit is a separate instance, so every capacitor, resistor and switch mismatches independently.

The values in these tables are design values. They follow from the drawn geometry with the kit's typical parameters:

- cap_cmim: C = 1.5 fF/µm² x w x l + 0.04 fF/µm x 2(w + l). Widths and lengths are on the 0.005 µm grid. The smallest cell used is 1.145 x 1.145 µm, because a 1.14 µm square is under the kit's 1.3 µm² minimum area.
- rppd: R = 260 ohm x l / (w + 0.006 µm) + 70 ohm µm / w. Bias and gate resistors are 0.5 µm wide, damping resistors 2 µm.

## Measured capacitance

Each tank node is driven differentially (node+ at +v, node- at -v) with every other tank node at AC ground. The per-side admittance is Y = (I+ - I-)/(2v). For the pair P and S of one transformer we split the result into a tank part and a cross part:

- cross capacitance = Im(Y_SP)/ω
- tank capacitance = Im(Y_PP - Y_PS)/ω

The tank part is the load each node sees when the two ends of every cross capacitor move together. It includes the even-mode loading that the cross switch nodes put on both of their tank nodes, and it is the C1 or C2 of the coupled-tank equations. Y_PP itself (the admittance with the other port grounded) is the tank part plus the cross part.

`python3 -m mikrobandamp.tank_table` makes this measurement on the core at its own operating point, with and without the bank, and writes the split into devices, wiring and bank to the Tank capacitance note. The bank columns there are the current values of the bank at tt (schematic), and the totals are what a retune aims at. A retune starts from band-L totals of 1.5625 times the band-H totals and from cross capacitors by the relation above, and the drawn core ends at the step and the k_c given at the top of this note.

## Retuning

The band-H values contain every parasitic the bank adds, so a retune only moves the labelled devices. The linear sensitivities below are per side and were taken from scratch simulations of the bank alone at tt on an earlier tuning (schematic, not in the repository). They hold for changes of a few fF, and every retune is confirmed with `python3 -m mikrobandamp.tank_table`.

| Change | Tank H | Tank L | Cross H | Cross L |
| --- | --- | --- | --- | --- |
| tank switch capacitor +1 fF, width scaled at 1.04 µm/fF | +0.34 | +1.01 | 0 | 0 |
| s1 switch capacitor +1 fF, width held | +0.15 | +0.99 | 0 | 0 |
| s1 switch width +1 µm | +0.18 | 0 | 0 | 0 |
| fixed tank capacitance +1 fF per side | +1.0 | +1.0 | 0 | 0 |
| cross switch capacitor +1 fF, width scaled at 1.03 µm/fF | +0.17 (both nodes) | +0.21 (both nodes) | +0.09 | +0.40 |
| fixed cross capacitor +1 fF | 0 | 0 | +1.0 | +1.0 |

A retune goes in this order:

1. Cross units: change the switch capacitors by the change of the wanted step (L minus H) divided by 0.31, then change the fixed cross capacitor by the change of the H target minus 0.09 times the switch change.
2. p1, p2 and s2: change the switch capacitors by (change of step minus 0.04 x cross switch change) / 0.67, and scale the width with them. Then change the fixed capacitance by (change of H target minus 0.34 x switch change minus 0.17 x cross switch change). Each of the two fixed capacitors carries a quarter of the per-side value.
3. s1: change the switch capacitors by (change of step minus 0.04 x cross switch change) / 0.84, then change the width by (change of H target minus 0.15 x switch change minus 0.17 x cross switch change) / 0.18 µm.
4. Convert to geometry with the formulas above and run `python3 -m mikrobandamp.tank_table`. Repeat from step 1 if a total is more than about 0.5 fF off.

## Switch width

The switch width follows the aimed Q of a switched unit in band L, 12 to 15. A scratch DC run of one switch at tt (schematic, not in the repository) gave an on resistance of 637 ohm µm. A differential unit puts half the switch in series with each capacitor, so at 1.04 µm per fF the unit Q at 38 GHz is 1/(ω x 0.5 x 637 ohm µm / 1.04 µm/fF) = 14, independent of the capacitor size. The same scratch characterisation found an off-state residual of about 0.35 times the switch capacitor at this width. A Q of 30 would need about twice the width per fF, and the off-state capacitance would then fill most of the band-H share of a node. p1, p2, s2 and the cross units use 1.03 to 1.04 µm per fF. s1 uses 1.32 µm per fF, because its width is also the band-H trim.

The bias resistors trade tank loading against switching time. Larger resistors load the tank less, but the channel charge drawn at turn-on has to leave through them, and that discharge sets the settling of a band change.

## Open points

- No committed run measures the loss of the current bank: the Q of the switched units, the loss the switches add to T1, the loading of the damping branch in band H and of the off branch in band L. The figures of this kind that were reported for the earlier tuning no longer apply and have been removed.
- Band-change settling and the corner behaviour (slow_hot, slow_cold, fast_cold) of the current tuning have not been simulated.
- All capacitance figures are from schematic simulation. Layout parasitics and mismatch have not been simulated.
