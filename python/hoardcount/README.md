# hoardcount measurements

The package turns the files that the benches' ngspice runs write into the figures of the specification. Raw files are read whole and checked against their own header, so a run that stopped early or a file that was damaged raises an error instead of giving a short trace. Every function takes plain numpy arrays in SI units unless its argument name gives another unit.

Install it from the project root with `python3 -m pip install -e '.[test]'` and run its tests with `python3 -m pytest -q tests`.

## Errors

| class | raised when |
| --- | --- |
| `HoardcountError` | base class of the two below |
| `RawFileError` | a file is missing, empty, truncated, garbled or has no points. The message starts with the file name, and `path` and `reason` are attributes. |
| `MissingVariableError` | a plot has no variable of the name asked for (subclass of `RawFileError`) |
| `MeasurementError` | an input holds NaN, is too short, misses the window searched, or gives no figure |

## Reading simulator output

| function | returns |
| --- | --- |
| `read_raw(path)` | list of `Plot`, one for each plot in a raw file written by `write` (binary or ascii, real or complex) |
| `read_plot(path, plotname=None)` | the only plot of the file, or the one plot whose name contains `plotname` (such as `"Integrated Noise"`) |
| `read_wrdata(path, names=None, *, complex_values=False, single_scale=False, scale_name="scale")` | a `Plot` from a `wrdata` table |

A `Plot` has `path`, `title`, `plotname`, `is_complex`, `variables` (name to array, scale first), `types`, `names`, `scale_name`, `scale` and `points`. `plot["v(out)"]` returns one array and raises `MissingVariableError` for a name it lacks. Names are matched without regard to case, and `out` finds `v(out)` as well as the reverse. The scale of an AC plot is real, and its other variables are complex.

A binary plot must hold exactly the number of points that its header gives, and an ascii plot must also number each point in order and end its last line. A `wrdata` table written with `wr_vecnames` set is laid out from its name line. Without that line the vector names and the options it was written with must be given.

## Pulse figures

| function | returns |
| --- | --- |
| `baseline(time, values, before, start=None)` | mean of the samples with `start <= time < before` |
| `peak(time, values, polarity="positive", baseline=0.0, start=None, stop=None)` | `(amplitude, peak_time)` of the extremum between `start` and `stop` |
| `peaking_time(time, values, injection, polarity="positive", stop=None)` | time of the peak after `injection`, less `injection` |
| `measure_pulse(time, values, injection, polarity="positive", stop=None, baseline_start=None)` | `Pulse(baseline, amplitude, peak_time, peaking_time)`, the baseline taken before `injection` and the peak after it |

`polarity` is `"positive"` or `"negative"`, and the amplitude is positive for a pulse that goes that way. The extremum is found on a cubic spline through the seven samples around the largest one, which gives the peaking time of a CR-RC3 pulse to better than 1 ns on a 10 ns grid. An extremum on the edge of the search window raises, because the peak is then not resolved.

| function | returns |
| --- | --- |
| `undershoot(time, values, level, injections, stop, search=3e-6)` | `Dip(depth, time, pulse)`, the lowest point of a positive pulse train under `level` outside its pulses |
| `settling_time(time, values, final, tolerance, start)` | time from `start` until the trace stays within `tolerance` of `final` to the end of the record |

`undershoot` leaves each pulse out up to its own peak, found within `search` of its injection, and looks from there to the next injection (the last pulse to `stop`). Past its peak a pulse lies above the baseline that it rides on, so it can only make the dip smaller, and a dip in the rise of the pulse is never counted. `depth` is positive below `level` and zero when the trace never goes under it, `time` is the time of the lowest sample, and `pulse` is the number of the pulse (from 0) whose window holds it. A trace that does not cover the first injection to `stop` raises.

`settling_time` interpolates the entry into the band between the last sample outside it and the next one. It raises when the trace is still outside the band at its last sample, so a trace that never settles gives no figure.

## Gain, linearity and noise

| function | returns |
| --- | --- |
| `fit_linearity(charge, peak)` | `Linearity(gain, intercept, nonlinearity_percent, worst_charge, residuals)` |
| `enc_electrons(noise_rms_volts, gain_volts_per_coulomb)` | ENC in electrons rms |
| `enc_electrons_from_mv_per_fc(noise_rms_volts, gain_millivolts_per_femtocoulomb)` | the same for a gain in mV/fC |
| `volts_per_coulomb(gain_millivolts_per_femtocoulomb)` | the gain in V/C (`MILLIVOLT_PER_FEMTOCOULOMB` is 1e12) |
| `integrated_rms(frequency, density)` | rms of a noise density in V/sqrt(Hz) over the frequencies given |

The line is a least-squares fit (`scipy.stats.linregress`), and `gain` is its slope in the units of peak per unit of charge. The nonlinearity is the largest absolute residual over the points, as a percentage of the fitted peak at the largest charge. ENC is the output rms noise divided by the gain and by the elementary charge.

## Worst case and threshold scans

| function | returns |
| --- | --- |
| `pick_worst(values, sense)` | `Worst(value, item, ties)` for a mapping of item to value or a sequence (items are indices) |
| `scurve(threshold, mean, sigma, direction="falling")` | counted fraction of an erf S-curve |
| `fit_scurve(threshold, fraction, direction="falling")` | `Scurve(mean, sigma, mean_error, sigma_error)` from `scipy.optimize.curve_fit` |

`sense` must be given as `"largest"` or `"smallest"`. A NaN raises `MeasurementError`, and when several items share the worst value all of them are listed in `ties` and a `TieWarning` is issued.

A falling S-curve counts every pulse at thresholds well below its mean, as in a threshold scan over pulses of one charge. The scan must cross half the counts and must run in the direction asked for, otherwise `MeasurementError` is raised.

## Chain model parameters and counting

| function | returns |
| --- | --- |
| `fit_integrator(time, stimulus, response, start, stop)` | `StageFit(gain, tau, second_tau, residual_pct)` of an inverting stage, response = -gain / (1 + s tau) * stimulus |
| `fit_charge_step(time, charge, response, start, stop, inverting=False)` | `StageFit` of response = gain s tau / ((1 + s tau)(1 + s second_tau)) * charge, gain in V/C and negated when inverting |
| `fit_recovery(time, values, start, stop)` | `Recovery(tau, amplitude, final)` of an exponential settling |
| `slope(time, values, start, stop)` | least-squares slope in units per second |
| `edges(time, values, level)` | arrays of the rising and of the falling crossings of level |
| `trip_points(time, stimulus, output, level)` | stimulus at the output's rise and at its fall, for a ramp up then down |
| `window_pulses(time, low, high, level)` | `(rise, fall, counted)` of each low pulse, counted when high did not rise during it |
| `count_window_hits(time, low, high, level)` | the number of counted low pulses |
| `counted_fraction(time, low, injections, window, level)` | share of the injections followed by a rising edge of low within window |
| `lost_percent(injected, counted)` | 100 (injected - counted) / injected |
| `noise_sigma(rms_target, frequency, transfer, sample_time)` | standard deviation of a held white source that gives rms_target through transfer |

Stimulus and response are given from their own baselines. The stage fits run a least-squares fit of the linear system on a uniform grid of the window, started from moment estimates and from spreads of them, and raise `MeasurementError` when the response has the wrong sign, when the fit leaves more than 5 % rms of the response's peak, or when the window lies outside the record. `window_pulses` raises when a low pulse is cut by an end of the record.

## Icarus testbench summaries

| function | returns |
| --- | --- |
| `logic.read_bench_summary(text)` | `BenchSummary(checks, failures)` from the output of hc_ctrl's self-checking testbench |
| `logic.read_reset_summary(text)` | `ResetSummary(checks, unknown_bits, wrong_values)` from the output of the reset test |

Each testbench ends with one summary line and prints a line starting with `FAIL` for every failed check. A missing, repeated or unreadable summary line, a summary with no checks, and a failure count that differs from the number of `FAIL` lines raise `MeasurementError`.
