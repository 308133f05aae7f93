# Hit inside the QUIET window during the settling mode

A 0.4 fC hit 1.0 us before the quiet run's FAST fall (wakeup bench, case subwindow) peaks at 15 to 18 mV over the corners. The QUIET window is referred to VBL and must be wider than the holder's own offset, so the peak stayed inside it, QUIET never fell, and the settling loop handed a displaced CH to the slow loop. The sign-off run of 2026-12-22 gave 2.7 (fast_hot) to 6.5 mV (slow_hot) at 10 us after the enable edge, against 3 mV wanted.

The designs tried add a rise edge to hc_holder that compares AOUT with its own average, which sits at the holder's settled level whatever its offset. Its output gates QUIET together with the window. In DC the average equals AOUT, so the window's edges and the offset figures are unchanged. The designs below were run with a quick deck of the case (the channel at its operating points with FAST dropped by a source, schematic of hc_holder, no freeze) and the wakeup bench (extracted hc_holder, with hc_ctrl). Errors are AOUT's distance from the slow loop's equilibrium at 10 us.

1. Average through a 0.15/40 um NMOS onto a MOS gate, 7:6 pair with 1 uA, mirror output into a full-size replica of the diode. QUIET never fell at tt and slow_hot (4.75 and 3.61 mV). The replica's gate made the mirror output too slow, and the average sat 2.3 mV above AOUT (the replica's gate slowed the mirror output, and the resistor's gate current pulled the average up).
2. A minimum inverter on the mirror output in place of the replica. QUIET was low with no hit, since the output rests below the inverter's threshold.
3. A 2/1 um replica at the diode's density, average onto 1 pF MIM. The deck saw the hit at tt (0.81 mV), slow_cold (0.34 mV), slow_hot (0.50 mV) and fast_cold (0.51 mV), but not at fast_hot (3.20 mV), where the resistor's gate current put the average 8.8 mV high.
4. A 0.15/10 um resistor with 2 pF. The hit was seen at slow_hot (0.69 mV) and fast_hot (0.21 mV), but a 0.15 um device fails DRC.
5. A 0.3/20 um resistor with 2 pF, about 1 us. The deck gave 0.10 to 0.93 mV at the five corners, and the wakeup bench at tt gave 0.49 mV (wake-up 7.17 us). At slow_hot the quiet case failed with 7 FAST falls, because the 1 us average lagged the last of the settling approach.
6. A 0.3/10 um resistor, about 0.5 us. The quiet case at slow_hot handed back once (wake-up 9.23 us) and the subwindow case gave 0.60 mV there, but at tt the drawn holder missed the hit (4.41 mV), where the 7:6 pair's trip was too high.
7. As 6 with an 8:7 pair on a 2 uA tail. The quick deck gave 0.01 to 1.45 mV at the five corners, with QUIET low for 220 to 460 ns. The wakeup bench gave 0.75 mV at tt and 0.72 mV at slow_hot, with wake-ups of 7.17 and 9.38 us in the quiet case. Its case handback_hit gave 2.89 mV at tt and 9.11 mV at slow_hot.

Design 7 met the case at tt and slow_hot, the two corners where the wakeup bench was run, and the holder still signed off on its own (DRC, LVS, its own row) with QUIET high in all 30 hand-back samples at tt. It was not adopted. In 30 mismatch samples at slow_cold its rise edge trips as little as 0.7 mV over the average (2.2 to 7.4 mV elsewhere), against 1.3 to 1.6 mV rms of output noise at the five corners (noise bench), so such a channel would take noise for a hit and delay its hand-back up to the time-out. The transient benches are noiseless and cannot show this. The detector also adds about 0.45 pF on AOUT and 3 uA, and the wakeup bench was not run at the other three corners. A rise edge with a trip well above the noise under mismatch, and a noise-driven transient of the hand-back, are needed before it can go in. The design is kept on the branch h4-quiet of the project repository.
