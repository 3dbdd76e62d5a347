Design review
=============

The plan was read before any design work by reviewers who had only the
specification, the plan and the locked limits. They worked cases by hand and
reported only faults they could show. A second reading of the plan added two
cases on the benches. Each fault below holds for the plan as written, and each
has a test or a run that covers it.

Plan findings
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A whole Cc per side from k_c = Cc/(Cc + C2) leaves the lower peak about
       2.8 dB below the upper one (200 pH, 60 fF, k_m = -0.24).
     - serious
     - Each differential cross capacitor is Cc/2.
     - ``tests/test_tank.py`` (Cc/2 equal within 0.2 dB, Cc unequal) and the
       test of the tank built from the bank and coil values; ac ripple rows.
   * - 2
     - With coil loss alone the equalized tank droops about 6 dB per stage
       between its peaks, so two stages leave about 5 dB of ripple in band H.
     - serious
     - Damping rppd across the T2 windings, the switch loss on T1, k_m moved
       from -0.24 to -0.2 (k_c = 1/3) and T1 and T2 staggered in frequency.
     - ac rows ripple_h and ripple_l at every corner.
   * - 3
     - Coil impedance and Q fall by 0.8 in band L, so band L lands 3 to 4 dB
       below band H and near 9 dB at slow_hot.
     - serious
     - Gain sized for band L at slow_hot. Band H is brought down by a damping
       resistor across the T1 secondary that the bank switches in for band H
       only. The fixed damping is sized for band L, where the same resistor
       damps less.
     - ac rows gain_h and gain_l at every corner.
   * - 4
     - Compression was budgeted for stage 2 alone at the lowest gain. At the
       highest gain both stages compress and the total reaches 2.2 dB.
     - serious
     - Both stages budgeted at fast_cold in band H. Stage 2 carries 35 ohm of
       degeneration, and band-H levelling sits on the T1 secondary, where it
       also cuts the stage-2 drive.
     - compression rows at every corner.
   * - 5
     - A matched 100 ohm input quadruples the input-referred amplifier noise
       and puts NF past 9 dB at slow_hot.
     - serious
     - Gain referred to half the source EMF. The input is terminated only by
       its bias feed, 1 kohm a side.
     - noise rows nf_h and nf_l at every corner.
   * - 6
     - A bank Q of 30 at 38 GHz needs switches whose off-state capacitance
       fills most of a band-H node.
     - serious
     - Bank Q of 12 to 15. The off-state residual and the even-mode loading of
       the cross-capacitor switch nodes count as tank capacitance.
     - The per-node capacitance table in the datasheet and the band-L rows.
   * - 7
     - A mirror device or beta helper with its collector near vcc sees 1.7 to
       2.2 V, and the cascode's worst case is slow_cold, not fast_cold.
     - moderate
     - The reference is cascoded, the helper collector sits one Vbe below vcc,
       the cascode rail is an rppd divider and every level generator is a
       diode stack.
     - op row vce_max at every corner, from every npn13G2 that the op bench
       finds in the simulated netlist.
   * - 8
     - In common mode a stage-2 base sees a negative resistance near 60 GHz,
       fed through the T1 centre tap where port S-parameters cannot see it.
     - moderate
     - Both secondary centre taps are fed through series rppd.
     - ringdown row at every corner.
   * - 9
     - An extracted core is flat, so a model bench that runs mba_stage1 or
       mba_bank on their own would fail or fit schematic blocks.
     - moderate
     - The model fits its parameters from runs of the whole core.
     - The model rows, not built yet and listed as pending.
   * - 10
     - An S-parameter port held at 0 V draws about 28 mA from an output that
       sits near 1.45 V.
     - moderate
     - The sparams bench finds the output's own DC level from two operating
       points and moves the output ports to it.
     - The sparams bench prints the output level with and without ports, and
       the mu rows.

Bench cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A supply and common-mode kick leaves a symmetric circuit's differential
       mode at numerical noise, so a hidden differential oscillation between
       the stages would pass the ring-down row.
     - serious
     - Each mode is judged on its own kick: a supply pulse and a common-mode
       kick for the common mode, a differential pulse at the input and a
       differential current at the output for the differential mode. A kick
       that moves its mode by less than 1e7 V/s gives no figure, and the row
       then fails. The T1 secondary has no port, so its differential mode is
       reached through stage 1 by the 10 ps input pulse.
     - ringdown row, worst of the eight ratios.
   * - B2
     - Dividing total output noise by the source's own noise at the corner
       temperature reads 0.8 dB low at 85 C, so a true 9.5 dB passes as 8.7 dB.
     - serious
     - F = 1 + (output noise less the source's) / (gain squared times
       4k x 290 K x 100 ohm) at every corner.
     - ``tests/test_noise.py`` case at 85 C, and the noise rows.

Revision after the first cut
----------------------------

The levers of the revision were reviewed before the circuit changed. The
cases below are that review's findings, each with the run that now covers it.
Figures are from the schematic of attempt 3 in the note Revision for the
corners, from ``signoff sim signoff/mikrobandamp.toml BENCH --corner C
--samples 0``, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Moving bias current to stage 2 leaves only 0.24 mA under 37 mW at tt
       and doubles the sag of the T1 centre-tap generator under the stage-2
       base current at slow_hot.
     - serious
     - No current was moved. Stage 2 gets its linear range in band H from
       switched degeneration.
     - op at every corner: 36.53 mW at tt, lowest collector-emitter voltage
       0.41 V and T1 centre tap 1.48 V at slow_hot (``vce_min_v``,
       ``cts1_v``).
   * - R2
     - A tail current that falls at -40 C raises compression_l at
       fast_cold.
     - serious
     - The tail is held flat from -40 to 85 C by an rsil part of the
       reference degeneration. The band-L degeneration was then set so that
       compression_l holds at fast_cold.
     - op at tt process over temperature (note Tail current over
       temperature): power -0.3 % at -40 C and +0.05 % at 85 C.
       compression_l at fast_cold: 0.98 dB.
   * - R3
     - Levelling band H by 2.6 dB on the T1 secondary takes NF at slow_hot
       past 9 dB.
     - serious
     - Band H is levelled in stage 2 by a switched differential emitter
       degeneration with no DC current. A lighter band-H damping branch
       stays on the T1 secondary (see A1 below).
     - nf_h 8.71 dB and compression_h 0.79 dB (fast_cold), gain_h at least
       13.39 dB. sparams in both bands, lowest mu 1.098; ringdown in both
       bands, worst 0.059.
   * - R4
     - T1 at k_m = -0.24 alone uses the ripple budget and costs band-L NF.
     - moderate
     - T1 was not widened to -0.24. A search over the corners moved it to
       -0.22 and brought T2 back to -0.206 (see A2 below).
     - ripple rows, worst 2.88 dB (fast_cold, band H); nf_l 8.89 dB.
   * - R5
     - The T1 secondary has no fixed capacitor, so extracted wiring above
       about 8 fF forces smaller T1 coils.
     - moderate
     - Two 4.6 fF cap_cmim to ground on the T1 secondary, with T1 retuned
       for them.
     - ac and noise on the extracted core. The drawn T1 secondary carries
       about 18 fF of wiring, more than the trim holds, so the trim went to
       the kit's smallest MIM and T1 was retuned (note Retune on the
       extracted core).

Review of the revised architecture
----------------------------------

Four changes go beyond the fixed levers of the revision:

- A1: a band-H damping branch stays on the T1 secondary (507 ohm rppd a side,
  40 fF blocking capacitors, a 3 um switch on in band H). Without it band H
  rippled by 5.6 dB at tt, because the stage-2 input no longer damps T1 in
  band H.
- A2: T1 at k_m = -0.22 and T2 at -0.206, T2 damped harder and T1 lighter,
  in place of T2 widened toward -0.24.
- A3: a 15 ohm rppd between vcc and the T2 primary centre tap, which carries
  only common-mode current and damps the T2 primary common mode after a
  supply step.
- A4: a series 20 ohm rppd and 0.4 pF cap_cmim a half, two halves in
  parallel, from the stage-1 tail to ground. The tail carries only common
  mode, so the snubber damps the common-mode negative resistance that the
  drawn tail wiring and the 2 kohm input feed give at the input, and leaves
  the differential gain and noise alone.

The revised plan with A1 and A2 was then read by a reviewer who had only the
specification and that plan, and who worked the cases by hand and with short
Python calculations, without circuit simulation. A3 came after that review,
from the ringdown bench, and A4 after the core was drawn, from the sparams
bench on the extracted core. Neither was read by that reviewer. The findings
and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The plan's own table gave band-H ripple of 3.02 dB at slow_cold.
     - serious
     - The search was continued on the ripple and the switch-node bias
       resistors of the degeneration branch were lowered (V7).
     - ripple_h at every corner: 2.79 dB at slow_cold, worst 2.88 dB at
       fast_cold (schematic, attempt 3).
   * - V2
     - NF referred to the source at 358 K reads 9.66 dB at slow_hot where
       the plan gives 8.85 dB.
     - serious
     - None needed. The noise figure is referred to a 290 K source at
       every corner (bench case B2 above).
     - ``tests/test_noise.py``, case at 85 C, and the noise rows.
   * - V3
     - Margins before drawing are near zero (band-L gain 0.17 dB, NF
       0.15 dB, compression 0.01 dB), and every 5 fF of wiring moves a tank
       by about 4 %.
     - serious
     - The core was drawn with short tank nets and the bank was retuned on
       the extracted core. The compression bench already compares two
       transients of the same length, 40 dB apart.
     - Every row on the extracted core, see the note Retune on the
       extracted core.
   * - V4
     - The 4.6 fF trim capacitors cannot act as room if they are drawn.
     - moderate
     - They are drawn, and after extraction they were cut to the kit's
       smallest MIM (2.1 fF) to give back their room. They load each side
       with 4.6 fF to ground, so the primary pair was raised by 4.6 fF a
       side, not by half of that as the finding assumed.
     - LVS of the core; ac on the extracted core.
   * - V5
     - The split stage-2 tail leaves the emitters without a resistive
       common-mode path, so the stage-2 bases see a negative resistance in
       common mode, where port mu of the differential mode cannot see it.
     - moderate
     - The mu rows take the worst of the differential and the common mode,
       and the ringdown bench kicks the common mode at the input and at the
       output. Both hold. The switch-node bias resistors (V7) also give
       each emitter about 1 kohm to AC ground in band H.
     - sparams and ringdown. On the schematic the lowest mu was 1.098 and the
       common-mode kick ratio at most 0.032. On the first extracted core the
       common-mode reflection at the input exceeded 1 above about 35 GHz
       (mu -1.33 to -1.42). The tail snubber (A4) brought the lowest mu to
       1.076 (slow_hot, band H) with the ringdown ratio at most 0.054,
       extracted (note Retune on the extracted core, attempt 3 of the
       common mode). The sweep was not taken beyond 100 GHz.
   * - V6
     - The mismatch runs are at tt only, while the phase spread might bind
       at another corner.
     - moderate
     - None. The locked phase rows run their 40 samples at tt. Other
       corners were not run.
     - phase_spread_h and phase_spread_l.
   * - V7
     - The band-L degeneration switch nodes settle through 3 kohm and
       430 fF (1.3 ns), longer than the function bench leaves after the band
       change.
     - minor
     - Their bias resistors are now 1 kohm (0.4 ns).
     - function at every corner: band-L transient gain equals the ac
       band-centre gain within 0.1 dB.
   * - V8
     - No corner sets vddl, and the 3 um damping switch changes its
       resistance with it.
     - minor
     - None needed. The locked corners run vddl at 1.08 V (slow) and
       1.32 V (fast_cold).
     - ripple rows at the slow corners.

Revision for the drawn core
---------------------------

The drawn core lost gain_l, both ripple rows and both noise rows to its wiring.
A review of the extracted core named five faults in the plan for this revision
(D1 to D5), and the circuit was changed at their causes. Figures are from the
extracted core, from ``signoff run signoff/mikrobandamp.toml`` (rows at every
corner) unless a row names another command.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Moving 0.5 mA a side from stage 2 to stage 1 raises compression_h at
       fast_cold to about 1.33 dB.
     - serious
     - No current was moved. Stage-1 noise was taken at the cascode: stage 1
       is a common-emitter pair with cross-coupled neutralization MIMs (note
       Stage 1 without its cascode).
     - compression_h and compression_l at fast_cold 0.89 and 0.88 dB; power
       at tt 36.54 mW; nf_h at slow_hot 8.70 dB.
   * - D2
     - A 1/0.8^2 band step built in the bank needs switched MIMs of about
       1.6 times today's area, and the band-L Q of the sg13_lv switches then
       costs gain_l.
     - serious
     - The step was built and measured (band-L Q near 6.7 at slow_hot, 22 to
       29 fF of band-H capacitance a tank from the switched branch), and it
       took gain_l to 2.63 dB, so it was not kept. The bank keeps a tank step
       of 1.26 to 1.32 at slow_hot, and the ripple rows were met by a wider
       T1 split and a more damped T2 (note Band step on the extracted core,
       note Revision for the drawn core).
     - ``make tank-extracted`` for the step tank by tank; ripple_h and
       ripple_l at most 2.83 and 2.60 dB.
   * - D3
     - Common-centroid in both axes on tank-net devices lengthens the tank
       clusters and runs p and n tank nets side by side.
     - moderate
     - The input pairs and the stage-2 cascodes are mirrored rows with dummy
       units at their ends. The halves' tank nets agree within 3.4 %.
     - Per-net table of the layout note; phase_spread_h and phase_spread_l
       over 40 samples at tt, 1.32 and 0.96 deg.
   * - D4
     - A band change puts about 165 fC on the T2 centre-tap generator, and
       the output common mode takes 7.5 ns to come within 10 mV.
     - serious
     - The switch nodes of every switched MIM on a secondary are held at
       0 V in both bands (note Band change).
     - ``make band-change`` at slow_hot and fast_cold, both ways: at most
       0.56 ns, against 7.56 ns before (note Band change).
   * - D5
     - Every lever that raises the band-centre gain at fast_cold eats the
       compression margin.
     - serious
     - The band-H stage-2 degeneration was set last, against compression_h
       at fast_cold, with its NF cost at slow_hot run with it.
     - compression_h at fast_cold 0.89 dB with nf_h at slow_hot 8.70 dB.
   * - D6
     - Three document statements did not hold, and the output
       load, vcc decoupling and iref source went unnamed.
     - minor
     - Narrowed and named.
     - ``make tank-extracted``; op over temperature. The last three
       consequences have no project run.

Review of the common-emitter stage
----------------------------------

The common-emitter first stage changes the architecture, so the revised plan
was read by a reviewer who had only the specification, the locked limits and
that plan with its netlists. The reviewer worked cases by hand, in Python and
in ngspice decks of its own on a schematic core. The findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - By the plan's own probes gain_l (8.94 dB), nf_l (9.31 dB) and the
       function row miss at slow_hot.
     - serious
     - None found within this revision. They stand in signoff/pending with
       what would close them (note Revision for the drawn core).
     - gain_l, nf_l and function at slow_hot.
   * - F2
     - The plan leaves the ripple rows missed (3.5 to 5.3 dB on the
       reviewer's schematic).
     - serious
     - T1's split widened to -0.265 with its cross capacitors, T2 at -0.2,
       T2's primary damped harder, coils retuned on the extraction.
     - ripple_h and ripple_l at every corner.
   * - F3
     - The neutralization window is about 1 fF wide at fast_cold, drawn
       collector-to-base coupling can use it up, and a coarse mu sweep can
       miss the narrow unstable band near 30 GHz.
     - serious
     - The drawn couplings are 0.29 fF to the opposite base and 0.1 fF to
       the own base. The MIM was swept on the extracted core at fast_cold
       and set to the middle of the stable range (2 um). The sparams sweep
       steps 0.25 GHz, and the stability record prints the lowest
       differential input resistance from 15 to 60 GHz.
     - mu at every corner; ``make stability-records`` (note Stability).
   * - F4
     - compression_l at fast_cold has no margin on the reviewer's deck
       (0.998 dB).
     - moderate
     - The band-H stage-2 degeneration and the coils were set with the
       compression bench in the loop.
     - compression_l at fast_cold 0.88 dB.
   * - F5
     - The stage-1 collector-emitter voltage is 1.48 V at fast_cold, 1.6 V
       at the peaks of a -14 dBm signal and up to 1.94 V during a 10 ns
       supply ramp.
     - moderate
     - The T1 centre-tap resistor went from 90 to 110 ohm, which puts the
       operating point at 1.39 V at fast_cold. The -14 dBm peaks and the
       supply ramp were not run again.
     - vce_max at every corner, 1.39 V at worst.
   * - F6
     - The gain-spread stretch row misses, and the phase spread was not
       shown after the stage-1 change.
     - minor
     - None for the stretch row. The phase spread is run over 40 samples,
       and the stage-1 units got one degeneration resistor each so that the
       extraction keeps their mismatch draws apart.
     - phase_spread_h and phase_spread_l, 1.32 and 0.96 deg; gain spread
       as a stretch row (0.234 dB).

The reviewer found sound: the phase spread on its schematic (1.33 deg at
slow_hot), the differential and common-mode stability at 6 fF, the 0 V
switch-node hold at -14 dBm (no junction or channel turns on), the band change
with the hold (common mode back within 10 mV after 0.38 ns on its schematic) and
power.
