# Mikrobandamp

Mikrobandamp is a two-band IF amplifier IP on IHP SG13G2 for one element of a dual-band heterodyne phased-array receiver. It takes the first mixer's IF output from a 100 ohm differential source and drives the transconductor of the second mixer with at least 10 dB of flat differential gain. A pin selects band H (32 to 48 GHz) or band L (26 to 38 GHz).

Two npn13G2 cascode stages with emitter degeneration are each loaded by a gain-equalized transformer, as in Bhagavatula et al., "An Ultra-Wideband IF Millimeter-Wave Receiver With a 20 GHz Channel Bandwidth Using Gain-Equalized Transformers" (IEEE Journal of Solid-State Circuits, 2016), Section III. The primary and secondary tanks couple magnetically with negative k_m (T1 -0.22, T2 -0.206) and electrically through cross capacitors of Cc/2 from P+ to S- and from P- to S+, sized for k_c = -2k_m/(1 - k_m) so that the two resonant peaks are equal. A bank of sg13_lv switches and cap_cmim units raises every tank capacitance and both cross capacitors by about 1/0.8^2 in band L.

Band H has more coil impedance than band L, so stage 2 levels it: each stage-2 emitter has its own tail, a differential rppd between the emitters sets the band-H degeneration, and a switched branch in parallel closes in band L only. A switched damping branch on the T1 secondary flattens T1 in band H, where the bank switches are off. The core (both stages, the bank and the cross capacitors) is drawn by a klayout.db script, and every bench simulates its extracted netlist.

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

RESULTS_TABLE

## Ports of mba_top

| Port | Direction | Description |
| --- | --- | --- |
| inp, inn | in | IF input, AC-coupled inside the IP, lightly terminated (2 kohm a side) |
| outp, outn | out | to the second mixer's transconductor bases, DC level set by the IP |
| bsel | in | band select, 1.2 V CMOS, low selects band H, high selects band L |
| iref | in | 100 uA reference current |
| vcc | supply | 2.5 V +-5 % |
| vddl | supply | 1.2 V +-10 %, band-select drivers only |
| gnd | ground | one ground for the IP |

## Using it

```
make run     # typical-corner benches and the results table
make layout  # draws the core into build/gds/mba_core.gds
make test    # pytest, the layout, then signoff run on every configuration in signoff/, then the pending list
```

`make plots` redraws the datasheet curves, `make layout-png` the layout picture, `make tank` the tank capacitance table, and `make mismatch-families` splits the phase spread of the mismatch run by device family. None of these runs in CI.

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
| benches/ | ngspice decks, the op command, the harness and the mixer load |
| layout/ | the klayout.db script that draws mba_core, and the script that renders its picture |
| mikrobandamp/ | noise figure, mu and compression extraction, the coupled-tank equations, tables and plots |
| signoff/ | the configurations of the amplifier and of the drawn core, the locked limits and the pending list |
| tests/ | pytest cases, with inputs the project writes in tests/cases/ |
| doc/ | datasheet, design review, bank and tank notes, design failures in doc/notes/ |
