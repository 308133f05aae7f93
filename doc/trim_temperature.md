# Thresholds trimmed at 27 C and read at -40 and 105 C

The trim step is a current ratio, so its size in millivolts follows temperature, and a code chosen at 27 C is off at the ends of the range. The trim bench chooses the codes at tt, 27 C, for each mismatch sample, then keeps them and finds both trip points again at -40 C and 105 C in the same sample (`benches/trim.py -40 105`, bench trim_temperature in sweeps/hoardcount_sweeps.toml).

The figures below come from `make trim-temperature` (30 fixed-seed mismatch samples at tt, schematic of hc_comparator), run on 2026-12-21. Each is the trip point's distance from its threshold (0.40 V low, 0.55 V high).

| threshold | at 27 C (trimmed) | at -40 C | at 105 C |
|---|---|---|---|
| low, range (mV) | -1.09 to 0.92 | -1.40 to 1.26 | -2.23 to 0.99 |
| low, sigma (mV) | 0.58 | 0.74 | 0.81 |
| high, range (mV) | -1.04 to 1.23 | -1.40 to 1.46 | -2.72 to 2.63 |
| high, sigma (mV) | 0.67 | 0.64 | 1.18 |

The spread after trim stays under the specification's 2 mV sigma (a stretch row) at both ends of the range, although the high threshold roughly doubles its spread at 105 C.
