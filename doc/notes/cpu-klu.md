# CPU time of the channel runs and the KLU solver

A channel run spends most of its CPU time in the evaluation of the PSP transistors. In the quiet wake-up deck at tt (`rusage all` after the transient), 44 of 53 s are device load, 4.4 s are LU factorisation and 1.2 s the solve. The runs with hc_ctrl take nearly every step at the 5 ns cap (6441 accepted points over 26 us, 2.5 Newton iterations a point). The pileup run has no logic and a 200 ns cap, and needs 5 iterations a point with 24 % of its points rejected (86956 iterations for 13046 accepted points, 278 s). CPU time therefore follows the number of points and iterations, and the linear solver bounds only about a tenth of it.

All figures below come from `signoff sim signoff/hoardcount.toml BENCH --corner CORNER` on 2026-12-22, and the deck-level times from decks of those runs rerun alone with `rusage all`. At most two ngspice processes of these runs ran at once, on a machine that was running other work. CPU time is user plus system time of the whole command, from GNU time.

## KLU

`.options klu` was first added to the channel decks, then to the [spice] options. In the quiet wake-up deck KLU halves factorisation and solve (5.6 and 6.0 s against 2.7 s in two paired runs), about 6 % of the deck, and leaves the device load as it was. The PSP devices (OSDI), the XSPICE bridges, d_osc and d_cosim all ran under KLU in the four channel benches.

Under the [spice] options KLU cannot serve every bench. ngspice refuses `.noise` with KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so the noise bench fails and so would the model bench, which runs the same analysis. The shaper block run of the agreement bench made no progress in 20 CPU minutes under KLU, where it needs 4 s with Sparse, and was stopped. The kit's own ngspice set-up leaves `option klu` commented out, with the remark that KLU does not yet work for every simulation.

With KLU in the channel decks, the counts were unchanged and every other figure moved by less than 0.01 mV or 4 ns, except the AOUT error just before the hand-back in the two cases with a hit shortly before it, whose pulse is still on AOUT when that error is taken. The table gives these and the largest of the other differences.

| figure | corner | Sparse | KLU |
|---|---|---|---|
| error_before_fast_handback_hit_mv | slow_hot | -0.128 | -0.267 |
| error_before_fast_subwindow_mv | slow_hot | 4.324 | 4.278 |
| error_before_fast_subwindow_mv | tt | 2.724 | 2.741 |
| error_before_fast_late_mv | slow_hot | -9.449 | -9.443 |
| wake_us | slow_hot | 9.4872 | 9.4836 |
| baseline_shift_mv (pileup) | tt | 4.6880 | 4.6897 |

With KLU in the header, the short benches at tt moved by at most 0.001 mV (handback errors over 31 runs, 3 of 60 trim thresholds), 0.0007 mV/fC of gain, 0.0005 % of nonlinearity, 0.001 dB of holder loop gain and 1e-6 mW of active power. Stability gave the same figures.

KLU is not used. Its saving is smaller than the spread of repeated bench runs, it cannot go into the header, and it stalled one deck.

The quiet wake-up deck later took KLU on its own, where it moved the judged figures by at most 5 ns and 0.001 mV (see the note on the CPU time of the quiet wake-up runs). The runs with hits still use Sparse.

## Saved vectors

The channel decks had no save line, so ngspice kept every node of the channel, 0.5 GB in the 100 us start-up ramp. Each transient of the channel benches now saves only the vectors that it writes. The written waveforms are byte for byte the same at tt and slow_hot, the largest ngspice process shrinks from 501 MB to 65 MB, and paired runs of one deck take 2 % less CPU time (ramp100us at tt 158.5 to 154.7 s, quiet wake-up at tt 53.8 to 53.1 s). At bench level the saving is lost in the spread.

## Other cost

No other cost that judges nothing was found.

- Every run is read to its end. The wake-up and start-up times are taken from the last sample outside 3 mV, the count is read at the last point, and the pileup baseline is the last 0.5 us.
- The columns that the count bench writes and does not read (fast, prst, quiet, hitl and hith) cost nothing measurable and are kept for reading a failed run. The wakeup decks later dropped theirs (prst, quiet and ready).
- Each transient computes one operating point (about 0.6 s). The slow-mode equilibrium of wakeup and the equilibrium of startup are the same point in two benches, 3 s each.
- The count bench calibrates once a run (11 s).

The 5 ns cap of the logic runs is what sets their point count. The start-up ramp of 100 us takes 25022 points at the cap while hc_ctrl is held in reset, 160 of the bench's 230 CPU seconds. The cap was left as it is, because it also sets the accuracy of the ramp and the shim's reversal check depends on it.

## CPU time

The same bench can take up to 8 % more CPU time when the machine is busier (count at tt 239 and 256 s for byte-identical waveforms, wakeup at tt with KLU 371 and 398 s for the same figures). Only paired runs of one deck resolve a few percent.

| bench | corner | Sparse (s) | KLU in channel decks (s) | written vectors saved only (s) |
|---|---|---|---|---|
| wakeup | tt | 389 | 371 (398 with KLU in the header) | 406 |
| wakeup | slow_hot | 371 | 365 | 351 |
| count | tt | 239 | 227 | 256 |
| count | slow_hot | 237 | 242 | 256 |
| startup | tt | 229 | 245 | 230 |
| startup | slow_hot | 231 | 233 | 214 |
| pileup | tt | 252 | 244 | 252 |
| pileup | slow_hot | 217 | 193 | 232 |

| bench at tt | Sparse (s) | KLU in the header (s) |
|---|---|---|
| gain | 95 | 87 |
| noise | 16 | 11, failed |
| holder_loop | 19 | 16 |
| stability | 23 | 21 |
| handback | 367 | 331 |
| power | 22 | 16 |
| trim | 199 | 199 |
| agreement | 27 | stopped after 1212 |
| model | 78 | not run |
