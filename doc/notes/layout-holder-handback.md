# Hand-back step from the wiring of the first holder layout

The first drawn hc_holder put each row over its own channel and joined every net that two channels carry on metal 3 lines left of the rings. With that layout in the channel, the hand-back bench without mismatch (`signoff sim` of a copy of the channel configuration that gave hc_holder its `layout` and `parasitics = "c"` and listed the handback deck once more without samples) gave a step of -3.1 mV and an error of -1.35 mV at tt, against a step of 0.04 mV and an error of -0.12 mV on the schematic. At fast_hot the error was -1.74 mV against 0.79 mV. With mismatch, the worst of 30 samples at tt was 3.0 mV, at the limit of the wakeup_mismatch row.

The extraction had put 45 fF of wiring on e1 and 120 fF on rc. The charge on the mirror diode's node falls with the tail at the hand-back and is taken from CH, and the 9 fF of xccomp is sized for the diode's gate charge alone. The replica's pace is set by the 100 fF of xcrc, and the wiring on rc added more than that. The same bench on copies of the extracted netlist with the capacitance of some nets left out gave an error at tt of -0.37 mV without that of e1 and -0.08 mV without those of e1 and rc. Leaving out rc alone, ch alone, m2 with rm, or ts with tf and rf moved the error by 0.15 to 0.36 mV.

The layout now has a core where the mirror row faces the error pair across one channel. The error pair is BAAB, so both e1 drains meet in the middle over the mirror pair's e1 column. The tails sit in the row above the error pair, with ts, tf, rf and rc crossing that row on metal 3 where it has no pins, and xcrc sits above the replica tail. The extraction then gives 8.5 fF on e1 and 26 fF on rc, and the error without mismatch is -0.34 mV at tt, 0.60 mV at slow_cold and 0.11 mV at fast_hot. The worst of 30 samples is 2.22, 1.83 and 2.29 mV at those corners.
