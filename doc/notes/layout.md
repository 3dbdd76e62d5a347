# Layout failures of the drawn core

The core is drawn by the layout script from the kit's PCells and judged by `signoff run signoff/mba_core.toml --only drc,lvs,pex`. We hit the failures below while bringing it to zero DRC errors and an LVS match, and each fix is in the script unless stated otherwise. The layout picture is generated from the GDS by `make layout-png`.

## LVS refused the estimated wire loads

The core schematic held eight cparasitic loads on the tank nodes. LVS treats them as ideal elements that can't be drawn and failed before comparing anything. We moved them into a subcircuit of their own, mba_core_wires, which mba_top instantiates on the same nodes, so the schematic simulation is unchanged. The instance must go once the models configuration simulates the extracted core. Until then, the core configuration's bench sees the extracted wiring and these loads together.

## Off-grid shapes

Device placements were derived from PCell boxes with odd half-widths, and 244 to 6900 shapes per layer fell off the 5 nm grid (activ_drw_Offgrid, cont_drw_Offgrid and others). Via squares centred on such points came out 0.188 um wide (V1.a to V3.a, TV1.a). Every placement offset, track position and via centre is now snapped to 5 nm before drawing.

A drain via of the multi-finger switches still failed V1.a, because half of a finger width such as 3.445 um is off the grid. The drain vias and their Metal2 bar are placed at the snapped mid-height.

## nBuLay notch at the driver well ties

An ntap1 PCell beside a wide PMOS failed NBL.b (1.5 um). The DRC deck derives nBuLay from any NWell wider than about 3 um, and the drawn nBuLay of the ntap1 left a notch against it. The PMOS well tie is now drawn as Activ, Cont and Metal1 inside the PMOS well, with no nBuLay of its own.

## Latch-up tap distance

With one ptap1 at each end of a row, N+ Activ in the long rows sat more than 20 um from a substrate tie (LU.b). A ptap1 now follows every fifth device, every second one in the stage-2 and driver rows, whose devices are wider.

## Notch between via pads on one track

With all sizes scaled by 0.8, two stubs of one net landed 0.6 um apart on the same Metal3 track. Their 0.4 um pads stood out of the 0.3 um track and left a 0.205 um notch (M3.b). Tracks are now 0.4 um wide, as wide as the pads.
