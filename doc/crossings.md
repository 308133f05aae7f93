# Short benches at the crossings of the ranges

The five locked corners do not reach every combination of process, supply, temperature and passives. The short bench of each block was run once at six more crossings, defined in sweeps/hoardcount_crossings.toml, with hc_holder and hc_rc_out extracted from their layouts. The runs are those of `make crossings` (bias, holder_window and trip, on the design before the preamplifier and shaper changes for noise) and a second pass of stability, noise, gain, holder_loop and handback on the design as committed, both on 2026-12-21. handback ran on the nominal netlist of each crossing, without mismatch.

| crossing | process | supply (V) | temperature (C) | passives |
|---|---|---|---|---|
| sf_cold_low | sf | 1.08 | -40 | typical |
| fs_hot_high | fs | 1.32 | 105 | typical |
| fast_hot_low | ff | 1.08 | 105 | bcs |
| slow_cold_high | ss | 1.32 | -40 | wcs |
| slow_hot_bcs | ss | 1.08 | 105 | bcs |
| fast_cold_wcs | ff | 1.32 | -40 | wcs |

| figure | sf_cold_low | fs_hot_high | fast_hot_low | slow_cold_high | slow_hot_bcs | fast_cold_wcs |
|---|---|---|---|---|---|---|
| preamplifier phase margin (deg) | 108.4 | 109.7 | 106.8 | 108.4 | 108.3 | 107.7 |
| worst shaper stage phase margin (deg) | 90.8 | 87.3 | 80.0 | 93.5 | 78.2 | 91.6 |
| ENC (e) | 201 | 235 | 224 | 218 | 223 | 222 |
| gain (mV/fC) | 41.4 | 40.7 | 43.6 | 38.5 | 43.0 | 38.7 |
| nonlinearity (%) | 0.05 | 0.12 | 0.33 | 0.02 | 0.22 | 0.02 |
| holder margin, slow / settling (deg) | 87.6 / 79.1 | 87.6 / 80.4 | 87.9 / 82.0 | 87.5 / 77.7 | 88.2 / 83.2 | 87.0 / 76.8 |
| hand-back error at 10 us (mV) | 0.31 | 0.06 | 0.35 | 0.66 | 0.18 | 0.37 |
| bias-good ratios bk1 / bk2 | 4.96 / 2.42 | 2.90 / 3.32 | 2.47 / 3.40 | 5.72 / 2.52 | 2.77 / 3.67 | 5.40 / 2.05 |
| QUIET room below / above the settling level (mV) | 23.6 / 23.2 | 35.9 / 37.6 | 33.4 / 38.2 | 25.1 / 23.4 | 34.1 / 35.0 | 25.1 / 25.2 |

Every comparator trip point covered 0.30 to 0.76 V at every crossing (trip bench).

The two phase-margin rows come from a third pass of the stability bench on 2026-12-22, after the integrators' compensation was changed. Before that change the second integrator had 57.5 deg at fast_cold_wcs, under the 60 deg of the shaper stability row. Its nulling resistor (5.7 kOhm with wcs passives) stood well above 1/gm of the second stage at -40 C, so the left-half-plane zero fell under the crossover and the loop crossed near 100 MHz, where the pole at the second stage's gate takes the phase. The resistor is now 4.7 kOhm and the Miller capacitor 1.5 pF, which gives every shaper stage at least 78 deg at the five corners and at every crossing.
