# hoardcount datasheet

hoardcount is one photon-counting channel for a pixel of a CZT detector, on IHP SG13G2 with sg13_lv transistors, cap_cmim and rppd. A charge amplifier with PMOS feedback and mirrored pole-zero cancellation, a CR-RC3 shaper peaking near 500 ns and a two-speed baseline holder give a pulse on a held baseline. Two comparators with hysteresis and 3-bit trims form an energy window, and the logic block hc_ctrl counts window hits in a 16-bit counter. The channel is powered only while it is needed: from the enable edge it wakes to a baseline within 3 mV of its final value in at most 7.3 us, and in power-down, with its clock stopped, its analog blocks draw 0.095 uA.

```
 IN ─┬─[hc_csa: Cf, Mf]──[Mpz, Cpz]──[hc_cr]──[hc_rc]──[hc_rc]──[hc_rc_out]──┬── AOUT
     │                                                      ▲                ├─[hc_comparator + trim]── HITL ──┐
  detector                                      correction current           ├─[hc_comparator + trim]── HITH ──┤
                                                            └──[hc_holder]◄──┘                                 ▼
                                                  FAST ──►        │ QUIET ─────────────────────────► hc_ctrl ─► READY, STATUS, COUNT
                              hc_bias (IBIAS, VCM, constant-gm reference) ─── BIASOK ─────────────────►
```

| block | function |
|---|---|
| hc_bias | mirrors IBIAS to every block, sets VCM, holds a constant-gm reference for the holder, and asserts BIASOK |
| hc_csa | folded-cascode charge amplifier, Cf with the PMOS feedback Mf, and the pole-zero copy Mpz with Cpz |
| hc_cr, hc_rc, hc_rc_out | CR stage and three active RC integrators, the last of which takes the holder's correction current at its summing node |
| hc_holder | baseline holder with a slow integrating loop and a settling mode, and the QUIET window detector |
| hc_comparator | continuous-time comparator with hysteresis and a 3-bit current trim, one for each threshold |
| hc_ctrl | wake-up sequence, holder mode, status and the 16-bit window counter, synthesisable SystemVerilog |

Every figure below names its source. Transistor figures come from the sign-off run `signoff run signoff/hoardcount.toml` made by `.ci/run` on a clean clone on 2026-12-23, with hc_holder and hc_rc_out simulated from their extracted layouts (capacitance only) and the other blocks as schematics with estimated wire loads. Model figures come from the Verilog-A model hc_chain with parameters taken from block runs at the same corner in the same run. Figures of design-time runs name their make target.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.08 to 1.32 V, 1.2 V nominal |
| temperature | -40 to 105 C |
| corners judged | tt (1.2 V, 27 C); slow_cold (ss, 1.08 V, -40 C, wcs passives); fast_hot (ff, 1.32 V, 105 C, bcs); slow_hot (ss, 1.08 V, 105 C, wcs); fast_cold (ff, 1.32 V, -40 C, bcs) |
| detector | 0.6 pF with 4 nA of leakage, electrons into IN |
| bias current IBIAS | 5 uA sourced into the pin, opened by the channel in power-down |
| baseline reference VBL | 0.30 V through 10 kOhm |
| thresholds VTHL, VTHH | VBL + 10 to 450 mV through 10 kOhm |
| clock | 20 MHz into hc_ctrl from the enable edge; may be stopped in power-down, from the third rising edge after EN falls until the enable edge |

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog and logic supply, ground |
| IN | in | 0.27 to 0.40 V DC, set by the preamplifier input | pixel anode |
| IBIAS | in | 5 uA | bias current |
| VBL | in | 0.30 V | baseline reference |
| VTHL, VTHH | in | VBL + 10 to 450 mV | low and high thresholds |
| TRIML0..2, TRIMH0..2 | in | CMOS, static | trim codes of the low and high comparators, code 4 is the centre |
| EN | in | CMOS | 1 = active, 0 = power-down |
| AOUT | out | VBL, up to VBL + 0.47 V at 10 fC | shaper output, for probing |
| HITL, HITH | out | CMOS | comparator outputs, 1 while AOUT is above the threshold |
| clk | in | CMOS | hc_ctrl clock, 20 MHz, stopped only in power-down as the operating conditions allow |
| rst_n | in | CMOS | hc_ctrl asynchronous reset, low until VDD is in range |
| READY | out | CMOS | 1 once the wake-up has ended and window hits are counted |
| STATUS[1:0] | out | CMOS | bias never came (bit 1), wake-up timed out (bit 0) |
| COUNT[15:0] | out | CMOS | window hits, saturating at 65535, kept through power-down |

FAST, PRST, QUIET and BIASOK connect hc_ctrl with the analog blocks inside the channel. The DC level of IN over the corners comes from `make levels`.

## Modes

| mode | EN | hc_ctrl | analog blocks | supply |
|---|---|---|---|---|
| power-down | 0 | from the third rising clk edge after EN falls: PRST and FAST at 1, READY 0, STATUS cleared, COUNT kept | every bias current off, IBIAS opened, the holder capacitor held at VBL, the preamplifier output pulled to VDD | 0.095 uA at tt with clk stopped, hc_ctrl not included |
| wake-up | 1 | runs the sequence below from the clock | preamplifier reset, then the holder in its settling mode | |
| counting | 1 | READY at 1, counts a HITL pulse during which HITH never rose | holder in its slow loop | 0.730 mW at tt |
| time-out | 1 | FAST falls 20 us after the synchronised enable even if QUIET never held, STATUS[0] set, counting as above | holder in its slow loop | as counting |

If BIASOK does not rise within 4 us of the synchronised enable, STATUS[1] is set and the channel stays in reset (PRST and FAST at 1, READY 0). Both status bits clear when EN falls. The counter is cleared by rst_n alone, so it keeps its value through power-down and through every wake-up.

## Wake-up

| time after the enable edge (tt) | event |
|---|---|
| about 0.3 us | bias is up, BIASOK |
| about 1.0 us | PRST falls, the preamplifier output is precharged to its level, CH leaves VCM, and the holder settles in its fast mode |
| 7.15 us at the earliest | FAST falls and the holder hands back to its slow loop, once QUIET has held for 2 us |
| 7.17 us | AOUT within 3 mV of its final value |
| FAST fall + 1 us | READY, window hits counted from here |
| 20 us after the synchronised enable | time-out: FAST falls even without QUIET, and STATUS[0] is set |

The clock times every step, so these times hold at every corner. Only the settling of AOUT within its 3 mV band varies (7.16 to 7.21 us, wakeup bench; 7.22 us at worst in 90 mismatch samples). A hit during settling delays the hand-back by the 2 us hold and is not counted. A hit within about 0.5 us after the hand-back takes it back, and the hold starts over. Two cases stand unmet in the pending list: a 5 fC hit 0.2 us before the hand-back leaves AOUT 0.1 to 10.3 mV from its equilibrium at 10 us after the enable edge, and a 0.4 fC hit 1 us before it, whose peak stays inside the QUIET window, leaves 2.4 to 8.8 mV.

## Electrical characteristics

Margin is the least distance to the limit over the corners judged. Phase margins are read with the loop broken in place, the holder's across its injection resistor.

| parameter | limit | tt | slow_cold | fast_hot | slow_hot | fast_cold | margin | source |
|---|---|---|---|---|---|---|---|---|
| peak gain (mV/fC) | 32 to 48 | 41.2 | 37.6 | 44.6 | 36.0 | 46.7 | 1.3 | transistors |
| nonlinearity, 0.5 to 10 fC (%) | at most 2 | 0.09 | 0.01 | 0.24 | 0.11 | 0.08 | 1.76 | transistors |
| peaking time at 5 fC (ns) | stretch, design value 500 | 499 | 583 | 431 | 630 | 392 | | transistors |
| ENC (e rms) | at most 300 | 219 | 217 | 228 | 254 | 192 | 46 | schematic estimate from .noise |
| wake-up, enable edge to within 3 mV (us) | at most 10 | 7.17 | 7.16 | 7.17 | 7.21 | 7.17 | 2.79 | transistors, extracted holder and last integrator |
| holder phase margin, slow mode (deg) | at least 60 | 87.7 | 88.1 | 89.7 | 88.2 | 87.0 | 27.0 | transistors, extracted holder and last integrator |
| holder phase margin, settling mode (deg) | at least 60 | 66.4 | 67.3 | 66.6 | 70.8 | 63.3 | 3.3 | transistors, extracted holder and last integrator |
| baseline shift, 100 pulses of 5 fC at 100 kHz (mV) | at most 25 | 2.9 | 4.0 | 2.0 | 6.2 | 0.9 | 18.8 | transistors |
| undershoot after an isolated 5 fC pulse (mV) | at most 2 | 13.4 | 8.8 | 16.2 | 8.8 | 20.4 | missed | transistors |
| lowest baseline between the pulses of that train (mV) | at most 25 | 15.7 | 11.8 | 18.0 | 13.6 | 20.9 | 4.1 | transistors |
| return within 3 mV after a leakage step from 4 to 8 nA (us) | at most 150 | 24.4 | 40.8 | 16.7 | 40.2 | 14.9 | 109.2 | transistors |
| start-up after a supply ramp (us) | at most 20 | 8.12 | 8.11 | 8.11 | 8.11 | 8.12 | 11.88 | transistors |
| preamplifier phase margin (deg) | at least 60 | 107.8 | 107.8 | 107.0 | 110.3 | 105.7 | 45.7 | transistors |
| worst shaper stage phase margin (deg) | at least 60 | 89.4 | 93.3 | 82.2 | 87.8 | 87.8 | 22.2 | transistors |
| count errors, whole channel with hc_ctrl | 0 | 0 | 0 | 0 | 0 | 0 | 0 | transistors and logic |
| active power (mW) | at most 0.8 at tt | 0.730 | 0.483 | 0.924 | 0.559 | 0.957 | 0.070 | transistors |
| power-down supply current, clk stopped, hc_ctrl not included (uA) | at most 2 at tt | 0.095 | 0.006 | 2.65 | 0.37 | 0.065 | 1.91 | transistors |
| wake-up under mismatch, worst of 30 samples (us) | at most 10 | 7.17 | 7.17 | | 7.22 | | 2.78 | transistors, extracted holder and last integrator |
| model peak against the transistors at 5 fC (%) | at most 5 | 1.00 | 1.65 | 1.28 | 3.01 | 0.14 | 1.99 | model and transistors |
| threshold scan ENC against .noise ENC (%) | at most 15 | 4.3 | 5.0 | 0.2 | 0.7 | 3.5 | 10.0 | model |
| counts lost, 100 kHz Poisson rate of 5 fC hits (%) | stretch, at most 10 | 9.75 | 11.75 | 8.75 | 13.25 | 8.25 | missed | model |
| threshold spread after trim, low / high (mV sigma, 30 samples) | stretch, at most 2 | 0.57 / 0.67 | | | | | 1.33 | transistors |

ENC is an estimate from .noise with the detector's shot noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The count loss misses its stretch limit at the slow corners, where the pulse is longest. The start-up figure is the slower of a 10 us and a 100 us supply ramp, from the ramp's end, with rst_n held low until 1 us after it. Active power and power-down current are judged at tt; the other corners' figures come from `signoff sim signoff/hoardcount.toml power` at each corner on 2026-12-23, and the power-down current grows to 2.65 uA at fast_hot with the leakage of 105 C. The power bench drives EN, PRST and FAST from sources and runs no logic, so its power-down figures are those of the analog blocks and the bench's bias source, which hold with clk stopped; hc_ctrl's own current is not in them. With clk running in power-down, hc_ctrl's flops stay clocked at 20 MHz, and its clock power exceeds the 2 uA limit. The undershoot, the lowest baseline and the leakage step are rows of the project's own; the undershoot is missed and stands in the pending list.

## Mismatch

Every mismatch run uses 30 fixed-seed samples of the kit's local mismatch.

| run | corners | result | source |
|---|---|---|---|
| quiet wake-up from power-down with hc_ctrl (row wakeup_mismatch) | tt, slow_cold, slow_hot | every sample within 3 mV by 7.22 us, at most 2.5 mV from its equilibrium at 10 us | sign-off run, wakeup_quiet bench, extracted holder and last integrator |
| the same at the fast corners | fast_hot, fast_cold | see doc/wakeup_mismatch.md | `make wakeup-mismatch` |
| threshold spread after trim, trimmed at 27 C | tt | 0.57 mV (low) and 0.67 mV (high) sigma | sign-off run, trim bench |
| the same codes read at -40 and 105 C | tt models | at most 0.81 mV (low) and 1.18 mV (high) sigma | `make trim-temperature` |
| peak gain | fast_cold | 45.8 to 46.7 mV/fC, sigma 0.24 | `make gain-mismatch`, schematic |
| holder offset in the settling mode and QUIET window | tt, slow_cold, fast_hot | offset sigma 3.0 to 3.2 mV, at least 14 mV from the settling level to a window edge | `make quiet-window`, schematic holder before its error pair was widened, not rerun since |

## Thresholds and trim

Each comparator trips at its threshold plus its offset and has a hysteresis of 8.1 mV at tt (6.0 mV at slow_cold, 11.0 mV at fast_hot, comparator testbench at VTH = 0.45 V and code 4). The 3-bit trim moves the trip point by 2.5 mV per code at tt (1.9 mV at slow_cold, 3.3 mV at fast_hot, `make trip`). The trim is chosen once per channel at 27 C and held by the TRIM pins. No dead band appears between the thresholds' range ends (0.30 to 0.76 V at VTH, `make trip` at tt, slow_cold and fast_hot).

## Power by block

| block | power at tt (uW) |
|---|---|
| bias and reference (hc_bias) | 99.9 |
| preamplifier (hc_csa) | 261.3 |
| CR stage (hc_cr) | 85.5 |
| first and second integrator (hc_rc, each) | 85.3, 85.5 |
| third integrator (hc_rc_out) | 63.4 |
| baseline holder (hc_holder) | 12.0 |
| comparators (hc_comparator, each) | 15.3, 15.7 |
| bench reference, 5 uA from VDD | 6.1 |
| channel | 729.9 |

The figures come from one operating point in the counting mode with each block fed through its own 0 V source (`make power-blocks`, schematics). The channel draws 0.48 mW at slow_cold and up to 0.96 mW at fast_cold, and the limit holds at typical alone. hc_ctrl is not included. It is logic on the kit's standard cells, clocked at 20 MHz, and its power was not simulated.

## Chain model

hc_chain is a continuous-time Verilog-A model of the chain from the injected charge to AOUT, HITL and HITH, compiled by OpenVAF. Its parameters are fitted in each bench run to short transistor runs of the blocks at the same corner, and its noise source is scaled to the transistor chain's output rms from .noise.

| figure | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| model gain at 5 fC (mV/fC) | 41.42 | 38.16 | 45.13 | 37.06 | 46.59 |
| transistor chain gain at 5 fC (mV/fC) | 41.01 | 37.54 | 44.57 | 35.98 | 46.52 |
| model peak against the transistors (%) | 1.00 | 1.65 | 1.28 | 3.01 | 0.14 |
| ENC from the threshold scan on the model (e) | 228 | 228 | 227 | 256 | 198 |
| ENC from .noise on the schematic (e) | 219 | 217 | 227 | 254 | 192 |
| counts lost, 100 kHz Poisson train of 400 hits of 5 fC (%) | 9.75 | 11.75 | 8.75 | 13.25 | 8.25 |

The figures come from the agreement and model benches of the sign-off run of 2026-12-23. The model's equations, parameters and limits are in the chain model reference (`doc/model.md`).

## Logic implementation

hc_ctrl has 66 flops and 359 standard cells after routing on the kit's stock cells. Its self-checking Icarus testbench makes 211 checks with no failure, and its reset test leaves no output bit unknown (logic bench of the sign-off run).

| figure | limit | slow | fast | source |
|---|---|---|---|---|
| worst setup slack, 5 % derate (ns) | at least 0 | 9.40 | 9.61 | flow bench, stock OpenROAD flow |
| worst hold slack, 5 % derate (ns) | at least 0 | 0.372 | 0.096 | flow bench, stock OpenROAD flow |
| detailed routing violations | 0 | 0 | | flow bench, stock OpenROAD flow |

The flow stops after detailed routing and fill, so the routing violations are the router's own count. No GDS of the logic is streamed, and neither KLayout's DRC nor an LVS runs on it. The flow's LVS target fails as installed.

## Area

| part | area | source |
|---|---|---|
| hc_holder | 152.4 x 208.8 um (0.032 mm2) | drawn, passes DRC and LVS |
| hc_rc_out | 65.7 x 109.1 um (0.007 mm2) | drawn, passes DRC and LVS |
| analog channel | 0.112 mm2 | estimate: the drawn blocks, and the others from their device footprint scaled by the drawn blocks' ratio of area to footprint (`doc/area.md`, made by `doc/area.py`) |
| hc_ctrl | 6483 um2 of standard cells, in a 157.4 x 157.4 um die | routed by the stock OpenROAD flow (flow bench) |

The channel is therefore about 0.12 mm2 for the analog blocks and the logic's cells. The estimate is high for hc_csa, whose 8 pF filter capacitor packs tighter than its footprint ratio assumes.

## Curves

The curves are drawn by `make plots` from its own runs of the sign-off benches and of two benches of the plots configuration, with hc_holder and hc_rc_out extracted (plots reference, `doc/plots/README.md`).

![AOUT pulses at tt for 0.5 to 10 fC](plots/pulses.png)

![peak against charge at the five corners, with the straight fit and its residual](plots/peak_charge.png)

![quiet wake-up at tt and slow_hot, with FAST's fall and both holder equilibria](plots/wakeup.png)

![loop gain and phase of the holder in the slow and the settling mode at tt](plots/holder_loop.png)

![output noise density at AOUT at tt with its largest contributor groups](plots/noise.png)

![threshold scan on the chain model at tt with its erf fit](plots/scurve.png)

![counts lost on the chain model against the Poisson rate at tt and slow_hot](plots/count_loss.png)

![hc_holder as drawn](plots/layout_hc_holder.png)

![hc_rc_out as drawn](plots/layout_hc_rc_out.png)

![hc_ctrl after routing](plots/flow_hc_ctrl.png)

On the model, counts lost rise from 1 % at 10 kHz to 26 % at 300 kHz at tt, and to 32 % at slow_hot. The noise at tt is led by Mf (125 e), the detector's shot noise (106 e) and the shaper amplifiers (72 e).

## Comparison with the published prototype

The 32-channel prototype described in "Test of a 32-Channel Prototype ASIC for Photon Counting Application" (IEEE NSS/MIC 2015, Table I and Section III) reads the same CZT detector with the same CR-RC3 shaping at 500 ns. Its figures are measured on silicon. hoardcount's are simulated, on one channel.

| figure | published prototype | hoardcount | conditions that differ |
|---|---|---|---|
| gain | 396 mV/fC measured at its highest gain setting (400 designed) | 35.9 to 46.7 mV/fC over five corners | 0.25 um CMOS (Table I) at 2.5 V with four gain settings, where hoardcount has one gain sized for a 1.2 V swing |
| ENC | 362 e measured from S-curves (200 designed) | 190 to 251 e on the schematic from .noise, 202 to 257 e from the model's threshold scan | the prototype's figure includes the oscillation of its baseline holder, while hoardcount's is a simulation of one channel without coupling from neighbours |
| power per channel | 1.04 mW measured, with the bias circuits (1 mW designed) | 0.730 mW at tt, with the bias block | hoardcount powers the channel only while a part is under the detector; in power-down, with clk stopped, its analog blocks draw 0.095 uA |
| threshold spread after trim | at most 16.29 mV after 3-bit trim, across channels | 0.57 and 0.67 mV sigma over 30 mismatch samples | the prototype's figure is the largest variance across its channels after gain and threshold compensation, while hoardcount's is local mismatch of one channel's comparators at one corner, thresholds from the bench |
| baseline holder stability | oscillation of the holder named as the main cause of the missed noise target | slow loop 87.0 to 89.7 deg, settling mode 63.3 to 70.8 deg of phase margin at five corners, extracted, so the settling mode clears the 60 deg row by 3.3 deg at fast_cold | the prototype has one holder mode, and hoardcount's two modes are judged separately |
