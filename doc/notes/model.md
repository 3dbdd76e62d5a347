# Python model

The model (mikrobandamp/model.py) is the half circuit of one side of the amplifier in differential mode. It chains the input network, stage 1, T1, stage 2 and T2 with the next stage's input as load, and it holds the input noise and a third-order compression term of each stage. The coils and the wiring of the transformers come from the design files, and every device term comes from runs of the extracted core at the same corner. The model bench (benches/model.py, bench `model` in signoff/mikrobandamp.toml) fits these terms and compares the model's band-centre gain with the whole circuit on transistors.

## Equations

Gain is v(outp, outn) over half the EMF, as in the ac bench. In the half circuit half the EMF drives the pin through 50 ohm.

- Input. The pin feeds the stage-1 base through the coupling capacitor C_in. The base node holds the 2 kohm feed resistor in parallel with the input of the degenerated pair, lumped as Y_b = g0 + g2 (f/fc)^2 + j w c.
- Stages. Each pair drives its collector with Gm = gm exp(-j w tau) / (1 + gm Z_e), where gm = Ic/Vt from the collector current of the run, and Z_e is r_e in parallel with c_e. The fitted r_e holds the drawn degeneration and the device resistances. The cascode and the delay tau give the excess phase.
- Transformers. Each half coil is lhalf with a series resistance of 2 pi fq lhalf / Q, read from the XT1 and XT2 lines of cells/mba_top.sp and from models/mba_xfmr.sp. The core loads P and S to ground and joins P+ to S- through the cross admittance. The transimpedance from P+ to S- is mikrobandamp.tank.loaded_transimpedance.
- Wiring as designed. The cross capacitors join P+ to S- and each coil couples P+ to S+ by -kmag, so the half circuit of P+ sees kmag and the cross capacitor towards S-, and the next base is S+ = -S-. The model keeps this wiring whatever the netlist says, so a slip in the circuit shows as a gain error. A core whose cross admittance comes out with the wrong sign fails the fit.
- Load. The mixer of the testbench loads the output with its own fitted admittance.
- Noise. A voltage source e_n, a current source i_n and their real correlation c sit at the pins, so F = 1 + (e_n^2 + i_n^2 Rs^2 + 2 Rs c) / (4 k T0 Rs). They are tabulated at nine frequencies a band and interpolated between.
- Compression. Each stage is a1 v + a3 v^3 on its differential input, so a sine of peak A sees its gain scaled by 1 + (3/4)(a3/a1) A^2. The stage-1 output sets the stage-2 input, and the two factors multiply.

## Fitting

The bench makes three ngspice runs at the corner of signoff, each through $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

- Core ports. The bias block and the extracted core, with each coil replaced by a 1 mH feed and its series resistance, so the DC is that of the real circuit and the coils are open at AC. A tee (1 uF and a source) sits on each of six differential ports (input, p1, s1, p2, output and the load's input). One AC sweep a port and band gives the half-circuit Y matrix, and the stage-1 base voltage splits C_in from Y_b. The feed currents give Ic.
- Two tones. The same deck with stage 1 driven at 32 GHz and stage 2 at 40 GHz in band H (40 and 32 GHz in band L), each at the amplitude that -14 dBm gives it in the small-signal model. p1 and p2 are held by their tees. The fundamental over the last 125 ps against the small-signal value gives a3/a1 of each stage.
- Whole circuit. The harness, the transformers and the mixer load as in the ac bench. It gives the transistors' gain and .noise at 100, 200 and 50 ohm.

Admittances, capacitances, gm and the delay are least-squares fits over 30 to 50 GHz (band H) and 24 to 40 GHz (band L). Each fit fails when it misses its data by more than 5 % (admittances), 10 % (transconductance) or 2 % (noise power), as does a missing or garbled table, a dead stage or an ngspice error. Nothing is printed on a failure. The parameters go to model_parameters.json in the run folder.

The first noise fit used a quadratic in frequency over five points, and it missed fast_cold band L by 6.7 %, because the later stages bring the T1 ripple into e_n. The sources are now tabulated at nine points.

The fitted parameters, the agreement and the wiring slip below were run on the extracted core before the stage-1 tail snubber was drawn. On the present core `signoff run signoff/mikrobandamp.toml` gives a largest error of 0.073 dB (band H, slow_hot) and 0.005 dB (band L), and the datasheet has every corner.

## Fitted parameters at tt

From `signoff sim signoff/mikrobandamp.toml model --corner tt --samples 0` (extracted core, schematic bias). Conductances are at the band centre.

| Term | Band H | Band L |
| --- | --- | --- |
| C_in | 316.4 fF | 316.1 fF |
| base node Y_b | 1.58 mS, 42.1 fF | 1.22 mS, 42.4 fF |
| stage 1 Ic, gm | 2.42 mA, 93.7 mS | 2.42 mA, 93.7 mS |
| stage 1 r_e, c_e, tau | 34.6 ohm, 0 fF, 2.52 ps | 34.3 ohm, 0 fF, 2.52 ps |
| stage 1 a3/a1 | -2.19 /V^2 | -2.28 /V^2 |
| stage 2 Ic, gm | 4.47 mA, 172.6 mS | 4.47 mA, 172.6 mS |
| stage 2 r_e, c_e, tau | 41.3 ohm, 45.7 fF, 2.78 ps | 35.4 ohm, 25.9 fF, 2.30 ps |
| stage 2 a3/a1 | -0.573 /V^2 | -0.516 /V^2 |
| T1 primary (p1) | 0.36 mS, 65.3 fF | 0.73 mS, 86.6 fF |
| T1 secondary (s1) | 1.94 mS, 76.7 fF | 2.48 mS, 99.3 fF |
| T1 cross | -0.085 mS, 20.9 fF | 0.125 mS, 30.3 fF |
| T2 primary (p2) | 4.30 mS, 68.1 fF | 4.71 mS, 89.6 fF |
| T2 secondary (output) | 2.62 mS, 53.9 fF | 2.99 mS, 75.6 fF |
| T2 cross | -0.073 mS, 15.3 fF | 0.077 mS, 22.0 fF |
| mixer input | 0.42 mS, 11.9 fF | 0.28 mS, 11.9 fF |
| e_n, i_n, correlation at centre | 2.28 nV/rtHz, 9.78 pA/rtHz, 0.16 | 2.39 nV/rtHz, 8.49 pA/rtHz, 0.15 |

The bank raises every node by 21 to 23 fF and each cross capacitor by 7 to 9 fF. With the cross capacitor counted, each tank grows by 1.33 to 1.36 from band H to band L, against the 1.5625 that moves a tank from 40 to 32 GHz with the same coil, so band L of the drawn core is tuned high.

## Agreement at every corner

Band-centre gain (40 GHz in band H, 32 GHz in band L) of the model against the transistors, from `signoff sim signoff/mikrobandamp.toml model --corner C --samples 0` on the extracted core (schematic bias), in dB. The rows model_h and model_l hold the error to 1 dB.

| Corner | H model | H transistors | H error | L model | L transistors | L error |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 15.53 | 15.58 | 0.054 | 12.52 | 12.52 | 0.003 |
| slow_hot | 13.43 | 13.50 | 0.075 | 8.91 | 8.91 | 0.004 |
| slow_cold | 14.86 | 14.92 | 0.061 | 10.67 | 10.67 | 0.004 |
| fast_cold | 18.13 | 18.17 | 0.042 | 16.55 | 16.55 | 0.000 |

On the schematic core, which has no wire loads and ripples by 9.6 dB in band H, `signoff sim signoff/mikrobandamp.toml model --corner tt --samples 0 --schematic` gave errors of 0.014 dB (band H) and 0.006 dB (band L).

The same runs give the ripple over each band (on the 1 GHz grid of the bench) and the model's gain change at -14 dBm. The transistors' gain change is from `signoff sim signoff/mikrobandamp.toml compression --corner C --samples 0` on the same netlist. All figures in dB.

| Corner | Ripple H, model / transistors | Ripple L, model / transistors | -14 dBm H, model / compression bench | -14 dBm L, model / compression bench |
| --- | --- | --- | --- | --- |
| tt | 3.66 / 3.75 | 3.23 / 3.24 | 0.54 / 0.58 | 0.46 / 0.49 |
| slow_hot | 3.48 / 3.79 | 2.84 / 2.89 | 0.37 / 0.44 | 0.30 / 0.33 |
| slow_cold | 3.84 / 3.72 | 3.20 / 3.24 | 0.39 / 0.45 | 0.29 / 0.33 |
| fast_cold | 3.51 / 3.59 | 3.97 / 3.77 | 0.98 / 0.99 | 0.85 / 0.86 |

The ripple differs by up to 0.3 dB, because the fitted forms of the node losses and of the stage-2 transconductance drift at the band edges. The model's compression at -14 dBm is 0.01 to 0.07 dB under the transistors' at every corner.

Above -14 dBm the cubic is extrapolated. We ran the deck of the tt compression run above by hand with ngspice, its large tone set to the model's 1 dB points (-11.26 dBm in band H, -10.60 dBm in band L). The transistors compressed by 1.18 dB and 1.14 dB there, so the model's 1 dB point is roughly 0.7 dB optimistic.

## Mismatch

`make montecarlo` fits the model on 40 mismatch samples at tt, draws 10,000 parameter sets with their mean and covariance, and compares phase, gain and ripple with the 40 samples of the ac bench. Its results are in the record Model Monte Carlo at tt, run on the present core. Over its 10,000 draws the model gives a phase spread of 1.40 deg (band H) and 1.12 deg (band L) against 1.40 and 1.13 deg on the transistors, and a gain spread of 0.210 and 0.179 dB against 0.211 and 0.181 dB. It gives 0.082 dB of ripple spread in band H against 0.101 dB on the transistors.

## Wiring slip

On a copy of the project with the ends of the T1 secondary swapped on the XT1 line of cells/mba_top.sp, `signoff sim signoff/mikrobandamp.toml model --corner tt --samples 0` gave a gain error of 1.25 dB (band H) and 1.52 dB (band L) and a phase error of 99 and 44 deg, so both model rows miss. The ripple of the transistors rose to 12 and 13 dB.

## Limits

- Differential mode only. Common mode, mode conversion by mismatch, stability and ring-down are outside the model.
- Each third-order term is fitted at the -14 dBm amplitude of its stage, with the collectors held by the tees. The sweep to the 1 dB point extrapolates the cubic and is optimistic, as above.
- The bench takes 25 to 55 s of one core a corner. slow_hot is the slowest, because every operating point there needs gmin stepping.
