# Hand-back step from the mirror's gate charge

With the error amplifier's mirror at 2/32 um, the handback bench gave a step of -11 mV at tt and an error of 27 mV at 10 us. When FAST drops the tail from 0.8 uA to 25 nA, the mirror diode's gate falls by about n UT ln 32, and the mirror copies the charge that leaves its gate capacitance out of CH. A 0.5/8 um mirror (4 um2) took the step to -1.6 mV.

At fast_hot the step then turned to +3.5 mV. The cascode replica settles in nanoseconds while the diode needs about 1 us at the slow current, so the cascode gate fell first and the mirror output went into triode for a while. A 100 fF capacitor on the cascode gate slows the replica to the diode's pace.

What is left is the diode's charge, about 11 fC, which a 9 fF capacitor from FAST's inverter to CH puts back. The handback bench then gave steps of -0.4 to +1.1 mV at tt, slow_cold and fast_hot and a worst error of 2.2 mV in 30 samples at each. Its first layout added 45 fF of wiring on the diode node and 120 fF on the cascode gate, which brought the worst error to 3.0 mV; the redrawn core (note on the holder's hand-back in layout) keeps those nodes short.
