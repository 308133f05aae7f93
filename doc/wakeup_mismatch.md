# Wake-up under mismatch

This file is written by doc/wakeup_mismatch.py from the sign-off run of .ci/run on a clean clone (tt, slow_cold and slow_hot, row wakeup_mismatch) and `signoff sim signoff/hoardcount.toml wakeup_quiet --corner fast_hot,fast_cold --samples 30` (fast_hot and fast_cold), the two halves of `make wakeup-mismatch`, made on 2026-12-23: 30 fixed-seed mismatch samples of the quiet wake-up from power-down with hc_ctrl (wakeup_quiet bench, drawn blocks extracted) at each of the five corners. The row wakeup_mismatch of the sign-off holds tt, slow_cold and slow_hot to 10 us. A sample passes when AOUT is within 3 mV of its own slow loop's equilibrium by 10 us after the enable edge and stays there to the end of the run.

| corner | samples within 10 us | wake-up (us) | FAST fall (us) | error before the fall (mV) | hand-back step (mV) | error at 10 us (mV) | mode shift sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | 7.16 to 7.17 | 7.15 to 7.15 | -1.21 to 2.35 | -1.66 to -0.53 | -1.61 to 0.46 | 0.83 |
| slow_cold | 30 of 30 | 7.16 to 7.17 | 7.15 to 7.15 | -1.08 to 2.79 | -0.40 to 0.57 | -1.29 to 1.84 | 0.86 |
| fast_hot | 29 of 30 | 7.16 to 10.20 | 7.15 to 7.15 | 0.58 to 9.13 | -4.19 to -3.24 | -1.48 to 3.15 | 1.83 |
| slow_hot | 30 of 30 | 7.21 to 7.22 | 7.20 to 7.20 | -0.64 to 3.44 | -2.27 to -1.55 | -2.53 to 0.97 | 0.88 |
| fast_cold | 30 of 30 | 7.12 to 7.19 | 7.10 to 7.15 | -1.36 to 1.53 | -0.75 to 0.42 | -0.78 to 0.66 | 0.76 |

Times are from the enable edge. The errors are AOUT's distance from the sample's slow-loop equilibrium, and the mode shift is the settling mode's equilibrium less the slow loop's.

At fast_hot the samples that missed 10 us are 23 (10.20 us).
