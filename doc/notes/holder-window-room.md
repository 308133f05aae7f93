# QUIET window too narrow for the holder's offset

With the 0.5/8 um mirror that the hand-back needs, the holder's offset has a sigma of about 3 mV. The first window, 3:2 pairs at n UT ln 1.5 (about 12 mV at -40 C), left as little as 4 mV between the settling level and an edge in 30 samples at slow_cold (`make quiet-window`), about twice the output noise, so QUIET would chatter and hold back the hand-back. The pairs are now 2:1 (n UT ln 2, 21 to 25 mV at slow_cold), which leaves at least 14 mV in the same run.
