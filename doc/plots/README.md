# Plots

The datasheet curves of hoardcount are drawn by `make plots`, which takes about 14.5 CPU minutes (10.5 minutes of wall time, two simulations at once, on a machine shared with other runs). The target builds the venv with the `plot` extra (matplotlib), the logic, the chain model and both layouts, and runs its own simulations with `signoff sim` into `build/plots/`, one folder for each bench. `doc/plots/make_plots.py` then draws the curves from those run folders, and `doc/plots/layout_png.py` draws the layouts in KLayout. Every PNG holds a text comment that names its generator and the run folder it was drawn from. The seeds are fixed, so a repeated run draws the same curves.

| picture | what it shows | bench and configuration | corners | command |
|---|---|---|---|---|
| `pulses.png` | AOUT above its baseline after 0.5, 1, 2, 5, 7.5 and 10 fC, against the time from the injection | gain, sign-off | tt | `make plots` |
| `peak_charge.png` | peak against charge with the straight fit, and the residual of each point in percent of the fitted 10 fC peak, measured by the gain bench's own post script | gain, sign-off | all five | `make plots` |
| `wakeup.png` | AOUT during the quiet wake-up from power-down, less the slow loop's equilibrium, with FAST's fall, the settling mode's equilibrium and the 3 mV band | wakeup_quiet, plots | tt, slow_hot | `make plots` |
| `holder_loop.png` | loop gain and phase of the holder in the slow and the settling mode, with the unity-gain crossing and the phase margin | holder_loop, sign-off | tt | `make plots` |
| `noise.png` | output noise density at AOUT and the six largest contributor groups of the noise bench, each with its ENC | noise, sign-off | tt | `make plots` |
| `scurve.png` | fraction of 120 pulses of 5 fC counted at each low threshold on the chain model, with the erf fit | model, sign-off | tt | `make plots` |
| `count_loss.png` | counts lost from a Poisson train of 400 hits of 5 fC on the chain model at 10 to 300 kHz, with the stretch limit of 10 % at 100 kHz | model_rates, plots | tt, slow_hot | `make plots` |
| `layout_hc_holder.png`, `layout_hc_rc_out.png` | the drawn blocks | `build/layout/*.gds` | | `make plots`, or `klayout -zz -r doc/plots/layout_png.py` after `make layout` |
| `flow_hc_ctrl.png` | hc_ctrl after routing | `build/flow` | | `doc/plots/flow_layout_png.py` after `make flow` |

## Runs

Every run simulates the extracted hc_holder and hc_rc_out, as the sign-off does. The runs of the sign-off configuration (`signoff/hoardcount.toml`) are its own benches. The plots configuration (`sweeps/hoardcount_plots.toml`) has the same cells and holds two benches of its own:

- wakeup_quiet (`benches/wakeup_quiet.py`) runs the two equilibria and the quiet wake-up of the wakeup bench alone, with the same decks and checks. The full wakeup bench runs six wake-ups, four of them at once, and costs about 15 CPU minutes a corner.
- model_rates runs `benches/model.py` with the rates as arguments, which runs the model bench's Poisson train alone at each rate (Chain model, section Benches).

Each point of the count-loss curve is one train of 400 hits from the same seed, so it carries a statistical spread of about 2 % (one sigma at 20 % loss). Two hits of the 300 kHz train lie 3 ns apart, closer than the 5 ns edge of the charge steps, so ngspice warns of non-increasing PWL time points in the logs of both 300 kHz runs. Both steps are still injected in full.

## Figures

The figures below were read off the runs that drew the committed pictures: one `make plots` run, then its wakeup_quiet and model_rates commands once more after those benches moved to the plots configuration with the extracted blocks.

| figure | tt | slow_hot | run |
|---|---|---|---|
| holder unity-gain crossing, slow / settling mode (kHz) | 19.4 / 134.3 | | holder_loop |
| holder phase margin, slow / settling mode (deg) | 87.6 / 79.8 | | holder_loop |
| ENC (e) and its largest groups | 217: mf 125, detector 106, other opamps 72, csa 62, holder 56, rd 49 | | noise |
| S-curve sigma (mV), ENC from it (e) | 1.49 +- 0.05, 226 | | model |
| counts lost at 10, 20, 50, 100, 150, 200, 300 kHz (%) | 1.0, 2.25, 5.75, 9.75, 15.25, 17.5, 26.25 | 1.5, 3.0, 7.0, 12.75, 18.0, 23.75, 32.0 | model_rates |
| wake-up, enable edge to within 3 mV (us) | 7.17 | 9.49 | wakeup_quiet |
| FAST's fall after the enable edge (us) | 7.15 | 7.20 | wakeup_quiet |
| AOUT against the slow equilibrium at 10 us (mV) | 0.05 | -2.70 | wakeup_quiet |
| settling mode's equilibrium above the slow one (mV) | 0.53 | 1.16 | wakeup_quiet |

The gain, nonlinearity and peaking time of the gain runs agree with the Results table of the hoardcount README at every corner, to the digits given there. At 100 kHz the count loss is 9.75 % at tt and 12.75 % at slow_hot. The model and model_rates runs were made before the stage fits were reworked for the scipy release (design note on the stage fits). The sign-off run after that rework gives the same 9.75 % at tt, 13.25 % at slow_hot and a scan sigma of 1.49 mV (225 e) at tt, so the committed curves were not drawn again. At slow_hot the settling mode has not reached its equilibrium when FAST falls at the earliest hand-back, so AOUT is 4.6 mV below the slow equilibrium then, and the slow loop brings it within 3 mV at 9.49 us.
