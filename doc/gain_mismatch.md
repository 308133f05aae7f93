# Peak gain under mismatch at fast_cold

fast_cold (ff, 1.32 V, -40 C, bcs passives) is the corner of the highest gain. Mf and Mpz are built from equal 0.15/30 um units, two for Mf and forty for Mpz, so that the pole-zero ratio, and with it the gain, does not hang on one device's threshold.

`make gain-mismatch` runs the gain bench in 30 fixed-seed mismatch samples at fast_cold (bench gain_mismatch in sweeps/hoardcount_sweeps.toml, every block from its schematic). The run recorded here was made on 2026-12-21 on the signal path as committed; the only difference in that working copy was the width of two reset switches of the preamplifier's gate filter, which are off during the gain bench.

| figure | value |
|---|---|
| peak gain, least of 30 samples | 45.79 mV/fC |
| peak gain, greatest of 30 samples | 46.70 mV/fC |
| peak gain, mean and sigma | 46.36 and 0.24 mV/fC |
| nonlinearity, greatest of 30 samples | 0.036 % |

Every sample lies within the specification's 32 to 48 mV/fC, 1.3 mV/fC under its upper end. The sign-off run, with hc_rc_out drawn and extracted, gives 47.1 mV/fC at the same corner without mismatch.
