# Mikrobandamp

Mikrobandamp is a two-band IF amplifier IP on IHP SG13G2 for one element of a dual-band heterodyne phased-array receiver. It takes the first mixer's IF output from a 100 ohm differential source and drives the transconductor of the second mixer with at least 10 dB of flat differential gain. A pin selects band H (32 to 48 GHz) or band L (26 to 38 GHz).

Two npn13G2 stages with emitter degeneration, a neutralized common-emitter pair and a cascode pair, are each loaded by a gain-equalized transformer, as in Bhagavatula et al., "An Ultra-Wideband IF Millimeter-Wave Receiver With a 20 GHz Channel Bandwidth Using Gain-Equalized Transformers" (IEEE Journal of Solid-State Circuits, 2016), Section III. The primary and secondary tanks couple magnetically with negative k_m (T1 -0.265, T2 -0.2) and electrically through cross capacitors of Cc/2 from P+ to S- and from P- to S+. The cross capacitors start from k_c = -2k_m/(1 - k_m), which makes the two resonant peaks equal, and were set on the extracted core by the ac bench. The drawn wiring couples each primary to the secondary on its own side, which works against the cross capacitors, and k_c = Cc/(Cc + C2), with C2 the secondary capacitance per side, comes to 0.77 to 0.92 of the relation at slow_hot (note Band step on the extracted core). A bank of sg13_lv switches and cap_cmim units raises every tank capacitance and both cross capacitors for band L. The Mikrobandamp specification asks it to retune all six by one ratio, and it does not. On the extracted core at slow_hot the tanks rise by 1.26 to 1.32, which puts their resonances at 0.87 to 0.89 of band H, and the cross capacitors by 1.55 to 1.58. The full step of 1/0.8^2 remains the aim. It was built and lost band-L gain (note Band step on the extracted core).

The specification's block list names a cascode first stage. Stage 1 is a common-emitter pair instead, because on the drawn core the cascode's emitter node made 13 to 21.5 % of the output noise at slow_hot. Two cross-coupled 6.3 fF MIMs neutralize its base-collector capacitance, and its T1 centre tap is fed through 110 ohm to hold its collector-emitter voltage down.

Band H has more coil impedance than band L, so stage 2 levels it: each stage-2 emitter has its own tail, a differential rppd between the emitters sets the band-H degeneration, and a switched branch in parallel closes in band L only. A switched damping branch on the T1 secondary flattens T1 in band H, where the bank switches are off, and a series rppd and cap_cmim from the stage-1 tail to ground damps the common mode at the input. Every switch node on a secondary sits at 0 V in both bands, so a band change puts no charge on the centre-tap generators. The core (both stages, the bank and the cross capacitors) is drawn by a klayout.db script from a coordinate table, and every bench simulates its extracted netlist.

```
 100 ohm    +--------+   T1 (k_m<0)   +--------+   T2 (k_m<0)    second
 diff  ---->| stage1 |===[ Cc/2 ]====>| stage2 |===[ Cc/2 ]====> mixer
 source     +--------+   tanks p1,s1  +--------+   tanks p2,s2   (bench)
                ^         mba_bank        ^ switched degeneration
                |                         |
              +------------ mba_bias ------------+   iref from the bench
              bsel ----> mba_bank (switches, tank and cross capacitors, damping)
```

## Results over the corners

Every figure below comes from `signoff run signoff/mikrobandamp.toml` with the drawn core extracted (the bias block stays schematic, so signoff labels the rows "on the schematic"). Each row gives its worst corner of tt, slow_hot, slow_cold and fast_cold. The mismatch rows are the sigma of 40 fixed-seed samples at tt. Missed rows stand in `signoff/pending` with their reasons.

| Figure | Band H | Band L | Limit | Bench | Status |
| --- | --- | --- | --- | --- | --- |
| lowest gain in band, over EMF/2 | 12.24 dB (slow_hot) | 8.94 dB (slow_hot) | at least 10 dB | ac | band L missed |
| ripple in band, peak to peak | 2.83 dB (slow_hot) | 2.60 dB (fast_cold) | at most 3 dB | ac | met |
| phase spread at band centre, sigma | 1.32 deg | 0.96 deg | at most 1.6666 deg | ac | met |
| gain change at -14 dBm available, band centre | 0.89 dB (fast_cold) | 0.88 dB (fast_cold) | at most 1 dB | compression | met |
| highest noise figure in band | 8.70 dB (slow_hot) | 9.37 dB (slow_hot) | at most 9 dB | noise | band L missed |
| lowest mu, 1 to 100 GHz, both modes | 1.071 (slow_hot) | 1.098 (fast_cold) | above 1 | sparams | met |
| transient gain, 40 GHz then 32 GHz after bsel switches | 8.97 dB (lower of the two, slow_hot) | | at least 10 dB | function | missed |
| model against transistors, band-centre gain | 0.033 dB (fast_cold) | 0.076 dB (slow_hot) | at most 1 dB | model | met |

| Figure | Value | Limit | Bench | Status |
| --- | --- | --- | --- | --- |
| supply power at tt, reference current included | 36.54 mW | at most 37 mW | op | met |
| highest HBT collector-emitter voltage | 1.39 V (fast_cold) | at most 1.5 V | op | met |
| ring-down ratio, worst kick and mode | 0.030 (slow_hot) | at most 0.1 | ringdown | met |
| bias-loop step overshoot, iref from 100 uA with 1 Mohm and 0.2 pF | 2.9 % (fast_cold) | at most 10 % | bias_loop | met |

The three misses lie at the band-L centre in T1's valley at slow_hot, where the bank's band-L loss and stage 2's noise share leave about 1.1 dB of gain and 0.4 dB of noise figure to find (note Revision for the drawn core, which also has the attempts of that revision). Before it the drawn core missed both ripple rows and both noise rows: the note Retune on the extracted core has the four attempts on the first drawn core and the common-mode stability that a tail snubber closed, and the note Band step on the extracted core shows that the full 1/0.8^2 step costs about 6 dB of band-L gain at slow_hot with the present switches. The Python model is fitted to the extracted core at each corner. The datasheet has every corner, the band change, the noise contributions and the curves, and the note Stability has mu', the sweep to 200 GHz and the common-mode rows with coupled coil halves.

## Ports of mba_top

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | in | IF input, AC-coupled inside the IP, lightly terminated (2 kohm a side) |
| outp, outn | out | to the second mixer's transconductor bases, DC level set by the IP. Every figure holds with the second mixer of benches/lib/mixer_load.sp as the load, one transconductor pair of npn13G2 (Nx=2, 1.7 mA a side, 33 ohm degeneration) with its quad and the LO static. A larger load lowers the band-H gain and raises the ripple, and two such pairs fail the ripple rows. |
| bsel | in | band select, 1.2 V CMOS, low selects band H, high selects band L |
| iref | in | 100 uA reference current. Every bench feeds it from a 100 uA source from vcc with 1 Mohm in parallel and 0.2 pF from iref to gnd. That capacitance adds to the 430 fF compensation capacitor on iref inside the IP, and the bias loop's damping depends on it, so a reference source with less capacitance gives more overshoot. |
| vcc | supply | 2.5 V +-5 %. It must be decoupled to gnd at the IP, because the IP holds no decoupling and the stability figures assume a stiff supply. |
| vddl | supply | 1.2 V +-10 %, band-select drivers only |
| gnd | ground | one ground for the IP |

## Using it

```
make -j8 run  # typical-corner benches side by side, one ngspice thread each, and the results table
make layout   # draws the core into build/gds/mba_core.gds
make test     # pytest, the layout, then signoff run on every configuration in signoff/, then the pending list
```

`make datasheet` fills the corner tables of the datasheet from the last `make test` or `make signoff`, `make noise-contributions CORNER=slow_hot` splits the output noise by device group (the datasheet keeps the slow_hot table), `make plots` redraws the datasheet curves, `make layout-png` the layout picture, `make tank` the tank capacitance table, `make tank-extracted` the tank capacitance and resonance of the extracted core in both bands with the switched MIM areas for a 1/0.8^2 step, `make band-change` the band change both ways at slow_hot and fast_cold, `make stability-records` mu' and the 200 GHz sweep with and without coupled coil halves, `make montecarlo` runs the Python model over 10,000 elements drawn from 40 mismatch samples and writes its record to doc/records/, and `make mismatch-families` splits the phase spread of the mismatch run by device family. None of these runs in CI.

`signoff run` plants three faults, each a patch under tests/faults/ applied to a copy of the project, and expects each to turn a passing item into a failing one:

| Fault | Slip | Caught by |
| --- | --- | --- |
| cascode_divider_swapped | the two resistors of the cascode-rail divider exchanged in the bias block | row gain_h (ac) |
| t1_secondary_reversed | the T1 secondary ends exchanged on the transformer line | row model_h (model) |
| cross_unit_wrong_end | one unit of each fixed cross-capacitor pair wired P+ to S- in the layout script | LVS of mba_core |

The project needs these tools on the machine:
- `signoff`, the sign-off command. `make test` runs it on every configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.
- ngspice 45 and the IHP SG13G2 PDK under `PDK_ROOT`.
- KLayout's Python module, through the Python named by `PYTHON_EXE`, for the layout script.
- Python 3.11 with the packages pinned in `requirements.txt`. `.ci/run` installs them.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block: mba_bias, mba_stage1, mba_stage2, mba_bank, mba_core, mba_top |
| models/ | the coupled-coil transformer model, which reaches every run through `spice.include` |
| benches/ | ngspice decks, the op and model commands, the harness and the mixer load |
| layout/ | the klayout.db script that draws mba_core, and the script that renders its picture |
| mikrobandamp/ | the Python model, noise figure, mu and compression extraction, the coupled-tank equations, the ngspice runner, tables and plots |
| signoff/ | the configurations of the amplifier and of the drawn core, the locked limits and the pending list |
| tests/ | pytest cases, with inputs the project writes in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | datasheet, design review, bank and tank notes, design failures in doc/notes/, model records in doc/records/ |
