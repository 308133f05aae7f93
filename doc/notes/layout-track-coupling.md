# Coupling between oa, x2 and SUM in the first hc_rc_out layout

The first drawn hc_rc_out put the metal 2 tracks in net order. In its capacitance extraction (`signoff extract signoff/hc_rc_out.toml`) oa coupled to x2 with 21 fF, SUM to oa with 9.6 fF and OUT to SUM with 5.8 fF. The tracks of oa and x2 ran side by side in both channel halves, under the resistor row and on the spine, and SUM ran beside oa on the spine. The SUM couplings act as extra feedback capacitance of the integrator, in parallel with the 389 fF of cf (about 4 %), and the oa to x2 coupling bypasses the nulling resistor of the Miller loop.

The track order now keeps these nets apart. Each sits beside a supply-like or static net (EN, enb, IB, pb, VCM) or a resistor link, and the spine lines are 1.5 um apart. The same extraction then gave 4.9 fF from oa to x2, 3.7 fF from SUM to oa and 3.8 fF from OUT to SUM. Most of what is left comes from the capacitor plates, whose bottom plates lie 1 um apart.
