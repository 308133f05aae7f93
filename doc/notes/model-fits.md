# Chain model fits and scan

| symptom | cause | fix |
|---|---|---|
| the preamplifier fit of the model's block run left 5.2 % rms of the step, over the limit of 5 % | for a 5 fC step Mf carries far more than its 2 nA, so its resistance changes as the step decays, and the preamplifier output falls as a ramp at first and undershoots its baseline by 2 mV after 6 us | the preamplifier is fitted over its first 0.5 us only (2 % rms), and the charge gain and decay of the CR stage are fitted from the injected charge to the CR output, which shows no tail because Mpz copies Mf. The model's pole-zero network cancels exactly |
| the same fit over 0.6 us left 14 % rms while 0.5 us left 2 % | the least-squares fit started from a decay guess of the window length and stopped in a local minimum | each stage fit also starts from spreads of its moment estimates (0.3 to 10 times the decay) and keeps the best |
| the first threshold scan on the model counted only the first pulse at every threshold | with pulses 5 us apart the slow holder's undershoot lowers the baseline by about 7 mV over the first pulses, so the thresholds set from a lone pulse's peak sat above every later peak | the first 10 of 70 pulses are not counted, and the scan is centred on the noiseless peaks of the counted pulses from a run of the same train |
| the block runs took 93 CPU seconds at tt | one deck held the integrators, the comparators on 18 us ramps and the holder's 38 us settling, all at a 10 ns step limit, and each fit ran lsim | the holder has its own 34 us deck at a 50 ns step limit, the comparator ramps last 6 us, and the fits filter on a uniform grid with the bilinear transform; 30 CPU seconds |
