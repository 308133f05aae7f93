# Level plan

Each node's DC level and its excursion for a 10 fC charge come from the levels testbench (benches/levels.sp, the channel from its operating point with EN high, PRST and FAST low, and a 10 fC step at 5 us), run by `make levels` at the five corners on 2026-12-22 with the design as committed. The excursion is the extreme of the node within 3 us of the charge. Each cell gives the DC level, then the level at 10 fC, in volts.

| node | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| IN | 0.351 / 0.343 | 0.398 / 0.390 | 0.268 / 0.261 | 0.347 / 0.339 | 0.343 / 0.336 |
| preamplifier output | 0.561 / 0.661 | 0.621 / 0.711 | 0.482 / 0.594 | 0.580 / 0.669 | 0.542 / 0.655 |
| CR stage output | 0.346 / 0.192 | 0.410 / 0.266 | 0.278 / 0.123 | 0.349 / 0.215 | 0.337 / 0.161 |
| first integrator output | 0.379 / 0.514 | 0.445 / 0.569 | 0.307 / 0.455 | 0.385 / 0.505 | 0.366 / 0.518 |
| second integrator output | 0.329 / 0.184 | 0.391 / 0.259 | 0.262 / 0.108 | 0.330 / 0.202 | 0.322 / 0.159 |
| AOUT | 0.300 / 0.710 | 0.300 / 0.676 | 0.299 / 0.741 | 0.300 / 0.658 | 0.300 / 0.765 |
| VCM | 0.359 | 0.424 | 0.290 | 0.363 | 0.348 |
| holder integrator | 0.441 | 0.382 | 0.479 | 0.384 | 0.481 |

VCM is an NMOS diode near the input device's current density, so the shaper's common mode follows IN over the corners. The tightest swings are at fast_hot, where the CR stage output falls to 0.12 V and the second integrator to 0.11 V at 10 fC, and the preamplifier at slow_cold, which rises to 0.71 V against a cascode limit near 0.73 V. At slow_cold VCM is 0.42 V, which leaves the PMOS input pairs of the shaper amplifiers the least room across their tails. The IN figure at 10 fC is the short dip at the 5 ns charge edge, before the preamplifier answers.
