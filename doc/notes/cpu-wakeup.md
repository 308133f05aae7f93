# CPU time of the quiet wake-up runs

The mismatch row of the quiet wake-up runs the whole wake-up with hc_ctrl for 30 samples at each of tt, slow_cold and slow_hot. Each sample is two equilibrium decks (about 3.5 s each) and one transient with the 5 ns step cap of the logic runs, which took 6450 points and 17600 Newton iterations at tt over 26 us, 85 % of it in device load. In `signoff sim signoff/hoardcount.toml wakeup_quiet --corner tt,slow_hot --samples 3 -j 3` a sample cost 79 to 91 CPU seconds at tt and 67 to 69 s at slow_hot.

The quiet wake-up deck now stops 21.5 us after the enable edge, because the row judges AOUT to 20 us after it, and the bench fails a run that ends earlier. Every wake-up deck saves only the six vectors that the bench reads. The quiet deck selects KLU, which cut the factorisation from 5.1 to 1.6 s in that deck. The runs with hits keep the Sparse solver and their 26 us, because their figures include the error at the end of the run.

## Measurements

All runs below are the quiet decks of the `--samples 3` runs above (samples 1 to 3 at tt and slow_hot), changed as listed and rerun outside the bench, three at a time. Their figures come from the bench's own wake-up measurement against the same equilibria, and each column gives the largest change of the six samples against the first row. The largest reversal is the Icarus shim's report at the PRST fall, the only place where one occurred. Two rows carried an idle pulse source whose breakpoints were meant to hold a time point 5 ns ahead of every clock edge. ngspice honoured them in the first period only, and the source moved the steps enough to change the figures by at most 4 ns and 0.01 mV and the reversals as listed.

| quiet deck | points, tt | largest change of wake_us (ns) | of error_10us_mv (mV) | of fast_fall_us (ns) | largest reversal (ns) |
|---|---|---|---|---|---|
| 26 us, 5 ns, reltol 1e-4, Sparse | 6450 | | | | 3.46 |
| 21.5 us after the edge, six vectors | 5750 | 0 | 0 | 0 | 3.46 |
| the same with KLU | 5750 | 5 | 0.001 | 0 | 2.55 |
| the same with reltol 1e-3 | 5005 | 42 | 0.012 | 0.1 | 1.72 |
| 10 ns step cap | 3620 | 6 | 0.002 | 0.1 | 3.93 |
| 10 ns step cap and reltol 1e-3 | 2835 | 6 | 0.005 | 0.1 | 3.63 (6.77 with the idle source) |
| 20 ns step cap | 2577 | 9 | 0.003 | 0 | 6.29 |
| 20 ns step cap and reltol 1e-3, with the idle source | 1780 | 9 | 0.004 | 0.1 | 14.41 |
| enable edge at 0.5 us | 5670 | 290 | 0.097 | 300 | 2.23 |

The reversal is bounded only by the step that ngspice rejects after the logic has passed the PRST fall, so a 10 ns cap can exceed the 5 ns that the channel benches allow in any sample, and the 20 ns cap did so in every slow_hot sample. The cap stays at 5 ns.

reltol 1e-3 moved AOUT by about 0.01 mV, which is enough to move a QUIET crossing by a few ns. In the wakeup bench at slow_hot without mismatch, QUIET rose 1.4 ns before the clock edge that sampled it, and with reltol 1e-3 it rose after it, so FAST fell one cycle later, the wake-up went from 9.487 to 9.350 us and the error at 10 us moved by 0.075 mV. In the runs with hits, reltol 1e-3 moved the error at 10 us of the handback_hit case at slow_hot by 1.55 mV. reltol stays at 1e-4.

With the enable edge at 0.5 us, FAST fell 0.25 to 0.30 us later at slow_hot. The channel is still moving in power-down during the first microsecond, so the edge stays at 1 us.

## CPU time

CPU time on this machine varied by up to 20 % with the other work on it, so the quiet decks were also run in pairs, the old and the new deck of one sample at the same time.

| run | tt | slow_hot |
|---|---|---|
| quiet transient, paired, before (s) | 76.7, 62.2, 56.1 | 51.7, 56.2, 60.6 |
| quiet transient, paired, after (s) | 70.9, 51.5, 47.4 | 40.9, 49.7, 52.1 |
| Newton iterations, before | 17635, 17838, 17670 | 16200, 16470, 16389 |
| Newton iterations, after | 16257, 16427, 16256 | 14828, 15076, 14982 |
| wakeup_quiet sample, `--samples 3`, before (s) | 87.3, 90.5, 78.8 | 66.6, 68.8, 67.1 |
| wakeup_quiet sample, `--samples 3`, after (s) | 69.7, 72.4, 72.1 | 74.7, 72.2, 68.5 |
| wakeup bench, one corner, before (s) | 489 | 421 |
| wakeup bench, one corner, after (s) | 393 | 438 |

The paired runs put the saving of the quiet transient at 14 % (363 to 313 s for the six samples). The bench-level runs are within the spread of the machine. The 30 tt samples of `signoff sim signoff/hoardcount.toml wakeup_quiet --corner tt` in a fresh clone took 1840 CPU seconds, 61 s a sample. The row's 90 samples therefore need about 90 CPU minutes.

With the shorter quiet run and KLU, the wakeup bench gave the same figures at tt and slow_hot within 0.003 mV and 4 ns, except two taken on the tail of a hit just before FAST's fall: error_before_fast_handback_hit_mv at slow_hot went from -0.128 to -0.253 mV and error_before_fast_subwindow_mv from 4.324 to 4.276 mV. The hits of those cases are placed from the quiet run's FAST fall, which moved by 10 ps.
