# Crossed corners

The locked corners move process, supply, temperature and the passive and HBT corners together. The specification's ranges also allow crossings, so each block's shortest bench was run once at four of them, on the extracted core, outside CI. The corners were added to a scratch copy of the configuration, and each run was `signoff sim CONFIG BENCH --corner C --samples 0`.

| Crossing | Process | Passives, HBT | Temperature | vcc | vddl |
| --- | --- | --- | --- | --- | --- |
| ff_hot_low | ff | bcs | 85 C | 2.375 V | 1.08 V |
| ss_cold_high | ss | wcs | -40 C | 2.625 V | 1.32 V |
| mim_wcs_hbt_bcs | tt | MIM wcs, HBT bcs | 27 C | 2.5 V | 1.2 V |
| mim_bcs_hbt_wcs | tt | MIM bcs, HBT wcs | 27 C | 2.5 V | 1.2 V |

## Bias block

The op and bias_loop benches cover the bias block. Figures are before the fix below, except where marked. They were run while stage 1 had 20 ohm of degeneration, before it went back to 24 ohm, which does not move the bias currents.

| Crossing | Power | Highest VCE | Lowest VCE | Bias-loop overshoot |
| --- | --- | --- | --- | --- |
| ff_hot_low | 33.14 mW | 1.10 V | 0.53 V | 10.61 %, 4.66 % after the fix |
| ss_cold_high | 39.24 mW | 1.28 V | 0.54 V | 5.25 % |
| mim_wcs_hbt_bcs | 37.52 mW | 1.16 V | 0.55 V | 9.88 %, 3.78 % after the fix |
| mim_bcs_hbt_wcs | 35.53 mW | 1.23 V | 0.51 V | 4.13 % |

The reference loop overshot its 10 % limit at ff_hot_low, where the fast HBT and the hot helper raise the loop gain. The compensation capacitor XCref went from 216 fF (12 um) to 430 fF (17 um), which gave 4.66 % there. The crossing is now a corner of the project's own configuration signoff/mba_bias.toml, which runs the bias_loop row at it in CI. The highest collector-emitter voltage, 1.28 V at ss_cold_high, stays under the 1.5 V limit, and supply power is bounded at tt only.

## Core

The ac bench covers the stages and the bank. The core amplifies at every crossing, and no crossing falls below the locked corners.

| Crossing | Lowest gain H / L | Ripple H / L |
| --- | --- | --- |
| ff_hot_low | 16.02 / 12.76 dB | 3.54 / 3.20 dB |
| ss_cold_high | 14.30 / 11.19 dB | 3.79 / 3.61 dB |
| mim_wcs_hbt_bcs | 16.21 / 12.91 dB | 3.96 / 3.28 dB |
| mim_bcs_hbt_wcs | 14.30 / 11.66 dB | 3.67 / 3.16 dB |

The ripple misses its 3 dB at every crossing, as it does at the locked corners on the extracted core (rows ripple_h and ripple_l in signoff/pending), so no crossing was added for the core.

## With the tail snubber

After the stage-1 tail snubber was drawn, the ac and sparams benches were run again at the four crossings on the extracted core, from a scratch copy of signoff/mikrobandamp.toml with the crossings added as corners (`signoff sim CONFIG BENCH --corner C --samples 0`). The gains and ripples are those of the table above to within 0.01 dB, and mu stays above 1 in both bands at every crossing.

| Crossing | Lowest gain H / L | Ripple H / L | Lowest mu H / L |
| --- | --- | --- | --- |
| ff_hot_low | 16.02 / 12.76 dB | 3.54 / 3.20 dB | 1.102 / 1.098 |
| ss_cold_high | 14.30 / 11.19 dB | 3.79 / 3.61 dB | 1.078 / 1.094 |
| mim_wcs_hbt_bcs | 16.21 / 12.91 dB | 3.95 / 3.28 dB | 1.085 / 1.101 |
| mim_bcs_hbt_wcs | 14.30 / 11.66 dB | 3.67 / 3.16 dB | 1.097 / 1.098 |

