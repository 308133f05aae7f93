# Long trains stopped with gear

After the preamplifier gained its precharge capacitors, the pileup train stopped with 'timestep too small' at IN about 0.3 us after its first hit at slow_cold, and the leakage step stopped the same way at fast_cold, both with gear at reltol 1e-3 and rshunt at 1 TOhm. The same decks ran through with the trapezoidal rule at a third of the CPU time (112 s against about 300 s for the 1 ms train at tt). At tt both methods gave the same baseline shift (2.82 mV) and undershoots 0.26 mV apart, and the leakage step at fast_cold restored in 14.9 us. The two benches without the logic now integrate by the trapezoidal rule; the benches with hc_ctrl keep gear, which ran through in every sign-off run. The cause at IN was not found.
