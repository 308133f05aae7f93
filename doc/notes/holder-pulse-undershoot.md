# Undershoot after a pulse

An isolated 5 fC pulse is followed by an undershoot of 14.2 mV at tt and 21.4 mV at fast_cold (6 to 9 % of the peak), in proportion to the charge. The slow loop integrates the whole pulse, so it acts as a high-pass on it: the pulse's area (about 129 mV us at tt) times 2 pi times the slow unity-gain frequency (19 kHz) gives 15 mV. The wanted figure is 2 mV (1 % of the peak) at every corner, which a linear slow loop meets only below about 2.5 kHz.

The attempts below were run on the pileup train at tt, on the schematic of hc_holder with the wide error pair of the wake-up redesign (slow unity-gain frequency 28 kHz at tt), for 300 us after the first pulse. The figure is the largest distance of AOUT below its baseline before the first pulse, between 2 and 10 us after it.

| attempt | what the holder does | undershoot at tt | run |
|---|---|---|---|
| 1 | slow tail cut by a PMOS switch while AOUT is above the upper QUIET edge, 1.6 nA trickle left for a baseline that really steps up | 3.6 mV | gear stopped with 'timestep too small' at IN about 1 us after a hit at tt, fast_cold and slow_hot; trapezoidal integration ran through |
| 2 | as 1 with the slow tail at 6 nA | 2.0 mV | trapezoidal |
| 3 | as 1, and the mirror output disconnected from CH above the edge, with a 1 nA sink switched onto CH in its place | 0.1 mV at the first pulse, then the baseline ran away | both methods stopped at IN |
| 4 | no cut, slow tail at 1.6 nA (1.1 to 3.6 kHz) | not run | the slow loop's DC gain at fast_hot fell to 6 dB and its equilibrium moved 34 mV from VBL (handback bench) |
| 5 | no cut, slow tail at 12.5 nA | not run | DC gain at fast_hot 23 dB, mode shift 4.9 mV there (handback bench) |

With the tail cut, what remains is the charge of the mirror diode: when the tail stops, the diode's gate falls by about n UT ln 16 and the mirror takes that charge (some 8 fC) out of CH, which the run showed as a 0.7 mV drop of CH while the tail was cut. Disconnecting the mirror output removes it, but then nothing pulls CH down while AOUT stays above the window, and the sink that stood in for the trickle was not sized correctly in the one run made.

The cut also stopped every gear run of the train about 1 us after a hit, as AOUT re-entered the window, with the trouble reported at IN or the detector diode. Without the cut the same deck ran 300 us with gear. The cause was not found. The options rshunt, gmin, a larger itl4, a detector of ideal current and a slower gate did not cure it. Trapezoidal integration did for attempts 1 and 2, and so did gear with abstol=1e-13 and chgtol=1e-16 for attempt 1, at twice the CPU time; both gave the same baseline within 0.1 mV over 300 us.

The holder as built keeps the linear slow loop at 25 nA. The undershoot row stays in the pending list. A cut that keeps the mirror biased (for example the error pair's AOUT input switched to a held copy of the baseline) and the numerical stop are where the next attempt starts.
