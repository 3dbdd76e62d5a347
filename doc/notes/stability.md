# Stability

The specification's stability figure is mu, the load-side Edwards-Sinsky factor, taken from 1 to 100 GHz for the differential and the common mode of the four-port S-parameters (sparams bench, reduced to mixed mode by mikrobandamp/stability.py). The ring-down bench kicks the supply, the input common mode, the input differential mode and the output, and checks that each mode decays. This note records what lies beyond those rows: the source-side mu', the sweep to 200 GHz, the input resistance of the neutralized first stage, and the common-mode rows with coupled coil halves.

## Record

`make stability-records` runs the sparams and ringdown benches at the four corners, once with the sign-off coil model and once with the halves of each winding coupled at 0.5 with the differential inductance held (`signoff sim ... --at coil_half_k=0.5`). For each sparams run it prints `python3 -m mikrobandamp.stability --record`: mu and mu' of each mode from 1 to 100 GHz, mu over the whole sweep to 200.75 GHz, and the lowest differential input resistance from 15 to 60 GHz.

The figures below come from that target on the retuned common-emitter core (extracted) before its stage-1 degeneration was split into one resistor a unit and the band-H stage-2 degeneration went from 56 to 64 ohm. Neither change touches the tanks or the neutralization, and the mu rows of the final core are in the datasheet.

| Corner | coil halves | mu dd / cc, band H | mu dd / cc, band L | lowest mu' (mode, band) | mu to 200 GHz, dd band H | ring-down ratio |
| --- | --- | --- | --- | --- | --- | --- |
| tt | uncoupled | 1.084 / 1.102 | 1.131 / 1.107 | 1.006 (cc, H) | 1.016 | 0.028 |
| tt | 0.5 | 1.081 / 1.110 | 1.128 / 1.107 | 1.006 (cc, H) | 1.016 | 0.024 |
| slow_hot | uncoupled | 1.071 / 1.093 | 1.151 / 1.103 | 1.006 (cc, H) | 1.014 | 0.029 |
| slow_hot | 0.5 | 1.068 / 1.118 | 1.148 / 1.114 | 1.006 (cc, H) | 1.014 | 0.026 |
| slow_cold | uncoupled | 1.073 / 1.095 | 1.138 / 1.103 | 1.005 (cc, H) | 1.014 | 0.029 |
| slow_cold | 0.5 | 1.070 / 1.118 | 1.135 / 1.114 | 1.005 (cc, H) | 1.014 | 0.027 |
| fast_cold | uncoupled | 1.102 / 1.100 | 1.125 / 1.098 | 1.006 (cc, H) | 1.020 | 0.027 |
| fast_cold | 0.5 | 1.098 / 1.100 | 1.122 / 1.098 | 1.007 (cc, H) | 1.020 | 0.023 |

- mu stays above 1 in both modes and bands at every corner, with the coil halves coupled or not. The lowest is the band-H differential mode at 100 GHz, 1.068 at slow_hot with coupled halves.
- mu', the source-side factor, is lowest in the common mode near 5 to 10 GHz, 1.005 to 1.007, and stays above 1. We did not trace which element sets it there.
- The band-H differential mu still falls at the end of the sweep: 1.014 to 1.020 at 200.75 GHz. No mode goes below 1 up to there.
- Coupling the coil halves raises the common-mode resonance by 1.73 and lowers the common-mode mu above 100 GHz (1.04 to 1.05 against 1.08 at the top of the sweep), and it leaves every row met. Every ring-down ratio falls a little.

## Neutralized first stage

The common-emitter pair is stable only inside a window of neutralization (note Stage 1 without its cascode). mu of the differential mode gives no warning of its edge, because it is set at 100 GHz until the stage turns unstable near 30 GHz in a band narrower than 1 GHz. The record therefore prints the lowest differential input resistance from 15 to 60 GHz. On the core above it is 8.2 to 11.6 ohm, always at 60 GHz, and it falls toward the window's edges as the MIM sweep of that note shows. The sparams bench steps 0.25 GHz, finer than the unstable band seen at the window's edges.

## Operating point in band L

While the coils were searched on copies of the ac run folders, T1 at 188 pH (2 pH from the design) sent the band-L operating point at slow_cold into ngspice's transient fallback after the gmin and source stepping failed, and the ac bench printed a band-L response of a wrong bias point with no error. The design's own runs converge at every corner, but the margin of that convergence is not known. The ac deck does not yet check its own operating point in band L.
