# Integrator phase margin at fast and cold

The shaper's integrators (hc_rc) are two-stage Miller amplifiers with a nulling resistor in series with the Miller capacitor. With 5.2 kOhm (5.7 kOhm with wcs passives) and 1 pF, the second integrator had 57.5 deg of phase margin at ff, 1.32 V, -40 C with wcs passives, against 60 deg in the shaper stability row, and its loop crossed at 100 MHz whatever the Miller capacitor.

The cause is the zero of the nulling resistor, at 1/(Cc (Rz - 1/gm6)). At -40 C the second stage's transconductance is high and the wcs resistor is high, so Rz - 1/gm6 grew to a few kOhm and the zero fell below the crossover, where it flattened the loop gain until the pole at the second stage's gate (Rz against the 24/2 um gate) took the phase. A larger Miller capacitor alone moved neither.

The resistor is now 4.7 kOhm, just above 1/gm6 over the range, and the Miller capacitor 1.5 pF, which lowers the crossover to 20 to 65 MHz. A smaller resistor (3.1 kOhm) helped at fast and cold but cost 7 deg at fast_hot, where 1/gm6 is largest and the zero moves towards the right half plane. The stability bench gives at least 78 deg on every shaper stage at the five corners and the six crossings (doc/crossings.md).
