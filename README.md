# hoardcount

hoardcount is a duty-cycled photon-counting channel for one pixel of a CZT detector, on IHP SG13G2. A folded-cascode charge amplifier with PMOS feedback and mirrored pole-zero cancellation feeds a CR-RC3 shaper peaking near 500 ns. A two-speed baseline holder keeps the shaper output on its baseline, two continuous-time comparators with hysteresis and 3-bit trims form the energy window, and the SystemVerilog block hc_ctrl times the wake-up from the clock, sets the holder's mode and counts window hits. The channel is meant for inspection chips that power it only while a part sits under the detector, so it wakes from power-down to a settled baseline within 10 us.

```
 IN ─┬─[hc_csa: Cf, Mf]──[Mpz, Cpz]──[hc_cr]──[hc_rc]──[hc_rc]──[hc_rc_out]──┬── AOUT
     │                                                      ▲                ├─[hc_comparator + trim]── HITL ──┐
  detector                                      correction current           ├─[hc_comparator + trim]── HITH ──┤
  (bench)                                                   └──[hc_holder]◄──┘                                 ▼
                                                  FAST ──►        │ QUIET ─────────────────────────► hc_ctrl ─► FAST, PRST, READY, STATUS, COUNT
                              hc_bias (IBIAS, VCM, constant-gm reference) ─── BIASOK ─────────────────►
```

Every block is a hand-written SPICE subcircuit in `ip/`, on sg13_lv transistors, cap_cmim and rppd, with the reason for each size beside the device. `ip/hc_channel.sp` is the top netlist. The logic is in `logic/`, the testbenches in `benches/`, the measurement package in `python/hoardcount/`.

## Results

All figures below come from the sign-off run `signoff run signoff/hoardcount.toml` made by `.ci/run` on a clean clone on 2026-12-22 (its report is `build/signoff/hoardcount/report.json`). hc_holder and hc_rc_out are drawn, and every channel bench simulates their extracted netlists (capacitance only); the other blocks are schematics with estimated wire loads. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), fast_hot (ff, 1.32 V, 105 C, bcs), slow_hot (ss, 1.08 V, 105 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs).

| row | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|---|
| peak gain (mV/fC) | 32 to 48 | 41.1 | 37.5 | 44.5 | 35.9 | 46.7 | gain |
| nonlinearity, 0.5 to 10 fC (%) | at most 2 | 0.05 | 0.02 | 0.27 | 0.12 | 0.02 | gain |
| peaking time at 5 fC (ns) | stretch, design value 500 | 498 | 582 | 431 | 629 | 392 | gain |
| ENC (e rms), schematic estimate from .noise | at most 300 | 217 | 215 | 224 | 251 | 190 | noise |
| wake-up, enable edge to within 3 mV (us), extracted core | at most 10 | 7.17 | 8.36 | 7.17 | 9.49 | 7.17 | wakeup |
| holder phase margin, slow mode (deg), extracted core | at least 60 | 87.6 | 87.9 | 87.5 | 88.1 | 86.9 | holder_loop |
| holder phase margin, settling mode (deg), extracted core | at least 60 | 79.8 | 79.6 | 80.5 | 82.1 | 78.0 | holder_loop |
| baseline shift, 100 pulses of 5 fC at 100 kHz (mV) | at most 25 | 4.7 | 5.3 | 4.0 | 7.9 | 2.3 | pileup |
| active power (mW) | at most 0.8 at tt | 0.730 | | | | | power |
| power-down current (uA) | at most 2 at tt | 0.091 | | | | | power |
| count errors, whole channel with hc_ctrl | 0 | 0 | 0 | 0 | 0 | 0 | count |
| hand-back error at 10 us, worst of 30 samples (mV), extracted core | at most 3 | 0.91 | 1.53 | 1.29 | | | handback |
| hand-back error at 10 us without mismatch (mV), extracted core, own row | at most 3 | 0.35 | 0.59 | 0.10 | 0.18 | 0.21 | handback |
| preamplifier phase margin (deg) | at least 60 | 109.0 | 109.4 | 107.4 | 111.7 | 106.5 | stability |
| worst shaper stage phase margin (deg) | at least 60 | 88.6 | 92.7 | 82.1 | 87.9 | 86.8 | stability |
| start-up, ramp end to within 3 mV (us) | at most 20 | 8.12 | 11.31 | 8.37 | 18.69 | 8.12 | startup |
| threshold spread after trim, low / high (mV sigma, 30 samples) | stretch, at most 2 | 0.57 / 0.67 | | | | | trim |
| model peak against the transistors at 5 fC (%), model | at most 5 | 0.47 | 1.28 | 0.32 | 2.15 | 0.46 | agreement |
| model gain at 5 fC (mV/fC), model, own row | 32 to 48 | 41.24 | 37.99 | 44.85 | 36.74 | 46.42 | agreement |
| threshold scan ENC against .noise ENC (%), model | at most 15 | 3.6 | 5.7 | 1.7 | 2.6 | 5.9 | model |
| counts lost at a 100 kHz Poisson rate of 5 fC hits (%), model | stretch, at most 10 | 9.75 | 12.0 | 8.75 | 13.25 | 8.25 | model |
| hc_ctrl testbench failures, of 211 checks | 0 | 0 | | | | | logic |
| hc_ctrl outputs unknown after reset | 0 | 0 | | | | | logic |
| hc_ctrl worst setup / hold slack, slow and fast cells with 5 % derate (ns) | at least 0 | 9.40 / 0.096 | | | | | flow |
| hc_ctrl detailed routing violations | 0 | 0 | | | | | flow |

Other figures of the same run: the two holder modes settle 0.2 to 1.2 mV apart, the quiet wake-up is within 1.1 mV of the slow loop's equilibrium 10 us after the enable edge at every corner except slow_hot (-2.7 mV), and READY rises 9.8 to 11.9 us after the enable edge in the count runs, which have hits during settling. Two wake-up cases miss the wake-up row's 3 mV at 10 us and stand in the pending list: a 5 fC hit 0.2 us before the hand-back leaves 1.0 to 16.5 mV, and a 0.4 fC hit 1 us before it, whose peak stays inside the QUIET window, leaves 2.7 to 6.5 mV. The drawn blocks sign off on their own: hc_holder (152.4 x 204.4 um) and hc_rc_out (65.7 x 109.1 um) pass DRC and LVS, and their own rows (`signoff run signoff/hc_holder.toml`, `signoff run signoff/hc_rc_out.toml`). The planted faults (a hand-back offset, an integrator's Miller capacitor cut to 0.1 pF, the preamplifier's feedback capacitor drawn 1 um short, a take-back window cut in hc_ctrl, and a swapped drain in the hc_rc_out layout) are each caught. The run ended in SIGNOFF PASS on all three configurations; the stretch row of count loss and two wake-up cases of the project's own stay unmet and are listed below.

Three rows of the project's own were added after that run. They were measured with `signoff sim signoff/hoardcount.toml BENCH` at each corner on 2026-12-23, with the drawn blocks extracted as in the sign-off. The undershoot row is missed at every corner, because the slow loop integrates the pulses, and stands in the pending list.

| row | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|---|
| undershoot after an isolated 5 fC pulse (mV), own row | at most 2 | 14.2 | 9.3 | 16.9 | 9.0 | 21.4 | pileup |
| lowest baseline between the pulses of the 100 kHz train (mV), own row | at most 25 | 17.8 | 13.6 | 20.0 | 15.6 | 23.4 | pileup |
| return to within 3 mV after a leakage step from 4 to 8 nA (us), own row | at most 150 | 30.7 | 46.9 | 23.2 | 48.7 | 19.8 | leakage_step |

The main curves are in `doc/plots/`, drawn by `make plots` from its own runs: the pulses, peak against charge, the quiet wake-up, the holder's loop gain, the output noise, the threshold scan and the count loss on the chain model, and the two layouts. Their README gives the bench and corner behind each picture.

Rows and cases that are not met are listed in `signoff/pending` with their best figures and reasons. CI prints that list. Every part of the specification is built.

## Sign-off

The sign-off tool `signoff` is required. It is installed on the machines of this project, and `signoff help` is its manual. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is on the pending list.

## Set-up and use

The machine provides ngspice 45, Icarus Verilog 13, OpenVAF, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`. make takes `PDK_ROOT` and `FLOW_HOME` from the environment and falls back to `/opt/pdk` and `/opt/orfs/flow`, as `.ci/run` does, so a run under `env -i` still finds the kit and the flow. The Python measurements need numpy, scipy and pytest (and matplotlib for the plots), which make installs into a virtual environment of the clone (`build/venv`) before any target that uses them.

| command | what it does |
|---|---|
| `make count` | builds the venv, hc_ctrl, the chain model and both layouts, runs the whole channel with its logic at tt: wake-up from power-down, then hits below, inside and above the window, and prints what it counted |
| `make test` | builds everything, runs the measurement tests and the co-simulation tests of hc_ctrl, then the whole sign-off run on every configuration in `signoff/` |
| `make layout` | draws hc_holder and hc_rc_out into `build/layout/` |
| `make plots` | runs the gain, noise, holder_loop and model benches and the sweeps benches wakeup_quiet and model_rates into `build/plots/`, then draws the curves and the layouts in `doc/plots/` |
| `make levels`, `make device` | the level plan at the five corners and the device figures behind the sizing at three |
| `make trip` | sweeps each comparator's trip point over the threshold range at three corners |
| `make quiet-window`, `make trim-temperature`, `make gain-mismatch` | mismatch runs of the QUIET window, of the trim read at -40 and 105 C, and of the gain at fast_cold, recorded in `doc/` |
| `make leakage` | gain, undershoot after one pulse and the quiet wake-up at 0, 1, 4 and 10 nA of detector leakage at tt, slow_cold and fast_hot (`doc/leakage.md`) |
| `make model` | compiles the chain model `model/hc_chain.va` with OpenVAF |
| `make logic-bench` | the self-checking Icarus testbench and reset test of hc_ctrl |
| `make flow` | takes hc_ctrl through the kit's stock OpenROAD flow at the slow and fast corners into `build/flow/` |
| `make power-blocks` | the supply power of each block at the five corners (`doc/power_blocks.md`) |
| `make crossings` | the short bench of each block at six crossings of the ranges that the five corners miss (`doc/crossings.md`) |

`bash .ci/run` is what CI runs: it checks the tools and calls `make test`.

Two clean-clone runs of `.ci/run` on 2026-12-22 took 23 and 20 minutes of wall time on 8 cores (168 and 147 CPU minutes) with nothing else on the machine, and gave the same figures. The channel's rows took 18 to 20 minutes of that, its four planted faults 1.5 to 2 minutes, and the drawn blocks under a minute each. The longest bench is wakeup, at 4 to 6.5 minutes a corner of wall time in that run (six wake-ups of 26 us each with hc_ctrl in the loop, four at once), followed by pileup and count at 4 to 5.5 minutes.

## Documents

- `doc/architecture.md`: the design as built and its changes from the reviewed plan.
- `doc/design_review.rst`: the review cases of the plan and of the first cut, and the run that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `doc/noise.md`, `doc/quiet_window.md`, `doc/trim_temperature.md`, `doc/gain_mismatch.md`, `doc/crossings.md`, `doc/trip_sweep.md`, `doc/levels.md`, `doc/device.md`, `doc/leakage.md`: the noise method and the recorded sweeps.
- `doc/datasheet.md`: the channel's pins, modes, figures at every corner, area and main curves.
- `doc/model.md`: the chain model's equations, parameters, benches and limits.
- `doc/flow.md`: hc_ctrl's constraints and its run through the OpenROAD flow.
- `doc/area.md`, `doc/power_blocks.md`: area and power of each block.
- `logic/README.md`: hc_ctrl's ports, sequence and co-simulation wrapper.
- `doc/plots/README.md`: the datasheet curves, each with the run that drew it.
