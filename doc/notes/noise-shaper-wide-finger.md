# Shaper tails in triode at 1.08 V

With the tail of the shaper amplifiers raised to 24 uA, the gain fell 3.4 % at slow_cold when hc_rc ran at 1.08 V instead of 1.32 V, and the peaking time grew by 32 ns. The tail source sat 22 mV under VDD at slow_cold and carried 6.8 uA. The input pair was one 64 um finger, and the kit's PMOS model gives a single finger wider than about 16 um a threshold well above that of the same width in fingers: at ss and -40 C a 64 by 1 um device drawn as one finger has a threshold of 0.64 V, drawn as eight fingers 0.43 V. With VCM at 0.42 V the pair left no room for its tail. The first-cut pair (32 um, one finger) had the same fault with a 0.54 V threshold, and its tail also ran in triode at slow_cold.

The pairs of hc_cr and hc_rc are now eight fingers of 8 um. The tail then holds 26 uA at slow_hot with 65 mV of margin, the peaking time at slow_cold fell from 636 to 580 ns and the slow_cold ENC from 226 to 220 e (gain and noise testbenches, `signoff sim signoff/hoardcount.toml gain --corner slow_cold`). hc_rc_out still has a one-finger 32 um pair.
