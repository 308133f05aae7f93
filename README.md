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

All figures below come from the sign-off run `signoff run signoff/hoardcount.toml` made by `.ci/run` on a clean clone on 2026-12-23 (its report is `build/signoff/hoardcount/report.json`). hc_holder and hc_rc_out are drawn, and every channel bench simulates their extracted netlists (capacitance only); the other blocks are schematics with estimated wire loads. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), fast_hot (ff, 1.32 V, 105 C, bcs), slow_hot (ss, 1.08 V, 105 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs).

| row | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|---|
| peak gain (mV/fC) | 32 to 48 | 41.2 | 37.6 | 44.6 | 36.0 | 46.7 | gain |
| nonlinearity, 0.5 to 10 fC (%) | at most 2 | 0.09 | 0.01 | 0.24 | 0.11 | 0.08 | gain |
| peaking time at 5 fC (ns) | stretch, design value 500 | 499 | 583 | 431 | 630 | 392 | gain |
| ENC (e rms), schematic estimate from .noise | at most 300 | 219 | 217 | 228 | 254 | 192 | noise |
| wake-up, enable edge to within 3 mV (us), extracted core | at most 10 | 7.17 | 7.16 | 7.17 | 7.21 | 7.17 | wakeup |
| wake-up under mismatch, worst of 30 samples (us), extracted core | at most 10 | 7.17 | 7.17 | | 7.22 | | wakeup_quiet |
| holder phase margin, slow mode (deg), extracted core | at least 60 | 87.7 | 88.1 | 89.7 | 88.2 | 87.0 | holder_loop |
| holder phase margin, settling mode (deg), extracted core | at least 60 | 66.4 | 67.3 | 66.6 | 70.8 | 63.3 | holder_loop |
| baseline shift, 100 pulses of 5 fC at 100 kHz (mV) | at most 25 | 2.9 | 4.0 | 2.0 | 6.2 | 0.9 | pileup |
| active power (mW) | at most 0.8 at tt | 0.730 | | | | | power |
| power-down current, clk stopped, hc_ctrl not included (uA) | at most 2 at tt | 0.095 | | | | | power |
| count errors, whole channel with hc_ctrl | 0 | 0 | 0 | 0 | 0 | 0 | count |
| hand-back error at 10 us without mismatch (mV), extracted core, own row | at most 3 | 0.56 | 0.33 | 0.55 | 0.79 | 0.09 | handback |
| preamplifier phase margin (deg) | at least 60 | 107.8 | 107.8 | 107.0 | 110.3 | 105.7 | stability |
| worst shaper stage phase margin (deg) | at least 60 | 89.4 | 93.3 | 82.2 | 87.8 | 87.8 | stability |
| start-up, ramp end to within 3 mV (us) | at most 20 | 8.12 | 8.11 | 8.11 | 8.11 | 8.12 | startup |
| threshold spread after trim, low / high (mV sigma, 30 samples) | stretch, at most 2 | 0.57 / 0.67 | | | | | trim |
| model peak against the transistors at 5 fC (%), model | at most 5 | 1.00 | 1.65 | 1.28 | 3.01 | 0.14 | agreement |
| model gain at 5 fC (mV/fC), model, own row | 32 to 48 | 41.42 | 38.16 | 45.13 | 37.06 | 46.59 | agreement |
| threshold scan ENC against .noise ENC (%), model | at most 15 | 4.3 | 5.0 | 0.2 | 0.7 | 3.5 | model |
| counts lost at a 100 kHz Poisson rate of 5 fC hits (%), model | stretch, at most 10 | 9.75 | 11.75 | 8.75 | 13.25 | 8.25 | model |
| undershoot after an isolated 5 fC pulse (mV), own row | at most 2 | 13.4 | 8.8 | 16.2 | 8.8 | 20.4 | pileup |
| lowest baseline between the pulses of the 100 kHz train (mV), own row | at most 25 | 15.7 | 11.8 | 18.0 | 13.6 | 20.9 | pileup |
| return to within 3 mV after a leakage step from 4 to 8 nA (us), own row | at most 150 | 24.4 | 40.8 | 16.7 | 40.2 | 14.9 | leakage_step |
| hc_ctrl testbench failures, of 211 checks | 0 | 0 | | | | | logic |
| hc_ctrl outputs unknown after reset | 0 | 0 | | | | | logic |
| hc_ctrl worst setup / hold slack, slow and fast cells with 5 % derate (ns) | at least 0 | 9.40 / 0.096 | | | | | flow |
| hc_ctrl detailed routing violations | 0 | 0 | | | | | flow |

Other figures of the same run: in the 90 mismatch samples of the quiet wake-up, AOUT is 2.5 mV or less from the sample's slow-loop equilibrium 10 us after the enable edge, and the two holder modes settle -1.0 to 3.4 mV apart. The same 30 samples at fast_hot and fast_cold are recorded in `doc/wakeup_mismatch.md` (`make wakeup-mismatch`). Two wake-up cases still miss the wake-up row's 3 mV at 10 us and stand in the pending list: a 5 fC hit 0.2 us before the hand-back leaves 0.1 to 10.3 mV, and a 0.4 fC hit 1 us before it, whose peak stays inside the QUIET window, leaves 2.4 to 8.8 mV. The undershoot after each pulse misses its row at every corner, because the slow loop integrates the pulses (design notes, undershoot after a pulse). The drawn blocks sign off on their own: hc_holder (152.4 x 208.8 um) and hc_rc_out (65.7 x 109.1 um) pass DRC and LVS, and their own rows (`signoff run signoff/hc_holder.toml`, `signoff run signoff/hc_rc_out.toml`). The planted faults (a hand-back offset, an integrator's Miller capacitor cut to 0.1 pF, the preamplifier's feedback capacitor drawn 1 um short, a take-back window cut in hc_ctrl, and a swapped drain in the hc_rc_out layout) are each caught. The run ended in SIGNOFF PASS on hc_holder and hc_rc_out and in SIGNOFF OPEN on the channel, whose one miss, the undershoot row, is on the pending list with the stretch row of count loss and the two wake-up cases of the project's own.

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
| `make wakeup-mismatch` | the quiet wake-up in 30 mismatch samples at the five corners (`doc/wakeup_mismatch.md`) |
| `make leakage` | gain, undershoot after one pulse and the quiet wake-up at 0, 1, 4 and 10 nA of detector leakage at tt, slow_cold and fast_hot (`doc/leakage.md`) |
| `make model` | compiles the chain model `model/hc_chain.va` with OpenVAF |
| `make logic-bench` | the self-checking Icarus testbench and reset test of hc_ctrl |
| `make flow` | takes hc_ctrl through the kit's stock OpenROAD flow at the slow and fast corners into `build/flow/` |
| `make power-blocks` | the supply power of each block at the five corners (`doc/power_blocks.md`) |
| `make crossings` | the short bench of each block at six crossings of the ranges that the five corners miss (`doc/crossings.md`) |

`bash .ci/run` is what CI runs: it checks the tools and calls `make test`.

The clean-clone run of `.ci/run` on 2026-12-23 that made these figures took 30 minutes of wall time on 8 cores and 215 user CPU minutes, which is more than the 180 that a 2-core machine allows within two hours; this stands in the pending list. The 90 mismatch samples of the quiet wake-up take about 95 of those minutes (63 CPU seconds each at the 5 ns step cap of the runs with the logic), and the longest single bench is the wakeup bench, with six wake-ups of 26 us each with hc_ctrl in the loop at each corner.

## Documents

- `doc/architecture.md`: the design as built and its changes from the reviewed plan.
- `doc/design_review.rst`: the review cases of the plan and of the first cut, and the run that covers each.
- `doc/notes/`: one note for each design failure met, with its cause and fix.
- `doc/wakeup_mismatch.md`, `doc/leakage.md`, `doc/noise.md`, `doc/quiet_window.md`, `doc/trim_temperature.md`, `doc/gain_mismatch.md`, `doc/crossings.md`, `doc/trip_sweep.md`, `doc/levels.md`, `doc/device.md`, `doc/leakage.md`: the noise method and the recorded sweeps.
- `doc/datasheet.md`: the channel's pins, modes, figures at every corner, area and main curves.
- `doc/model.md`: the chain model's equations, parameters, benches and limits.
- `doc/flow.md`: hc_ctrl's constraints and its run through the OpenROAD flow.
- `doc/area.md`, `doc/power_blocks.md`: area and power of each block.
- `logic/README.md`: hc_ctrl's ports, sequence and co-simulation wrapper.
- `doc/plots/README.md`: the datasheet curves, each with the run that drew it.
