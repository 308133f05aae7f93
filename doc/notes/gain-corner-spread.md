# Gain spread wider than its budget

The design budget for the peak gain is 36 to 46 mV/fC at the five corners, a ratio of 1.278 between its ends. The gain testbench gives 35.8 mV/fC at slow_hot and 46.4 mV/fC at fast_cold, a ratio of 1.295, so both ends lie about 0.6 % outside the budget while staying well inside the specification's 32 to 48 mV/fC. The first cut had 1.327 (35.8 to 47.5).

Most of the spread is fixed by the kit. The charge reaches a voltage on Cd, so the gain follows 1/C of cap_cmim, which is 0.9 times nominal at bcs and 1.1 times at wcs, a ratio of 1.222 by itself. Of the rest, heating single blocks by 78 K at tt (trise on their devices, in copies of the noise deck on an intermediate netlist) showed about 1.1 % from the transistors of hc_rc_out, 0.7 % from those of the two hc_rc stages and 0.2 % from the preamplifier, and moving single blocks from 1.08 to 1.2 V showed 0.4 % each for the preamplifier and hc_rc_out. The rppd temperature coefficient cancels between Rd and the integrators.

What was in reach went into the design: the shaper tails no longer starve at 1.08 V (design note on the wide PMOS fingers), the amplifiers of hc_cr and hc_rc have about 2.4 times their first bandwidth, and the preamplifier keeps its cascode saturated at slow_hot. The gain was then centred between the budget's ends with the gain of the second integrator. Closing the last 1.3 % needs hc_rc_out, which is drawn as it stands, or a gain element that tracks the MIM corner.
