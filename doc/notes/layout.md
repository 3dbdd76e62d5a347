# Layout failures of the drawn core

The core is drawn by the layout script from the kit's PCells and judged by `signoff run signoff/mba_core.toml --only drc,lvs,pex`. We hit the failures below while bringing it to zero DRC errors and an LVS match, and each fix is in the script unless stated otherwise. The layout picture is generated from the GDS by `make layout-png`.

## Floorplan

Signal flows left to right: stage 1, the T1 bank, stage 2 and the T2 bank. The p half lies above a horizontal axis and the n half is its mirror image. The axis row holds every device that joins the halves, so the fixed, switched and cross capacitors of each bank sit there in ABBA lines around their switches. The rows next to the axis hold the cascodes, the stage-2 input pair and the switched cross capacitor halves, and the outer rows hold the input capacitors, the stage-1 tail, the degeneration capacitors, the bias decoupling (top) and the band-select drivers (bottom).

Each tank node has one Metal5 spine in the channel between the axis row and the row next to it, covering only its own cluster. The p1, s1 and p2 ports leave that spine straight up or down through a column kept free of devices, and s2 runs out on the right edge. The other nets use Metal3 tracks and Metal4 trunks in columns beside each region.

The input pair and cascode units are separate Nx=1 devices, mirrored between the halves. We tried interdigitating the stage-1 units along the axis. Their base, collector and emitter tracks then ran side by side over the whole row, and the extraction of that trial layout (`signoff extract signoff/mba_core.toml mba_core`) gave 11 fF from base to collector on each side, so we kept the mirrored rows.

## LVS refused the estimated wire loads

The core schematic held eight cparasitic loads on the tank nodes. LVS treats them as ideal elements that can't be drawn and failed before comparing anything. We moved them into a subcircuit of their own, mba_core_wires, in the file of mba_top. Every bench now simulates the extracted core, so mba_top no longer instantiates it, and only the tank capacitance table uses it.

## Off-grid shapes

Device placements were derived from PCell boxes with odd half-widths, and 244 to 6900 shapes per layer fell off the 5 nm grid (activ_drw_Offgrid, cont_drw_Offgrid and others). Via squares centred on such points came out 0.188 um wide (V1.a to V3.a, TV1.a). Every placement offset, track position and via centre is now snapped to 5 nm before drawing.

A drain via of the multi-finger switches still failed V1.a, because half of a finger width such as 3.445 um is off the grid. The drain vias and their Metal2 bar are placed at the snapped mid-height.

## nBuLay notch at the driver well ties

An ntap1 PCell beside a wide PMOS failed NBL.b (1.5 um). The DRC deck derives nBuLay from any NWell wider than about 3 um, and the drawn nBuLay of the ntap1 left a notch against it. The PMOS well tie is now drawn as Activ, Cont and Metal1 inside the PMOS well, with no nBuLay of its own.

## Latch-up tap distance

With one ptap1 at each end of a row, N+ Activ in the long rows sat more than 20 um from a substrate tie (LU.b). A ptap1 now sits on either side of every run of transistors and after every fourth unit in a run.

The bank switches on the axis failed LU.b again once the taps had left the tank clusters. Those switches now have ptap1 cells beside them that are tied through the substrate only, so no ground wire enters the tank channels, and LVS accepts them because the substrate is gnd. The row above the T2 cross capacitors carries two more taps.

## Notch between via pads on one track

With all sizes scaled by 0.8, two stubs of one net landed 0.6 um apart on the same Metal3 track. Their 0.4 um pads stood out of the 0.3 um track and left a 0.205 um notch (M3.b). Tracks are now 0.4 um wide, as wide as the pads.

## Tank stubs crossing each other

A tank stub that has to cross the spine of the other tank node in its channel cannot stay on Metal5. Two such stubs from opposite rows, one on each spine, met at one x (M4.b) because each passed the via stack of the other. Stubs to the spine next to the axis now cross on Metal2 and the others on Metal4, and where the two would still meet the later one jogs sideways on Metal4.

## Sizes scaled by 0.8

We ran DRC on scaled copies of the script, with every MIM side, resistor length and MOS width scaled and the resistor widths kept. At 0.8, small MIMs whose two pins face one channel failed TM1.a and TM1.b, because the top-plate exit was moved off the 1.65 um square and came within 1.64 um of the next exit. A MIM under 3 um now keeps its exit centred and moves only its Metal5 pin, and every keep box holds half the TopMetal1 spacing. The copies at 0.8, 0.9, 1.1 and 1.2 now pass DRC. At 0.8 the PCells draw neither the 0.4 um long Rtb resistors nor the 1.13 um s2 fixed capacitors, so that run covers the other devices only.

## Notch between a via pad and a stub on a tank spine

We drew the tank spines 0.3 um wide to cut their capacitance. A copy with the bank capacitors and switches scaled by 0.8 then failed M5.b on the p1n spine, where the 0.4 um Metal5 pad of a crossing stub stood out of the spine 0.08 um from a capacitor stub. The spines and ports are now 0.4 um wide, as wide as the pad, and the copies at 0.75, 0.8, 1.2 and 1.25 pass DRC. With the fixed capacitors at 1.14 um the kit's own MIM.f (1.30 um² per device) fails, so those copies used 1.145 um.

## Layout script took 80 s

After the track lanes between the tank spines were ordered by a search over every permutation of the lanes, `make layout` took about 80 s, and much longer where a channel held many lanes. Only the two end lanes count in that search, so the script now tries each pair of end lanes in the order the permutation search met them and keeps the first best pair. The drawn geometry is unchanged (compared with KLayout's LayoutDiff), and the build takes 2 s.

## Parallel units merged in the extracted netlist

The input pairs and the stage-2 cascodes are drawn as separate Nx=1 devices, but signoff's extracted netlist lists each group as one Nx=4 device. The op bench counted devices and then found 21 HBTs against 39 in the schematic. It now compares emitters with the schematic and devices with the netlist it simulates. The merge also gives each group a single mismatch draw in the extracted mismatch runs (listed in signoff/pending).

## Tail snubber on the axis row

A first snubber from the stage-1 tail to ground was drawn on the axis row. It made that row longer, which moved the bank clusters against the rows next to the axis and added 0.6 to 1.5 fF to every tank net (note Retune on the extracted core, section on common-mode stability). The snubber is now two halves in the stage-1 region left of column k1, where the rows had room: each resistor follows the degeneration resistor on rows 1 and -1, and each capacitor follows the feed resistor on rows 2 and -2. The capacitors are 9.19 um tall like the input capacitors, so no row, column or port run grew. The extraction gives every tank net the same capacitance as before to 0.01 fF.
