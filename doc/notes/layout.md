# Layout of the drawn core

The core is drawn by the layout script from the kit's PCells and judged by `signoff run signoff/mba_core.toml --only drc,lvs,pex`. The script reads every device and its nets from the core, stage and bank cell files with the package's SPICE reader, so a new value in a cell file needs no edit in the layout. It places the devices from a coordinate table and joins them with a few explicit tracks a net. There is no placer, router or search. The layout picture is generated from the GDS by `make layout-png`.

## Floorplan

The mirror axis is vertical. The p half lies left of it and the n half is its mirror image, drawn from the same table with every p and n name exchanged. Transformer T1 has its bank at the top edge and T2 at the bottom edge. The T2 rows are the T1 rows turned upside down and renamed, so the two banks have the same shape.

- Every bank switch sits on the axis between its two MIMs, one switch a row: s1, the two T1 cross switches, p1 and the T1 damping switch, and the same for T2 without the damping switch. A cross capacitor joins P+ to S-, so the mirrored copy of each cross unit moves to the other cross row, which keeps each cross switch between its own two MIMs.
- The tank nets run on vertical Metal5 spines beside the axis: p1 and p2 at 3.6 um from it, s1 and s2 at 7.3 um. Each spine runs straight on to its port, so both ends of a winding and the primary and secondary ports of a transformer lie side by side at one edge (table below). The devices of each tank sit in the rows that its spine crosses. Where a p track has to pass the s spine, it drops to Metal4 for 1.6 um.
- The fixed capacitors of each transformer are stacked on the axis in ABBA order, turned so that each plate runs straight to its spine. T1 has only its two split cross units there, because the bank has no p1 fixed pair, and T2 has its p pair and its two split cross units. The T2 secondary pair and both damping resistors are stacked the same way below the last T2 row.
- Stage 1 is a common-emitter pair, so its input units sit on p1p and p1n. They take the row at the T1 primary ports that the stage-1 cascodes had, four units a half from 11.1 um off the axis at a 6.7 um pitch. The p1 track is the lowest track of the channel above this row, so the collector stubs cross no other net.
- The two neutralization MIMs sit in the input row directly below the p1 spines, 3.6 um either side of the axis. Each plate runs straight up to its own p1 track, and the bottom plates cross to the other half on the base tracks of the channel below. The stage-1 tails and snubber are one device a side and mirror images, off the tank nets. The stage-1 degeneration is one resistor a unit, placed under its own unit.
- The stage-1 input pair, the stage-2 input pair and the stage-2 cascodes are mirrored rows with a dummy unit at each outer end. The dummies are in the stage cell files with every terminal on gnd. LVS drops them as shorted devices, the extraction keeps them, and the op bench leaves them out of the lowest collector-emitter voltage.
- Between the two banks, from the top: the stage-2 input pair, the stage-1 input row with the neutralization MIMs, the stage-1 degeneration resistors, the stage-1 base resistors, tails and input capacitors, the snubber, the stage-2 tails and degeneration, the decoupling capacitors, the band-select drivers and the stage-2 cascodes.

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

Every switched MIM of the bank can grow to 1.5 times its area. A copy of the cascode layout with the switched and damping MIMs scaled so passed DRC and LVS. We have not repeated that check on the present layout.

## Wiring capacitance

The table gives the wiring capacitance of each tank net, the total of the C lines of the net in the netlist of `signoff extract signoff/mba_core.toml mba_core`, device capacitance excluded. Before is the core drawn by the previous script (placer and lane router), after is this script with the cascode stage 1.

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

### Common-emitter stage 1

The table compares the cascode layout above with the present one, which draws the common-emitter stage 1. The totals come from the same command and count in the same way.

| Net | Cascode (fF) | Common-emitter (fF) |
| --- | --- | --- |
| p1p / p1n | 16.9 / 16.8 | 16.8 / 16.9 |
| s1p / s1n | 20.2 / 19.8 | 19.6 / 19.3 |
| p2p / p2n | 18.5 / 18.6 | 18.5 / 18.6 |
| s2p / s2n | 15.1 / 15.6 | 15.1 / 15.7 |
| stage-2 emitters ep / en | 25.5 / 25.2 | 23.5 / 23.2 |
| stage-2 cascode emitters cp / cn | 26.5 / 27.4 | 25.5 / 26.3 |
| stage-1 bases bp / bn | | 19.4 / 19.5 |
| stage-1 emitters ep / en | | 11.7 / 11.5 |

p1 carries no more wiring than with the cascodes. The input row has four units a half where the cascode row had two, so the p1 track is longer, but the p1 fixed pair is gone and the track now lies next to the row. The T1 stack of fixed capacitors moved up by one pitch (3.9 um), which shortened the s1 spines. The halves agree within 3.4 % on every tank net (p1 0.7 %, s1 1.3 %, p2 0.3 %, s2 3.4 %).

The differential mode is stable only for a total cross capacitance of about 5 to 7 fF a side, counted as the neutralization MIM plus the drawn coupling from a collector to the opposite base, less the drawn coupling from a collector to its own base. The drawn couplings are small and equal between the halves:

| C lines of the extracted netlist | p half (fF) | n half (fF) |
| --- | --- | --- |
| collector to opposite base (p1p to bn, p1n to bp) | 0.293 | 0.297 |
| collector to own base (p1p to bp, p1n to bn) | 0.101 | 0.085 |

With the 6 fF MIM this gives 6.19 fF (p) and 6.21 fF (n).

The stage-2 emitter trunk still runs past the stage-1 rows to the stage-2 tails. Shortening it would take the stage-2 tails next to the stage-2 input pair, which is a larger change to the floorplan, and we left it.

### Split stage-1 degeneration

The extraction merged the four stage-1 input units of a half into one Nx=4 device with one mismatch draw, which put the extracted phase spread in band H at 1.76 deg at tt. Each unit now has its own emitter node (ep_1 to ep_4, en_1 to en_4) and its own rppd of w 2.5 um and l 0.54 um (84 ohm) to the tail. The four resistors of a half are in parallel, so the DC and small-signal circuit is the same as with the single 21 ohm resistor.

- Each resistor sits in the row directly below its unit, at the same x (11.1 um off the axis at a 6.7 um pitch), turned so that its emitter end faces up. The emitter runs straight down on Metal4 to its own short track in the base channel and the resistor stub straight up on Metal2, so every emitter node is a few micrometres of wiring.
- The tail ends of the resistors join on a tail track across both halves in the channel below. A Metal4 trunk 14.8 um either side of the axis takes the tail on to the channel of the tail transistors and snubber.
- The base resistors moved down into the row of the tail transistors, at 38.5 um from the axis, and the base trunks moved out to 33.6 um. The base track of the lower channel then no longer runs beside the tail track, and the trunks no longer pass the emitter tracks.
- The extracted emitter nodes are named after the schematic (xstage1_ep_1 and so on), because each emitter track carries its own label. Without the labels the match cannot tell the four alike nodes apart and names them after the device.

The extracted netlist (`signoff extract signoff/mba_core.toml mba_core`) lists the stage-1 input units as eight separate Nx=1 devices. Its per-net totals, counted as in the tables above:

| Net | Single resistor (fF) | Split (fF) |
| --- | --- | --- |
| p1p / p1n | 17.54 / 17.60 | 17.54 / 17.60 |
| s1p / s1n | 19.87 / 19.54 | 19.87 / 19.54 |
| stage-1 bases bp / bn | 19.41 / 19.47 | 15.22 / 15.91 |
| stage-1 emitters, each unit | 11.66 / 11.49 (one node a side) | 2.12 to 2.23 / 2.18 to 2.24 |
| stage-1 tail | 17.00 | 24.13 |

The tank nets did not move. The halves agree within 4.5 % on the bases and within 3.3 % on each pair of emitter nodes. The bases lost about 4 fF, because the emitter track no longer lies along them and the lower base track is shorter.

Figures of the extracted core, from `OMP_NUM_THREADS=1 signoff sim -j N signoff/mikrobandamp.toml BENCH --corner CORNER` with `--samples 0` except the mismatch rows (40 fixed-seed samples at tt). The single-resistor column is the same command on the previous layout.

| Row | Corner | Single resistor | Split |
| --- | --- | --- | --- |
| phase spread sigma, band H / band L (deg) | tt | 1.763 / 1.246 | 1.334 / 0.952 |
| gain spread sigma, band H / band L (dB, stretch) | tt | 0.211 / 0.192 | 0.241 / 0.210 |
| lowest gain, band H / band L (dB) | slow_hot | 12.45 / 9.19 | 12.34 / 9.35 |
| ripple, band H / band L (dB) | worst corner | 2.67 (slow_cold) / 2.63 (fast_cold) | 2.99 (slow_hot) / 2.53 (fast_cold) |
| NF, band H / band L (dB) | slow_hot | 8.82 / 9.39 | 8.66 / 9.24 |
| gain change at -14 dBm, band H / band L (dB) | fast_cold | 0.939 / 0.930 | 0.998 / 0.971 |
| lowest mu, band H / band L | fast_cold | 1.100 / 1.098 | 1.100 / 1.098 |
| supply power (mW), highest collector-emitter voltage (V) | fast_cold | 37.57, 1.393 | 37.57, 1.394 |

The lighter bases raise the band-centre gain by about 0.2 dB at every corner. With the base trunks still at 18.5 um (bases at 19.4 fF) the band-centre gains were within 0.06 dB of the single resistor, so the rise comes from the base wiring. It lowers NF and raises gain_l, but it also takes compression_h at fast_cold to within 0.002 dB of its limit and ripple_h at slow_hot to within 0.011 dB. No coil, bank or degeneration value was changed with the split.

## Figures of the extracted core

All from the extracted core of this layout with `OMP_NUM_THREADS=1 signoff sim -j 1 signoff/mikrobandamp.toml BENCH --corner CORNER --samples 0`. No coil, bank or split was retuned for the common-emitter stage. The last column is the cascode layout of this script at its worst corner, from the same command.

| Row | tt | slow_hot | slow_cold | fast_cold | Cascode layout, worst corner |
| --- | --- | --- | --- | --- | --- |
| lowest gain, band H / band L (dB) | 15.37 / 12.58 | 10.75 / 9.34 | 14.20 / 11.02 | 17.94 / 14.55 | 10.02 / 9.32 (slow_hot) |
| ripple, band H / band L (dB) | 3.41 / 3.57 | 5.11 / 3.11 | 3.52 / 3.47 | 3.10 / 5.04 | 6.00 (slow_hot) / 4.72 (fast_cold) |
| band-centre gain, band H / band L (dB) | 15.58 / 12.92 | 13.79 / 9.36 | 15.09 / 11.06 | 17.94 / 16.99 | 18.22 / 16.92 (fast_cold) |
| NF, band H / band L (dB) | | 9.02 / 9.27 | | | 9.90 / 9.61 (slow_hot) |
| lowest mu, band H / band L | | 1.067 / 1.103 | | 1.097 / 1.098 | 1.101 / 1.098 (fast_cold) |
| gain change at -14 dBm, band H / band L (dB) | | | | 0.80 / 0.85 | 0.80 / 0.79 (fast_cold) |
| ring-down ratio | | 0.055 | | 0.055 | 0.067 (slow_hot) |
| supply power (mW), highest collector-emitter voltage (V) | 36.54, 1.38 | | | 37.57, 1.48 | 36.53, 1.19 (tt) |

What the common-emitter stage changed:
- NF at slow_hot fell by 0.88 dB in band H and 0.34 dB in band L. nf_h misses its 9 dB limit by 0.02 dB and nf_l by 0.27 dB.
- The highest collector-emitter voltage is 1.48 V at fast_cold, under the 1.5 V limit. Supply power is 36.54 mW at tt, where its limit applies.
- Band H at slow_hot gained 0.73 dB at its lowest point and its ripple fell to 5.11 dB. Band L at fast_cold has the worst ripple (5.04 dB), and every ripple still misses 3 dB.
- The band-centre gain at fast_cold is 17.94 / 16.99 dB, and both compression rows stay under 1 dB there.

`signoff run -j 1 signoff/mba_core.toml` on this layout passes DRC, LVS, extraction and the planted fault, and gives 9.36 dB for the core-gain row at slow_hot, which stays open.

## Failures met while drawing

The failures below still apply to the present script, and each fix is in it.

### Tank spines side by side

The first floorplan had the p and s spines of each half 0.8 um apart over their whole length of about 90 um. Its extraction gave 21.8 to 26.4 fF on the tank nets, of which 7.3 fF was coupling between p1p and s1p, and the stage-2 emitter and collector trunks ran side by side with 15.5 fF between them. The s spines moved out to 7.3 um from the axis, the p spines to 3.6 um, the p tracks that cross an s spine went from TopMetal1 to a short Metal4 bridge, and the two stage-2 trunks moved 3.7 um apart. The tank nets came down to 14.2 to 20.3 fF.

### Unequal halves from the cross rows

Mirroring a cross unit into the other cross row gave the n half of each tank one more feeder track than the p half, and p1n came out 1.8 fF above p1p. The mirrored copy of a cross unit is now also turned upside down, so both halves of each tank reach the same channels. In the T1 stack of fixed capacitors the s1n units first sat at the ends, which ran the s1n spine one pitch (3.9 um) further and put s1n 6.2 % above s1p. The s1n units now sit inside and the s1p units at the ends (20.2 / 19.8 fF).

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

### Stage-1 base trunk beside a base stub

With the input row in place of the cascodes, the stage-1 base trunk at 15.6 um ran 0.05 um from the Metal4 pad of the innermost base stub. DRC failed M4.b, and because a cut next to one of the same net is left out, the trunk was not joined either: LVS found each stage-1 base net in two pieces. The trunk now sits at 18.5 um, between the base stubs of the first two units.

### Neutralization MIM across an s1 feeder

The lowest unit of the T1 stack on the axis reaches down into the input row, and its s1p feeder runs across to the s1 spine there. A neutralization MIM between the axis and the s1 spine put its p1 stub across that feeder, and the short check stopped. The dropped p1 fixed pair left one pitch free at the top of the stack, so the stack moved up by 3.9 um and the MIMs sit directly below the p1 spines.

### Dummy base against the stage-2 emitter trunk

The dummy at the outer end of the input row put its base stub 0.3 um from the stage-2 emitter trunk at 39.2 um. The dummy is turned (M90), so that its collector stub, which runs on Metal2, faces the trunk.

### Unequal stage-1 base nets

Each base track crosses the axis to its neutralization MIM, so it runs along one half and a short piece of the other. With the n base track next to the gnd track, bn came out 1.2 fF above bp (19.3 / 20.5 fF, all of it to gnd). The tap beside the base resistors now reaches gnd in the channel below, so the gnd track of the base channel serves the dummies only (19.4 / 19.5 fF). The emitter track lies between the two base tracks, so each emitter neighbours its own base. With the emitter track below both base tracks the emitters were 12.0 / 13.4 fF, and they are now 11.7 / 11.5 fF.

### T1 fixed cross capacitors grown for a wider split

The retune for T1 at k_m = -0.265 grew the fixed T1 cross capacitors from 3.3 to 3.575 um. Their half units, stacked on the axis at a 3.9 um pitch, then failed TM1.b (1.64 um between TopMetal1 plates), and their Metal5 pin stubs ended 0.2 um from the p1 spines (M5.b, 0.21 um), whatever the pitch. At 3.5 um the stubs clear the spines, and a pitch of 4.2 um (STACK) clears TM1.b, so the fixed T1 cross capacitors are 3.5 um and the switched ones carry the rest of the band-L step. `signoff run signoff/mba_core.toml --only drc,lvs,pex` passes.

### Parallel units merged in the extracted netlist

The stage-2 input pair, the cascodes and the dummies are drawn as separate Nx=1 devices, but signoff's extracted netlist lists each group with the same terminals as one device. The op bench therefore compares emitters with the schematic and devices with the netlist it simulates. A merged group also gets one mismatch draw in the extracted mismatch runs (listed in signoff/pending).
The stage-1 input units no longer merge, because each has its own emitter node (section Split stage-1 degeneration).

### Base wiring of the first split

The first drawing of the split put the four emitter resistors in the row of the base resistors, moved the base resistors down into the row of the tail transistors at 6 um from the axis, and left the base trunks at 18.5 um. The lower base track then ran 12.5 um further, beside the new tail track, and the bases came out at 22.2 fF against 19.4 fF. ripple_h at slow_hot missed at 3.0006 dB, with the lowest band-H gain at 11.86 dB (`signoff sim signoff/mikrobandamp.toml ac --samples 0`). On a copy of that run folder, removing every C line of the tail raised the lowest band-H gain by 0.2 dB, so part of the loss was the base coupling to the tail, which is an AC ground for the differential signal. The base trunk at 18.5 um also ran past the emitter track of the second unit, and ep_2 came out 9.5 % above en_2 until the two base tracks were put side by side.

The base resistors now sit at 38.5 um and the base trunks at 33.6 um, outside the emitter tracks. The lower base track covers only the input capacitor and the base resistor, and the base tracks are again on either side of the emitter tracks.
