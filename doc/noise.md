# Noise testbench

The noise testbench (benches/noise.sp with benches/noise_post.py) gives the equivalent noise charge of the channel as a schematic estimate from a small-signal noise analysis. It is the bench behind the ENC row of the hoardcount specification and prints each contributor at every corner, as finding R5 of the design review of the channel plan asks. The channel is set up as in the gain testbench, with EN high, PRST and FAST low, trims at code 4 and the detector model of 0.6 pF whose 4 nA of leakage is a reverse-biased diode, so it carries its 2qI shot noise.

## Method

The deck runs `.noise` at AOUT from 10 Hz to 1 GHz with 20 points per decade. The input reference is the charge source, which has no bearing on the output noise. Because the points-per-summary argument is 1, the density plot (noise1) also holds the output density of every device and of every noise source inside it. A transient in the same deck then injects 1 fC (a 10 mV falling step into 100 fF) and the peak of the pulse at AOUT gives the gain.

ENC is the output noise, integrated over the band with the trapezoidal rule, divided by the peak gain in V/C and by the elementary charge. Each contributor is computed in the same way from the summed densities of its devices, where a device is assigned to a group by its instance path.

| figure | devices |
| --- | --- |
| enc_detector_e | detector diode |
| enc_mf_e | xcsa.xmf0 and xmf1 |
| enc_mpz_e | xcsa.xmpz0 to xmpz39 |
| enc_csa_e | the rest of hc_csa, including its bias mirrors and the replica |
| enc_rd_e | xcr.xrd |
| enc_cr_opamp_e | the rest of hc_cr |
| enc_rc1_resistors_e | xrc1.xrin, xrc1.xrf |
| enc_rc2_rc_out_resistors_e | xrc2.xrin, xrc2.xrf, xout.xrin, xout.xrf |
| enc_other_opamps_e | the rest of xrc1, xrc2 and xout |
| enc_holder_e | hc_holder |
| enc_bias_e | hc_bias |
| enc_comparators_e | both comparators |
| enc_wire_loads_e | series resistance of the estimated wire loads |
| enc_bench_e | bench reference mirror, 10 kOhm reference resistors, 50 Ohm charge source |

Mf is also split by the kind of noise source. enc_mf_channel_e sums the idid, igig and ididedge sources of the Mf units, enc_mf_flicker_e their flicker sources, and mf_channel_over_shot is the power ratio of Mf's channel noise to the detector's shot noise. Because Mf carries the detector's current, that ratio would be 1 for a device with exactly 2qI of channel noise.

The post script fails with a message when a file is missing or cut short, when a measurement fails, when a device falls in no group, or when any figure is not finite. It also fails when the corner or supply that the deck saw is not the one asked for, when a block is not simulated as transistors, when the power extrapolated beyond the band exceeds 1 % (printed as noise_tail_pct), when its own integral differs from ngspice's onoise_total by more than 2 %, when the groups do not add up in quadrature to the total within 1 % (printed as enc_sum_check_pct), when the sources of an Mf unit do not add up to its density, or when the detector, Mf, Rd or integrator resistor groups make no noise.

## ngspice and model behaviour

The following points hold for ngspice 45 with the PSP and r3_cmc OSDI models of the PDK.

- A `save` ahead of `noise` makes ngspice abort the noise analysis, so the deck saves its transient vectors only after the noise run.
- The integrated plot (noise2) gives wrong per-device totals for OSDI devices (they repeat an input-referred value), while its per-source entries and onoise_total are right. The testbench uses the densities of noise1 only.
- r3_cmc names its sources with spaces ("body thermal noise") and PSP has two sources named "flicker". The post script makes these names unique in a copy of the raw header before reading it with the project's reader.
- PSP puts the part of the channel noise that is correlated with the induced gate noise on its gate-noise node, and ngspice lists it as igig. At the frequencies of the shaper, igig therefore follows the drain spectrum and belongs with idid.
- The PMOS model card of the PDK sets the thermal noise coefficient fnto to 1.85 (1.0 for the NMOS). A PMOS in weak inversion thus makes 1.85 times 2qI of channel noise whatever its size, and the factor falls only with the inversion level.
- On a separate deck at typical 27 C, wcs -40 C and bcs 105 C, the density of an rppd resistor (l = 192 um, w = 0.5 um) matched sqrt(4kTR) with R taken from its DC current, and the detector diode matched sqrt(2qI), both to better than 1e-6.

## Results

The figures below come from the noise bench of the sign-off run made by `.ci/run` on a clean clone on 2026-12-21, on the schematic of the signal path with the drawn holder and last integrator extracted. The design budget is 270 e at every corner, under the specification's 300 e, so that mismatch, extraction and the crossings between corners have room.

| figure | tt | slow_cold | fast_hot | slow_hot | fast_cold |
| --- | --- | --- | --- | --- | --- |
| enc_e | 215.8 | 214.3 | 222.9 | 249.2 | 189.6 |
| enc_detector_e | 105.6 | 115.3 | 96.3 | 117.8 | 94.2 |
| enc_mf_e | 124.8 | 128.1 | 122.7 | 140.1 | 110.1 |
| enc_mpz_e | 28.6 | 29.2 | 28.5 | 32.4 | 25.2 |
| enc_csa_e | 62.1 | 50.3 | 79.2 | 75.6 | 52.1 |
| enc_rd_e | 48.8 | 45 | 52.5 | 58.3 | 40.6 |
| enc_cr_opamp_e | 31.2 | 28.5 | 34.4 | 39.9 | 24.4 |
| enc_rc1_resistors_e | 30.5 | 28.1 | 32.8 | 36.3 | 25.4 |
| enc_rc2_rc_out_resistors_e | 26.7 | 24.6 | 28.8 | 31.8 | 22.3 |
| enc_other_opamps_e | 70.9 | 66.3 | 76.4 | 88.9 | 56.9 |
| enc_holder_e | 55.5 | 50.7 | 58 | 57.2 | 57.6 |
| enc_bias_e | 40.2 | 35.8 | 48.3 | 50.5 | 35.6 |
| enc_comparators_e | 4.6 | 4.6 | 4.7 | 5.6 | 3.9 |
| enc_bench_e | 20.8 | 18 | 29.2 | 27.1 | 19.7 |
| mf_channel_over_shot | 1.4 | 1.23 | 1.62 | 1.41 | 1.37 |

The gain bench of the same run gives a peaking time of 489, 572, 422, 615 and 386 ns at the same corners, in the same order. The six crossings of doc/crossings.md give 201 to 235 e.

## Dominant contributors

At slow_hot, where the peaking time is longest, the parallel noise dominates: Mf 140 e, the detector 118 e, Rd 58 e and Mpz 32 e. Mf carries the detector's current, and its channel noise is 1.2 to 1.6 times 2qI (mf_channel_over_shot), not 1.85 times as in weak inversion, because each of its two units is a 0.15 by 30 um PMOS at 2 nA in moderate inversion. Mpz is 40 such units and adds Mf's noise divided by N = 20. The design note on the channel noise of Mf gives the split that showed the excess.

The shaper counts less than in the first cut because the charge gain ahead of it is higher. Cpz is 20 units of Cf, so 20 times the input charge enters the CR stage, whose Cd of 850 fF gives a charge gain of 2.35 (first cut 1.5). The integrators then need only 1.66 and 1.46, and Rd's noise current, which scales as one over N and over the square root of Rd, fell from 105 to 58 e at slow_hot. The shaper amplifiers run their input pairs at 24 uA (first cut 8 uA).

The largest term that the shaper's own sizes cannot reach is the wideband noise at the output of hc_rc_out. Above 3 MHz the output density is flat up to some 100 MHz, set by the output stage of hc_rc_out and its bias chain (xout.xmpd, xout.xmb0, xout.xmb1, bias.xmo_out and the bench reference), and it adds about 80 e at slow_hot to the groups enc_other_opamps_e and enc_bias_e. Because the total gain is fixed, only a filter on the gate line of the output stage inside hc_rc_out can lower it.

The first runs of this testbench, on the netlist before the bias filters, gave 436, 398 and 497 e at tt, slow_cold and fast_hot. The bias chain that the preamplifier's input-branch source multiplies dominated them, and the design note on the noise of the bias chain gives the fix.
