# Layout of the drawn core

The core is drawn by the layout script from the kit's PCells and judged by `signoff run signoff/mba_core.toml --only drc,lvs,pex`. The script reads every device and its nets from the core, stage and bank cell files with the package's SPICE reader, so a new value in a cell file needs no edit in the layout. It places the devices from a coordinate table and joins them with a few explicit tracks a net. There is no placer, router or search. The layout picture is generated from the GDS by `make layout-png`.

## Floorplan

The mirror axis is vertical. The p half lies left of it and the n half is its mirror image, drawn from the same table with every p and n name exchanged. Transformer T1 has its bank at the top edge and T2 at the bottom edge. The T2 rows are the T1 rows turned upside down and renamed, so the two banks have the same shape.

- Every bank switch sits on the axis between its two MIMs, one switch a row: s1, the two T1 cross switches, p1 and the T1 damping switch, and the same for T2 without the damping switch. A cross capacitor joins P+ to S-, so the mirrored copy of each cross unit moves to the other cross row, which keeps each cross switch between its own two MIMs.
- The tank nets run on vertical Metal5 spines beside the axis: p1 and p2 at 3.6 um from it, s1 and s2 at 7.3 um. Each spine runs straight on to its port, so both ends of a winding and the primary and secondary ports of a transformer lie side by side at one edge (table below). The devices of each tank sit in the rows that its spine crosses. Where a p track has to pass the s spine, it drops to Metal4 for 1.6 um.
- The fixed capacitors of each transformer (the p pair and the two split cross units) are stacked on the axis in ABBA order, turned so that each plate runs straight to its spine. The T2 secondary pair and both damping resistors are stacked the same way below the last T2 row.
- The stage-1 input pair is common-centroid in both axes: two rows of four units, p n p n above n p n p. Tails and degeneration are one device a side and mirror images.
- The stage-1 cascodes, the stage-2 input pair and the stage-2 cascodes are mirrored rows with a dummy unit at each outer end. The dummies are in the stage cell files with every terminal on gnd. LVS drops them as shorted devices, the extraction keeps them, and the op bench leaves them out of the lowest collector-emitter voltage.
- Between the two banks, from the top: the stage-2 input pair, the stage-1 cascodes, the stage-1 input rows, the stage-1 degeneration, tails and input capacitors, the snubber, the stage-2 tails and degeneration, the decoupling capacitors, the band-select drivers and the stage-2 cascodes.

| Port | Edge | x (um) |
| --- | --- | --- |
| p1p, p1n | top | -3.6, +3.6 |
| s1p, s1n | top | -7.3, +7.3 |
| p2p, p2n | bottom | -3.6, +3.6 |
| s2p, s2n | bottom | -7.3, +7.3 |
| inp, inn, bsel | left, right, left | |
| vcasc, vb1, vtail | top | -72.8, -73.6, -74.4 |
| gnd, vddl | bottom | -70.0, -75.2 |

## Routing

Rows and channels alternate from the top edge down. Each channel lists its tracks, and a pin runs straight up or down to the track of its net in the next channel: on Metal2 from the row below, on Metal4 from the row above, on Metal5 for a tank net. Tracks are Metal3, and tank tracks Metal5. A net that spans several channels has a vertical trunk at a fixed x: Metal5 for the tanks (the spines), Metal4 for the rest. A net that is its own mirror image (gnd, enable_l) gets one track a half to the trunk on its side, except where a channel carries it across the axis to join both trunks. Pins that face the axis after a turn run straight to the nearest trunk of their net: the stacked fixed capacitors and damping resistors to their spines, and the stage-2 degeneration resistor to a short emitter trunk on each side of the axis.

Adding or dropping a device is one entry in the table, and a new net is one track in a channel. The script stops when a device outgrows its place in the table or when two nets come closer than their spacing rule.

We left room for the changes that are planned:
- Every switched MIM of the bank can grow to 1.5 times its area. A copy with the switched and damping MIMs scaled so passed DRC and LVS.
- The bias resistors of the switch nodes can move from enable_h to gnd with the cell file and one gnd track in each bank channel that carries enable_h today.
- A common-emitter first stage frees the cascode row (the row below the stage-2 input pair). Its two neutralization capacitors of about 8 fF join the base of one side to the collector of the other, so they belong on the axis in that row, stacked like the fixed capacitors.

## Wiring capacitance

The table gives the wiring capacitance of each tank net, the total of the C lines of the net in the netlist of `signoff extract signoff/mba_core.toml mba_core`, device capacitance excluded. Before is the core drawn by the previous script (placer and lane router), after is this one.

We split each total as follows. A second extraction of each layout was made with the port runs left out and the port labels moved to where the spine meets the last device, which keeps the netlist matched. The difference of the two totals is the port run. The port run and the spine are the same kind of line, so the spine share is the port run's capacitance per micrometre times the spine length. The rest is the device clusters: tracks, stubs, via stacks and the wiring at the devices. The s2 ports leave the spine within 3 um, so their spine uses the mean capacitance per micrometre of the other port runs of the same layout. The spine shares are therefore estimates built on an extracted figure.

| Net | Before: total | spine | port run | devices | After: total | spine | port run | devices |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| p1p | 16.4 | 4.0 | 2.5 | 9.8 | 16.9 | 3.6 | 1.6 | 11.7 |
| p1n | 16.9 | 3.6 | 2.7 | 10.7 | 16.8 | 3.6 | 1.5 | 11.6 |
| s1p | 18.1 | 3.7 | 2.0 | 12.3 | 20.2 | 2.1 | 0.4 | 17.7 |
| s1n | 18.8 | 4.1 | 2.3 | 12.5 | 19.8 | 2.0 | 0.4 | 17.4 |
| p2p | 18.7 | 4.2 | 2.5 | 11.9 | 18.5 | 5.5 | 0.9 | 12.1 |
| p2n | 19.8 | 4.1 | 2.9 | 12.9 | 18.6 | 5.5 | 0.9 | 12.2 |
| s2p | 13.8 | 4.6 | 0.1 | 9.1 | 15.1 | 4.1 | 0.4 | 10.6 |
| s2n | 15.3 | 4.9 | 0.1 | 10.2 | 15.6 | 4.3 | 0.4 | 10.9 |

All figures are in fF. The spines are 57 to 78 um long before and 67 to 87 um after, and the port runs 35 to 42 um (p1, s1, p2) before and 13 to 31 um after.

The switch nodes and the cascode emitters are device clusters only, so they are given as totals from the same extraction:

| Net | Before (fF) | After (fF) |
| --- | --- | --- |
| p1 switch nodes a / b | 13.3 / 12.3 | 10.4 / 10.6 |
| s1 switch nodes a / b | 17.1 / 16.1 | 11.0 / 11.2 |
| p2 switch nodes a / b | 14.2 / 14.5 | 9.8 / 10.0 |
| s2 switch nodes a / b | 14.4 / 14.4 | 9.4 / 9.6 |
| T1 cross switch nodes p_a / p_b / n_a / n_b | 12.0 / 11.6 / 13.2 / 10.7 | 8.8 / 9.9 / 10.3 / 9.5 |
| T2 cross switch nodes p_a / p_b / n_a / n_b | 10.4 / 9.7 / 13.1 / 9.1 | 7.1 / 8.3 / 8.5 / 7.6 |
| T1 damping switch nodes a / b | 10.1 / 12.4 | 6.1 / 6.1 |
| stage-1 cascode emitters cp / cn | 22.0 / 30.7 | 13.5 / 13.1 |
| stage-2 cascode emitters cp / cn | 35.6 / 43.3 | 26.5 / 27.4 |
| stage-2 emitters ep / en | 13.5 / 13.8 | 25.5 / 25.2 |

What the new floorplan did and did not reach:
- The ports of each winding are 7.2 um (p) and 14.6 um (s) apart, and the primary and secondary ports of a transformer 3.7 um, where the previous core had them about 90 um apart on opposite edges.
- The tank nets range from 1.3 fF below to 2.1 fF above the previous core (p nets 16.8 to 18.6 fF, s nets 15.1 to 20.2 fF), not 3 fF below. The port runs are shorter, but the spines run past every row of the bank, because all the bank switches share the axis, and the device clusters of the s nets grew. Of each T1 net, 7.0 to 10.1 fF goes to ground and 4.0 to 4.1 fF is coupling between the p and s spines and tracks of one half.
- The halves agree within 3.4 % on every tank net (p1 0.9 %, s1 1.6 %, p2 0.4 %, s2 3.3 %) and on both pairs of cascode emitters (3.1 % and 3.2 %).
- The switch nodes are 7.1 to 11.2 fF against the aim of 6 fF or less, and the damping switch nodes 6.1 fF. About 6 fF of each bank switch node is the coupling between the two nodes inside the multi-finger switch (interleaved Metal1 strips and the Metal2 drain bar), which this floorplan does not change.
- The stage-2 emitters went from 13.5 / 13.8 fF to 25.5 / 25.2 fF. Their trunk runs 100 um from the stage-2 input pair down past the stage-1 rows to the stage-2 tails, because the stage-2 input pair has to sit at the T1 bank and the stage-1 rows have to sit at their cascodes.

## Figures of the extracted core

All from the extracted core of this layout with `OMP_NUM_THREADS=1 signoff sim -j 1 signoff/mikrobandamp.toml BENCH --corner CORNER --samples 0`. No coil, bank or split was retuned for the new wiring.

| Row | tt | slow_hot | slow_cold | fast_cold | Previous core, worst corner |
| --- | --- | --- | --- | --- | --- |
| lowest gain, band H / band L (dB) | 15.56 / 12.72 | 10.02 / 9.32 | 13.62 / 11.08 | 18.22 / 14.78 | 12.10 / 8.91 (slow_hot) |
| ripple, band H / band L (dB) | 3.17 / 3.26 | 6.00 / 2.80 | 4.31 / 3.20 | 2.81 / 4.72 | 3.84 (slow_hot) / 3.81 (fast_cold) |
| band-centre gain, band H / band L (dB) | 15.84 / 12.90 | 13.97 / 9.32 | 15.33 / 11.08 | 18.22 / 16.92 | 18.17 / 16.55 (fast_cold) |
| NF, band H / band L (dB) | | 9.90 / 9.61 | | | 9.79 / 9.82 (slow_hot) |
| lowest mu, band H / band L | | | | 1.101 / 1.098 | 1.076 / 1.097 (slow_hot) |
| gain change at -14 dBm, band H / band L (dB) | | | | 0.80 / 0.79 | 0.97 / 0.82 (fast_cold) |
| ring-down ratio | | 0.067 | | | 0.063 (slow_hot) |
| supply power (mW), highest collector-emitter voltage (V) | 36.53, 1.19 | | | | 36.53, 1.19 (tt) |

The extracted tank nets differ from the previous core by 1.3 fF down to 2.1 fF up, and the corners show it at the band edges:
- Band H at slow_hot peaks at 31.5 and 43.5 GHz (16.0 dB) and falls to 10.0 dB at 48 GHz, so gain_h keeps 0.02 dB above its limit there and ripple_h is 6.0 dB.
- Band L at fast_cold falls to 14.8 dB at its lower edge (ripple 4.7 dB), and its band-centre gain rose by 0.37 dB to 16.92 dB. The compression rows, taken there, still improved (0.80 and 0.79 dB).
- Band L at slow_hot gained 0.41 dB (gain_l 9.32 dB) and its NF fell by 0.21 dB.

We did not probe how much of each change comes from which net, and no coil, bank or split was retuned.

`signoff run signoff/mba_core.toml` on this layout passes DRC, LVS, extraction and the planted fault, and gives 9.32 dB for the core-gain row at slow_hot (8.91 dB on the previous core), which stays open.

## Failures met while drawing

The failures below still apply to the present script, and each fix is in it.

### Tank spines side by side

The first floorplan had the p and s spines of each half 0.8 um apart over their whole length of about 90 um. Its extraction gave 21.8 to 26.4 fF on the tank nets, of which 7.3 fF was coupling between p1p and s1p, and the stage-2 emitter and collector trunks ran side by side with 15.5 fF between them. The s spines moved out to 7.3 um from the axis, the p spines to 3.6 um, the p tracks that cross an s spine went from TopMetal1 to a short Metal4 bridge, and the two stage-2 trunks moved 3.7 um apart. The tank nets came down to 14.2 to 20.3 fF.

### Unequal halves from the cross rows

Mirroring a cross unit into the other cross row gave the n half of each tank one more feeder track than the p half, and p1n came out 1.8 fF above p1p. The mirrored copy of a cross unit is now also turned upside down, so both halves of each tank reach the same channels. The stage-1 collector tracks were ordered so that both cascode emitter nodes have the same neighbours (12.98 / 14.30 fF before, 13.51 / 13.09 fF after). In the T1 stack of fixed capacitors the s1n units first sat at the ends, which ran the s1n spine one pitch (3.9 um) further and put s1n 6.2 % above s1p. The s1n units now sit inside and the s1p units at the ends (20.2 / 19.8 fF).

### Tracks without vias to their trunks

LVS first found 109 nets in the layout against 67 in the schematic: a track met its trunk on another metal with no via. Every track now gets a via stack where it meets its trunk.

### Two stacks of one net at a spine

A fixed capacitor's stub and a track of the same net met the spine at nearly one point, and their TopVia1 cuts overlapped into one that failed TV1.a. A cut closer than 0.6 um to one of the same net is left out, because the pads already join.

### p-tank MIMs in a column of their own

The MIMs of the p tanks first had a column outside the s column, 21 um from the axis, so their tracks ran 9 um further to the p spines. The p MIMs share no row with an s MIM, so they now sit in the s column beside their switches, 12 um from the axis. p1p went from 18.0 to 16.9 fF and p2p from 19.5 to 18.5 fF, and a copy with every switched MIM at 1.5 times its area still passed DRC and LVS.

### Stage-2 degeneration on one channel

The stage-2 degeneration resistor joins the two emitters across the axis. Drawn upright, its n end went to the channel below and added a 39 um track beside the tail emitter and bias tracks of the n half: 25.3 fF on ep against 32.0 fF on en. It is now turned on the axis, and each end runs to a short emitter trunk of its own half (25.5 / 25.2 fF).

### Off-grid shapes

Placements derived from PCell boxes fall off the 5 nm grid, and via squares centred on such points come out off size (V1.a to TV1.a). Every coordinate is snapped to 5 nm before drawing, and every rppd length is drawn at the nearest 5 nm.

### nBuLay notch and latch-up at the driver wells

An ntap1 PCell beside a wide PMOS fails NBL.b, so each PMOS well tie is drawn as Activ, Cont and Metal1 inside the well. The widest driver (37 fingers) then failed LU.a with one tie, so each PMOS has a tie at both ends. The bank switches on the axis failed LU.b until each switch row got a ptap1 beside the switch, tied through the substrate only, so no ground wire enters the switch rows. LVS accepts them because the substrate is gnd.

### LVS refused the estimated wire loads

The core schematic once held cparasitic loads on the tank nodes, which LVS treats as ideal elements. They live in the subcircuit mba_core_wires in the file of mba_top, which only the tank capacitance table uses.

### Parallel units merged in the extracted netlist

The input pairs, the cascodes and the dummies are drawn as separate Nx=1 devices, but signoff's extracted netlist lists each group with the same terminals as one device. The op bench therefore compares emitters with the schematic and devices with the netlist it simulates. A merged group also gets one mismatch draw in the extracted mismatch runs (listed in signoff/pending).
