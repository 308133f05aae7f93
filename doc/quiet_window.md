# QUIET window and holder offset under mismatch

The holder alone is biased as in the channel, with CH held at 0.45 V and AOUT swept around VBL (benches/holder_window.sp). The bench finds the AOUT level at which no current flows into CH in each mode (the holder's offset in the slow and the settling mode), and both edges of the QUIET window in the settling mode. The room on each side is the distance from the settling-mode offset to that edge, which is where the channel settles before the hand-back.

The figures below come from `make quiet-window` (30 fixed-seed mismatch samples at each corner, schematic of hc_holder), run on 2026-12-21 with the design as committed. Ranges are the smallest and largest of the 30 samples.

| figure (mV) | tt | slow_cold | fast_hot |
|---|---|---|---|
| offset, settling mode | -7.8 to 7.1 (sigma 3.1) | -7.8 to 7.2 (sigma 3.2) | -7.3 to 7.1 (sigma 3.0) |
| level shift between modes | -2.0 to 1.0 (sigma 0.85) | -1.7 to 0.6 (sigma 0.67) | -3.4 to 0.9 (sigma 1.1) |
| lower window edge | -32.0 to -27.3 | -25.6 to -20.9 | -38.5 to -33.9 |
| upper window edge | 27.6 to 32.1 | 20.8 to 25.3 | 37.0 to 41.2 |
| least room, lower side | 22.1 | 15.6 | 29.0 |
| least room, upper side | 21.1 | 14.4 | 30.9 |

Each edge is set by a 2:1 pair in weak inversion, so the window grows with temperature (n UT ln 2). Its narrowest case is slow_cold, where every sample still leaves at least 14 mV between the settling level and an edge, several times the output noise (at most 1.6 mV rms, at fast_hot, in the noise bench of the sign-off run of 2026-12-22). With the first window (3:2 pairs) and the same error amplifier the least room was 4 mV at slow_cold, too little against the noise, so the pairs were changed.

The level shift between modes in this bench holds CH at a fixed level. The channel's own figure, with the hand-back transient and CH at its settled level, is the handback bench's error (row wakeup_mismatch).
