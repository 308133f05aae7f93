# Stage fits that depended on the scipy release

The unit tests of the model's parameter fits passed in the working venv (scipy 1.17.1) and two of them failed in the fresh venv of a clean clone (scipy 1.18.1): the inverting charge step gave 28.7 instead of 30 V/pC, and the step whose rise is longer than its decay gave a decay of 85 instead of 100 ns. The same synthetic response went into both, so the fit itself had moved.

The cause was the response that the fit compares with the record. It was computed by scipy's bilinear transform through the state space, which loses precision for these polynomials (scipy warned of matrices with a reciprocal condition of 1e-21). The residual was therefore rough at the scale of the optimiser's finite-difference steps, the trust region collapsed, and least_squares stopped on its step tolerance after about 25 evaluations, far from the minimum and at a point that changed with the release.

The bilinear transform is now written out on the polynomial coefficients, in grid steps. Every start of the fit now ends at the same minimum, and the three charge-step tests give the same figures to five digits with both scipy releases. The block fits of the sign-off benches move with it. In `signoff sim signoff/hoardcount.toml agreement` the preamplifier's initial decay at tt went from 1871 to 2306 ns and the model's peak error from 0.26 to 0.47 % (1.78 to 2.15 % at slow_hot), which is the fit now at its least-squares minimum over the first 0.5 us.
