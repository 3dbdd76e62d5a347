# Stage 1 without its cascode

Stage 1 is now a common-emitter pair. The collectors of the input HBTs drive the T1 primary directly, two cross-coupled MIMs (collector of one half to the base of the other) neutralize the base-collector capacitance, and the T1 centre tap is fed from vcc through a series rppd so that the input HBTs stay under 1.5 V collector-emitter. The stage-1 degeneration is 21 ohm a side.

The attempts below were made before the common-emitter stage was drawn, so every figure in them is a probe on an edited copy of the extracted netlist of the cascode core. The stage was then drawn and retuned with the rest of the circuit (note Revision for the drawn core), which set the neutralization MIM to 2 um (6.3 fF), the T1 centre-tap resistor to 110 ohm and the band-H stage-2 degeneration to 56 ohm. The figures of the drawn stage are in that note.

## Cause

The committed core missed both noise rows at slow_hot (9.79 dB in band H, 9.82 dB in band L). `make noise-contributions CORNER=slow_hot` splits the output noise by group at the frequency of the highest noise figure (datasheet, section Noise contributions). The stage-1 cascodes were the largest stage-1 share in band H (21.5 % at 48 GHz, 13.0 % at 38 GHz in band L). Their emitter nodes carry 22 and 31 fF of wiring, so at 40 GHz the input HBT no longer holds the cascode's emitter and the cascode's own base resistance and shot noise reach the tank.

## Candidates

We probed the three stage-1 candidates of the plan (Mikrobandamp architecture, section Revision for the drawn core, item 3) at slow_hot with the noise deck.

| Candidate | Probe | NF, band H / band L |
| --- | --- | --- |
| committed | none | 9.79 / 9.82 dB |
| (a) cascode-emitter node smaller | every wiring capacitor of both cascode-emitter nodes halved | 9.24 / 9.52 dB |
| (b) larger input devices, Nx=6 | with 2.7 fF of neutralization, on the common-emitter stage below | 8.97 / 9.04 dB |
| (b) larger input devices, Nx=8 | with 3.6 fF of neutralization, on the common-emitter stage below | 9.55 / 9.24 dB |
| (c) common-emitter, neutralized | attempt A1 below | 8.68 / 9.20 dB |

- (a) is worth about 0.5 dB in band H and 0.3 dB in band L, and it is a layout matter.
- (b) halves the base-resistance share at Nx=8, but the larger collectors and neutralization MIMs load p1 and lower the T1 peaks, so stage 2 shows more. Both (b) probes were under-neutralized (see below), so their figures are indicative only.
- (c) removes the cascode share entirely and was built.

## Attempts

Every attempt removes the four cascode units, connects the input-pair collectors to p1p and p1n, removes the wiring capacitors of the two cascode-emitter nodes, removes the p1 fixed pair of the bank (2 x 2.7 fF between p1p and p1n) and puts the T1 centre tap on vcc through 90 ohm (rppd, 10 um by 3.2 um).

| Attempt | Neutralization | Stage-1 degeneration | Band-H stage-2 degeneration (XRdeg) |
| --- | --- | --- | --- |
| A1 | 2.15 fF (1.145 um MIM) | 24 ohm | 75 ohm |
| A2 | 6.0 fF (1.955 um MIM) | 24 ohm | 75 ohm |
| A3 | 6.0 fF (1.955 um MIM) | 21 ohm (l 0.54 um) | 86 ohm (l 1.065 um) |

Figures of each attempt. The compression, gain and mu rows are at the corner named, and the committed figures come from `signoff sim` of the committed design (extracted).

| Row | Committed | A1 | A2 | A3 |
| --- | --- | --- | --- | --- |
| NF at slow_hot, H / L (dB) | 9.79 / 9.82 | 8.68 / 9.20 | 8.96 / 9.34 | 8.74 / 9.16 |
| gain change at -14 dBm, fast_cold, H / L (dB) | 0.965 / 0.820 | 0.926 / 0.772 | 0.941 / 0.790 | 0.992 / 0.851 |
| mu, slow_hot, H / L | 1.076 / 1.097 | -1.892 / 1.096 | 1.076 / 1.096 | 1.076 / 1.096 |
| mu, fast_cold, H / L | 1.102 / 1.098 | -2.426 / -2.321 | 1.102 / 1.098 | 1.102 / 1.098 |
| band-centre gain, fast_cold, H / L (dB) | 18.17 / 16.55 | 18.09 / 16.48 | 18.15 / 16.49 | 18.18 / 16.59 |
| lowest gain, slow_hot, H / L (dB) | 12.10 / 8.91 | 12.16 / 9.22 | 12.14 / 9.17 | 12.45 / 9.27 |
| ripple, slow_hot, H / L (dB) | 3.84 / 2.89 | 3.53 / 2.62 | 3.64 / 2.73 | 3.52 / 2.77 |
| ripple, fast_cold, H / L (dB) | 3.63 / 3.81 | 3.01 / 3.76 | 3.38 / 3.72 | 3.43 / 3.79 |
| ring-down ratio, slow_hot / fast_cold | 0.063 / 0.040 | | | 0.049 / 0.037 |
| mu, tt and slow_cold, H / L | 1.09 / 1.10 and 1.08 / 1.10 | | | 1.090 / 1.099 and 1.077 / 1.096 |

Shares of the output noise power at slow_hot, at the highest noise figure of each band (in %, band H at 48 GHz, band L at 38 GHz for the committed core and at 34.25 to 34.5 GHz for the attempts). The stage-1 tail, bias and floating metal stay under 0.02 % everywhere.

| Group | Committed | A1 | A2 | A3 |
| --- | --- | --- | --- | --- |
| source | 12.8 / 12.6 | 16.2 / 14.5 | 15.3 / 14.0 | 16.0 / 14.6 |
| input feed | 0.3 / 0.3 | 0.4 / 0.4 | 0.4 / 0.4 | 0.4 / 0.4 |
| stage-1 input HBTs | 24.4 / 22.1 | 33.1 / 25.7 | 34.6 / 26.6 | 35.9 / 27.5 |
| of which base resistance | 8.4 / 8.1 | 11.6 / 9.8 | 12.3 / 10.2 | 12.8 / 10.6 |
| of which parasitic base resistance | 4.2 / 4.1 | 5.7 / 4.7 | 6.0 / 4.9 | 6.3 / 5.1 |
| of which shot | 8.6 / 6.9 | 11.7 / 7.8 | 12.0 / 8.0 | 12.2 / 8.1 |
| of which other | 3.2 / 3.0 | 4.2 / 3.3 | 4.4 / 3.5 | 4.6 / 3.6 |
| stage-1 degeneration | 7.5 / 7.5 | 10.5 / 9.1 | 11.2 / 9.5 | 10.2 / 8.6 |
| stage-1 cascodes | 21.5 / 13.0 | 0 / 0 | 0 / 0 | 0 / 0 |
| T1 and its bank | 10.3 / 10.8 | 9.9 / 8.0 | 11.0 / 8.0 | 10.3 / 7.4 |
| stage 2 | 17.9 / 26.7 | 23.1 / 34.4 | 21.3 / 33.8 | 21.1 / 33.7 |
| T2 and its bank | 4.3 / 6.5 | 5.5 / 7.6 | 5.1 / 7.3 | 5.0 / 7.5 |
| mixer load | 0.9 / 0.5 | 1.2 / 0.4 | 1.1 / 0.4 | 1.1 / 0.4 |

### A1

A1 reached 8.68 / 9.20 dB, but its differential mode was unstable: mu fell to -1.9 in band H at slow_hot (23 to 28 GHz) and to -2.4 in both bands at fast_cold, with the differential |S11| above 1. The 2.15 fF MIM matched only the intrinsic base-collector capacitance of Nx=4 (1.2 to 1.6 fF at the operating point). The VBIC model of npn13G2 places the extrinsic base-collector capacitance at its parasitic transistor (cbep, about 4 fF), and the neutralization must cover both.

Probes of the sparams deck at fast_cold with the A1 stage and ideal cross capacitors found the stable range:

| Cross capacitor | Band H | Band L |
| --- | --- | --- |
| none | unstable, 19 to 48 GHz | unstable, 19 to 27 GHz |
| 4.5 fF | unstable near 29 GHz | stable |
| 5, 6 and 7 fF | stable | stable |
| 8 fF | unstable, 50 to 64 GHz | unstable, 45 to 52 GHz |
| a dummy Nx=4 HBT a side, emitter tied to base | stable | stable |

We took a 6 fF MIM, the middle of the range. A dummy HBT would track the junction over bias and process, and it is the alternative if the drawn base-collector coupling moves the range.

### A2

With 6 fF every mode is stable at both corners, and mu is that of the committed core (set by the common mode at 1 GHz and the differential mode at 100 GHz). The larger MIMs load p1 by roughly 4 fF a side more than in A1 (estimate), so the T1 peaks moved down a little and NF rose by 0.2 to 0.3 dB against A1. The band-centre gain at fast_cold did not rise (18.15 against 18.17 dB in band H), so no gain had to be taken back.

### A3

The common-emitter stage compresses less than the cascode stage did (A2 0.941 dB against 0.965 dB in band H at fast_cold), so A3 spends that room on the stage-1 degeneration. At 21 ohm it added 0.55 dB of band-centre gain in band H at fast_cold (18.70 against 18.15 dB in A2). XRdeg from 75 to 86 ohm takes it back to 18.18 dB, against 18.17 dB for the committed design. The same change took 0.47 dB from band L, where XRdeg stays in parallel with the band-L branch. The NF cost of that degeneration at slow_hot is 0.06 dB in band H and 0.15 dB in band L (8.68 / 9.01 dB before it, 8.74 / 9.16 dB after). Compression in band H comes to 0.992 dB, which leaves 0.008 dB.

A3 is in the cells. A2 is the fallback with more compression room (0.941 dB) at 0.2 dB more NF.

## Neutralization on the drawn core

The drawn core adds 0.29 fF from each collector to the opposite base and 0.1 fF to its own base (layout note). We swept the MIM on copies of the sparams run folders of the drawn core at fast_cold and slow_hot, with the retuned coils (probe):

| MIM side | Capacitance | fast_cold, mu H / L | slow_hot, mu H / L |
| --- | --- | --- | --- |
| 1.7 um | about 4.5 fF | -1.76 / 1.10 | 1.07 / 1.10 |
| 1.85 um | about 5.4 fF | 1.10 / 1.10 | 1.07 / 1.10 |
| 2.0 um | about 6.3 fF | 1.10 / 1.10 | 1.07 / 1.10 |
| 2.15 um | about 7.3 fF | 1.10 / 1.10 | 1.07 / 1.10 |
| 2.3 um | about 8.3 fF | -1.92 / -2.04 | 1.07 / 1.10 |
| 2.45 um | about 9.4 fF | -2.00 / -2.24 | -1.91 / 1.10 |

fast_cold bounds the window from both sides, and 2.0 um sits in its middle, about 1 fF from either edge. The lowest differential input resistance from 15 to 60 GHz at 2.0 um is 9 ohm at fast_cold and 12 ohm at slow_hot, at the top of that span. The stability note has the record on the final core.

## Collector-emitter voltage

Collector-emitter voltage of the input HBTs in A3, from the operating point of the probe deck. The slow_cold deck is the slow_hot one at -40 C, and the tt deck takes the typical corner lines of the kit at 2.5 V and 27 C.

| Corner | V |
| --- | --- |
| tt | 1.377 |
| slow_hot | 1.312 |
| slow_cold | 1.290 |
| fast_cold | 1.476 |

The op bench itself was not run on the new stage, because its emitter count needs the redrawn core.

## Hazards

- The probes removed the wiring of the cascode-emitter nodes (about 26 fF a side) and put nothing in its place. A probe that moved half of it onto p1 lost band H at slow_hot: NF 9.68 dB, lowest gain 9.48 dB and ripple 6.45 dB. The input pair must therefore sit at the T1 primary ports, where the cascodes sat, so that p1 gains no wiring.
- The neutralization range (5 to 7 fF) is narrow against the drawn base-collector coupling. mu must be run in both bands at every corner on the extracted layout.
- The aim of 8.7 dB is met in neither band, and band L stays above the 9 dB limit (9.16 dB). In band L the worst point is now 34.25 GHz, in the T1 valley, where stage 2 still makes a third of the noise. The band-L gain levers (bank step, band-L stage-2 degeneration) act there.

## Netlist edits

| File | Committed | Now |
| --- | --- | --- |
| mba_stage1 | cascode units XQcp_1, XQcp_2, XQcn_1, XQcn_2 on colp and coln | removed |
| mba_stage1 | input units XQinp_1 to XQinp_4 on cp, XQinn_1 to XQinn_4 on cn | on colp and coln |
| mba_stage1 | none | XCneutp colp bn, XCneutn coln bp, cap_cmim 1.955 um square |
| mba_stage1 | XRep, XRen l=0.655u (24 ohm) | l=0.54u (21 ohm) |
| mba_stage1 | XCcas | kept, it decouples the shared vcasc rail |
| mba_stage2 | XRdeg l=0.89u (75 ohm) | l=1.065u (86 ohm) |
| mba_bank | Xcap_p1_fixed_1, Xcap_p1_fixed_2 (1.3 um) | removed |
| mba_top | XT1 centre tap on vcc | on ctp1 |
| mba_top | none | XRctp1 vcc ctp1 rppd w=10u l=3.2u (90 ohm) |

The planted fault t1_secondary_reversed was regenerated against the new XT1 line.

## How the figures were made

Each probe copied a run folder of `signoff sim signoff/mikrobandamp.toml BENCH --corner C --samples 0` on the committed design (noise at slow_hot, ac, sparams and compression at slow_hot and fast_cold, ringdown at slow_hot), made the edits above in the copied extracted core (cells.spice) and in mba_top (run.sp), and ran ngspice in batch there, one thread a run. The other corner came from the corner lines of a deck of that corner. The figures were read by the package's own post-processing (`python3 -m mikrobandamp.stability`, `python3 -m mikrobandamp.compression`) and the noise tables by `python3 -m mikrobandamp.contributions RUN_FOLDER WORK_FOLDER`, which gives the same highest noise figure as the noise bench. The work took 65 probe runs of ngspice, neutralization and operating-point probes included, and 11 runs of `signoff sim` on the committed design for the run folders and the reference figures.

Not run on the new stage: the ac, noise and compression benches at tt and slow_cold, the op, function, bias_loop and model benches, the mismatch run, and the common-mode runs with coupled coil halves.
