# Chain model

`model/hc_chain.va` is a continuous-time Verilog-A model of the analog chain from the injected charge to AOUT, HITL and HITH. `make model` compiles it with OpenVAF into `build/model/hc_chain.osdi`, which the sign-off loads through `[spice] osdi`. The model has no parameter of its own that matters: every bench that uses it first runs short transistor simulations of the blocks at the corner being judged and fits the parameters to them (`benches/model_blocks.py`, fits in `hoardcount.model_fit`). Every figure of the agreement and model benches therefore comes from the model with parameters taken from the schematic blocks (hc_rc_out and hc_holder extracted) at that corner, except the figures named "chain" or "noise", which come from the transistor chain.

## Equations

The state variables are voltages on internal nodes. Q is the injected charge, taken as `-cinj * V(q)` so that the benches drive the model with the same falling voltage step into 100 fF as the transistor benches. VBL, VTHL and VTHH are inputs, and the noise input n is added at the CR stage.

| stage | equation |
|---|---|
| preamplifier step | tau_f dv_s/dt + v_s = gpa tau_f dQ/dt |
| preamplifier rise | tau_rise dv_pa/dt + v_pa = v_s |
| pole-zero network and CR stage | tau_d dv_cr/dt + v_cr = -kcr tau_d (dv_pa/dt + v_pa / tau_pz) + knoise n |
| first and second integrator | tau_k dv_k/dt + v_k = -g_k v_(k-1) |
| last integrator with the holder | tau3 dV(AOUT)/dt + V(AOUT) = -g3 v_rc2 - h |
| holder | dh/dt = hold_rate hold_clip tanh((V(AOUT) - VBL) / hold_clip) |
| comparator state, low and high | cmp_tau dy/dt + y = tanh((V(AOUT) - trip(y)) / cmp_width) |
| comparator trip point | trip(y) = VTH + (rise + fall)/2 - y (rise - fall)/2 |
| comparator output | HIT = vhigh (1 + y) / 2 |

With tau_pz equal to tau_f the pole-zero network cancels the preamplifier's decay exactly, and the CR output is a CR pulse of charge gain gpa kcr. The holder is one integrator whose rate clips at hold_rate hold_clip, as the slow mode's error amplifier does when its tail current is used up. The comparator state y runs from -1 (low) to +1 (high), so the trip point is VTH + rise on a rising input and VTH + fall on a falling one. OpenVAF's event functions (cross, timer, transition, absdelay) are not used, because they compile but give wrong results in ngspice.

## Parameters

| parameter | meaning | source |
|---|---|---|
| cinj | injection capacitor | 100 fF, as in every channel bench |
| gpa, tau_f | preamplifier step gain in V/C and its initial decay | fit of the preamplifier output over the first 0.5 us after a 5 fC step (block run blocks_front) |
| tau_pz | pole-zero zero | set to tau_f, because Mpz is made of Mf units |
| kcr, tau_d, tau_rise | charge gain of the CR stage, its decay, and the rise of preamplifier and CR stage together | fit of the CR output to the injected charge over 3 us, kcr = fitted gain / gpa (blocks_front) |
| g1, tau1, g2, tau2, g3, tau3 | gain and time constant of each integrator | fit of each output to its input pulse, each stage loaded by the next input resistor (blocks_shaper) |
| hold_rate | slow-mode holder rate at AOUT (1/s) | exponential settling of AOUT after a 3 mV input step to the last integrator with the holder in its loop (blocks_holder) |
| hold_clip | error at which the holder's rate clips | slew of AOUT after a 50 mV input step, divided by hold_rate (blocks_holder) |
| low_rise, low_fall, high_rise, high_fall | comparator trip points against VTHL and VTHH | ramps up and down through thresholds of 0.40 and 0.60 V at trim code 4 (blocks_shaper) |
| vhigh | HIT high level | the corner's supply |
| cmp_tau, cmp_width | comparator delay and transition width | fixed at 10 ns and 0.2 mV |
| knoise | gain of the noise input | fixed at 1, the source is sized instead |

The preamplifier's feedback decay is not exponential for a 5 fC step, because Mf's current and so its resistance change as the step decays. The fit therefore covers only the first 0.5 us, and the model's tau_f is an initial decay. Mpz copies Mf's behaviour and the CR output of the transistors shows no tail, which is why tau_pz is set to tau_f. The decay and the rise of the CR output are two real poles that can trade places with the gain scaled, so the fit calls the longer one tau_d. Where the two are close, the split between tau_d, tau_rise and kcr is therefore not that of the circuit's elements, while the pulse shape and the product gpa kcr are.

The block runs are three decks of the schematic blocks with their own hc_bias, each at the corner's models, supply and temperature: blocks_front (hc_csa and hc_cr with the detector, 8 us), blocks_shaper (the three integrators driven from ideal sources above VCM and both comparators on ramps, 8 us) and blocks_holder (hc_rc_out with hc_holder in its slow mode, 34 us). A fit that leaves more than 5 % rms of the response's peak stops the bench. Together they take about 30 CPU seconds at tt.

## Noise source

The noise input of the model is driven by a seeded `trrandom` Gaussian source held for 5 ns. Its standard deviation is chosen so that the model's output rms equals the transistor chain's output rms at the same corner. The transistor rms is integrated from the `.noise` output density of the chain (10 Hz to 1 GHz, as the noise bench does), and the model's response to its noise input comes from an AC run of the model over the same band. A held sequence of variance s^2 has a one-sided density of 2 s^2 t_s well below 1/t_s, so s = rms / sqrt(2 t_s B), where B is the integral of the squared response. The model's noise shape is that of white noise through the CR stage and the integrators, so only the rms, and not the density at each frequency, matches the transistors.

## Benches

| bench | what it runs | figures |
|---|---|---|
| agreement | the block runs, then one 5 fC hit on the model and on the transistor chain (detector 0.6 pF and 4 nA, 100 fF injection, holder in its slow mode) | peak_error_pct (model against transistors), model_gain_mv_per_fc, chain_gain_mv_per_fc, peaking times, every fitted parameter |
| model | the block runs; the transistor chain's `.noise` and 1 fC pulse; a 100 kHz Poisson train of 400 hits of 5 fC on the model, low threshold at VBL plus half the model's 5 fC peak, high threshold at VBL plus 1.5 times the peak; a threshold scan of 21 thresholds over 3.5 sigma each side of the peak, 120 counted pulses of 5 fC at each, one model instance with its own noise source per threshold | lost_pct, scan_enc_e, noise_enc_e, scan_enc_error_pct and the figures behind them |

The Poisson train runs without the noise source. Its hits are counted as hc_ctrl counts them, a HITL pulse during which HITH never rose. In the threshold scan the first 10 of 130 pulses, 5 us apart, are not counted, because the holder's undershoot shifts the baseline until it settles. The scan's centre is the mean noiseless peak of the counted pulses. The counted fractions are fitted with an erf S-curve, and ENC is its sigma divided by the model's gain at 5 fC. Both benches use fixed seeds (the Poisson train numpy's generator with 20261222 unless SIGNOFF_SEED is set, the noise sources ngspice's seed option with the same number).

Given rates in Hz as arguments, `benches/model.py` runs the count loss alone: the block runs, the model's noiseless 5 fC response, and then the Poisson train above at each rate, with the same seed and thresholds. It prints lost_pct and counted for each rate, with the rate in kHz in the name (lost_pct_10khz). The sweeps bench model_rates runs it at 10, 20, 50, 100, 150, 200 and 300 kHz for the count-loss curve of `make plots`, on the schematics of hc_holder and hc_rc_out. The model bench also writes each scan threshold and its counted fraction to `model_scan_counts.txt` in its run folder.

## Results

The figures below come from the agreement and model benches of the sign-off run made by `.ci/run` on a clean clone on 2026-12-22. ENC from `.noise` is the schematic estimate, the scan ENC is the model's. Run one corner at a time with `signoff sim`, the agreement bench takes about 40 s and the model bench about 110 s of CPU time.

| figure | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| model peak against the transistors at 5 fC (%) | at most 5 | 0.47 | 1.28 | 0.32 | 2.15 | 0.46 |
| model gain at 5 fC (mV/fC) | 32 to 48 | 41.24 | 37.99 | 44.85 | 36.74 | 46.42 |
| transistor chain gain at 5 fC (mV/fC) | | 41.05 | 37.51 | 44.71 | 35.96 | 46.63 |
| model peaking time (ns) | | 487 | 578 | 417 | 622 | 381 |
| transistor chain peaking time (ns) | | 498 | 582 | 431 | 629 | 392 |
| worst block fit residual (% rms of the peak) | | 2.07 | 2.10 | 2.10 | 2.52 | 1.72 |
| counts lost, 100 kHz Poisson train of 400 hits (%) | stretch, at most 10 | 9.75 | 12.0 | 8.75 | 13.25 | 8.25 |
| ENC from the threshold scan on the model (e) | | 225 | 228 | 228 | 257 | 202 |
| ENC from .noise on the schematic (e) | | 217 | 215 | 224 | 251 | 190 |
| scan ENC against .noise ENC (%) | at most 15 | 3.6 | 5.7 | 1.7 | 2.6 | 5.9 |
| scan sigma and its fit error (mV) | | 1.49 +- 0.04 | 1.39 +- 0.03 | 1.64 +- 0.06 | 1.52 +- 0.04 | 1.50 +- 0.05 |

The scan's sigma lies 2 to 6 % above the transistor output rms at every corner, which is more than the fit error alone. The peaks of the counted scan pulses spread by up to 0.8 mV (slow_hot), a part of sigma, because the slower holder has not fully settled after 10 pulses. The count loss misses the stretch limit at the slow corners, where the longer pulse keeps HITL high longer and more hits pile up. It is a property of the shaping time and the holder, which are the transistor design's, and the model only reports it.

The planted fault `csa_feedback_cap` types the side of the preamplifier's feedback capacitor Cf as 7.165 um instead of 8.165 um. The preamplifier's charge gain rises by 14 % with the 20 units of Cpz unchanged, and the model gain at fast_cold reads 52.95 mV/fC against its limit of 48 (agreement bench at fast_cold on a patched copy, run once outside the sign-off before the stage fits were reworked; the model still agrees with the patched transistors within 0.03 %). The planted fault `csa_feedback_cap` is that slip, and `spec:model_gain` must fail with it.

## Limits of the model

- The holder's settling mode, power-down, PRST and the QUIET window are not modelled. The model runs in the slow mode only.
- The holder's own offset is not modelled, so the model's baseline sits at VBL exactly.
- The comparator delay and transition width are fixed values, not fitted.
- The preamplifier's output is linear in charge, so the model does not show the preamplifier's slow nonlinear decay or the small nonlinearity of the gain bench.
