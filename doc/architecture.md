# hoardcount channel architecture

hoardcount is one photon-counting channel for a CZT pixel on IHP SG13G2, built from sg13_lv transistors, cap_cmim and rppd. Electrons collected at the pixel enter IN. A folded-cascode charge amplifier (hc_csa) with PMOS feedback units Mf turns them into a positive step, and a mirrored pole-zero network (units of Mf and Cf) passes that step as a current into a CR stage (hc_cr). Two active RC integrators (hc_rc) and a last integrator (hc_rc_out) follow, so AOUT is a positive CR-RC3 pulse on the baseline VBL. The baseline holder (hc_holder) senses AOUT and injects a correction current at the summing node of hc_rc_out. Two comparators (hc_comparator) with hysteresis and 3-bit trims compare AOUT with VTHL and VTHH. The logic block hc_ctrl times the wake-up from the 20 MHz clock, sets the holder's mode and counts window hits.

This document describes the design as built. It replaces the plan of the first design review where the two differ; the differences are listed at the end. hc_holder and hc_rc_out are drawn (layout/hc_holder.py, layout/hc_rc_out.py) and simulated from their extracted netlists in every channel bench; the other blocks are schematics with estimated wire loads.

## Blocks

| cell | function | main values |
|---|---|---|
| hc_bias | sinks the 5 uA IBIAS from the bench and mirrors it to every block as 5 uA (10 uA to the preamplifier); VCM from an NMOS diode at 10 uA near the preamplifier input density, with 2 pF; a weak-inversion constant-gm reference (1 uA, I = n UT ln 4 / R with R = 52 kOhm rppd) with a start-up circuit, for the holder; BIASOK; opens IBIAS and cuts every current when EN is low |
| hc_csa | NMOS input (40/0.7 um), PMOS input-branch source (13 units of the 10 uA diode) whose gate is filtered by three long PMOS in triode and 8 pF, bypassed while PRST is high; folded PMOS cascode and degenerated NMOS sink; Cf = 100 fF; Mf = two PMOS units of 0.15/30 um at 2 nA each, in moderate inversion; Mpz = 40 Mf units and Cpz = 20 Cf units; gate bias from a replica of 20 Mf units at 40 nA; PRST closes an NMOS switch across Cf, pulls Mf's gate to ground and parks Mpz's gates at OUT; at PRST's fall a local copy of PRST puts 25 fF of charge on IN and takes 500 fF from PZ, so OUT steps to its level at once and the shaper sees no pulse; while EN is low a PMOS pulls the output to VDD, so Mf still feeds the detector leakage | 10 mV/fC |
| hc_cr | two-stage Miller amplifier (PMOS input pair 64/1 um in eight fingers at 24 uA, NMOS output stage at 24 uA, 1 pF with a nulling resistor); Cpz into a virtual ground at VCM with Rd = 159 kOhm in parallel with Cd = 850 fF | charge gain 2.35, tau 135 ns |
| hc_rc | the same amplifier with 1.5 pF and a 4.7 kOhm nulling resistor, for phase margin at fast and cold; inverting integrator with Rin, Rf and C as instance parameters | RC 1: 33 k, 54.7 k, 2.47 pF, gain 1.66; RC 2: 50 k, 73.2 k, 1.84 pF, gain 1.46 |
| hc_rc_out | two-stage Miller amplifier (PMOS pair of four 8/1 um units on each side, 8 uA tail); its summing node is a port for the holder; drawn | 100 k, 360 k, 389 fF, gain 3.6, tau 140 ns |
| hc_holder | error amplifier (PMOS pair 16/4 um, NMOS mirror 0.5/8 um with an output cascode biased by a replica stack) on CH = 10 pF, parked at VCM while PRST is high; injection pair (PMOS, 2.4 uA tail, 50 kOhm degeneration, referred to VCM) with a 0.5 uA sink into the summing node of hc_rc_out; QUIET window from two comparators with 2:1 input pairs; drawn | see below |
| hc_comparator | complementary input pair summed into two PMOS diodes, replica gain stage, output inverter; hysteresis from three switched units after the output; trim from seven switched units on each side plus one fixed unit | hysteresis 8.1 mV, trim 2.5 mV per code at tt |
| hc_ctrl | SystemVerilog, in Icarus through d_cosim in the channel benches | clock 20 MHz |

The gain chain is 10 mV/fC at the preamplifier, 2.35 in charge into the CR stage, then 1.66, 1.46 and 3.6 in the integrators. The charge gain ahead of the shaper is high so that the shaper's amplifiers and resistors count less in the noise. The time constants are 135 to 140 ns rather than the 167 ns of an ideal 500 ns CR-RC3, because the stage amplifiers add their own delay. Gain and peaking time move together over the corners, mostly with rppd's corner and temperature: 36 mV/fC and 615 ns at slow_hot, 47 mV/fC and 386 ns at fast_cold.

Mf carries the detector's 4 nA. The kit's PMOS model gives 1.85 times 2qI of channel noise in weak inversion and about 1.2 times in moderate inversion, so Mf is made of long narrow units at 2 nA each. The shaper amplifiers' input pairs are drawn as 8 um fingers, because a single PMOS finger wider than about 16 um has a threshold up to 0.2 V higher in the kit's model, which left the tail in triode at 1.08 V.

Junction areas and perimeters of every transistor come from the kit's own formula in w and ng (as, ad, ps and pd are left at 0 in the netlists). The schematic blocks carry their estimated wire loads as labelled capacitors; the drawn blocks carry their extracted wiring.

Every loop passes through one series rppd resistor that exists so that the stability benches can open it: 500 Ohm at the preamplifier output, 200 Ohm at each shaper amplifier's output (after the Miller capacitor's node) and 1 kOhm at the holder's injection output. The benches find each resistor's value from the admittance across the break, so they need no device name inside a drawn block.

## Ports of hc_channel

| port | kind | level | meaning |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | analog supply |
| IN | analog in | about 0.30 to 0.37 V | pixel anode; electrons give a positive AOUT pulse |
| IBIAS | analog in | 5 uA sunk | from a bench PMOS source on VDD, opened in power-down |
| VBL | analog in | 0.30 V | baseline reference, through 10 kOhm from the bench |
| VTHL, VTHH | analog in | VBL + 10 to 450 mV | thresholds, through 10 kOhm |
| TRIML0..2, TRIMH0..2 | digital in | CMOS | trim codes, held static, code 4 is the centre |
| EN | digital in | CMOS | 1 = active |
| FAST | digital in | CMOS | holder mode from hc_ctrl, 1 = settling mode |
| PRST | digital in | CMOS | preamplifier reset from hc_ctrl; also parks CH at VCM |
| AOUT | analog out | 0.10 to 0.85 V | shaper output, baseline at VBL |
| HITL, HITH | digital out | CMOS | 1 while AOUT is above the threshold |
| QUIET | digital out | CMOS | 1 while AOUT is within n UT ln 2 of VBL (about 23 mV at -40 C, 30 mV at 27 C, 39 mV at 105 C) |
| BIASOK | digital out | CMOS | 1 once the IBIAS copy exceeds one reference unit and three reference units exceed a quarter of IBIAS |

## Bias-good detector

Each of the two comparison nodes of hc_bias compares a copy of one current with a fraction of the other, apart by a factor of at least 2.2 over 1.08 to 1.32 V and -40 to 105 C at every corner (bias bench). Each node also has a pull-down for the case where neither current flows. It is a copy of the off leakage of a PMOS, about 1 pA at ss -40 C and 54 nA at ff 105 C, so it never competes with the compared currents.

## Baseline holder

Both modes are one integrator: the error amplifier's output current charges CH, and CH's voltage steers the injection pair. FAST switches the error amplifier's tail between 25 nA (slow mode) and 0.8 uA (settling mode) and, with it, the replica that biases the mirror's output cascode.

The mirror is long and narrow (w/l 1/16), because a wide NMOS at ff 105 C leaks as much as the 12 nA per side of the slow mode. The pair is wide (w/l 4 PMOS), so it stays in weak inversion at the fast tail as well, and the settling mode runs at 0.2 to 0.5 of the last integrator's pole. The mirror's mismatch is then referred to the input differently in the two modes, which spreads the mode shift to about 1.1 mV sigma. The mirror is small, because its diode's gate charge leaves through CH when the tail falls: a 100 fF capacitor slows the cascode replica to the diode's pace, and a 12 fF capacitor from FAST's inverter to CH puts the diode's charge back, within -1.9 mV at slow_hot and +0.1 mV at slow_cold at AOUT (wakeup bench).

While PRST is high, CH is parked at VCM through two long switches in series (PRST and EN), since the injection pair is referred to VCM. At the slow corners this starts the settling mode some 20 mV from its settled level instead of 90 mV from VBL.

Each QUIET edge is a 2:1 PMOS pair of 8/2 um units in weak inversion. Its mirror output drives a replica of the mirror diode loaded by half the tail, so the edge trips with both mirror drains at the same voltage, at n UT ln 2 from VBL.

| figure | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|
| slow-mode unity-gain frequency | 26 kHz | 18 kHz | 33 kHz | holder_loop, drawn holder (slow_hot 16 kHz, fast_cold 43 kHz) |
| settling-mode unity-gain frequency | 364 kHz | 300 kHz | 413 kHz | holder_loop, drawn holder (slow_hot 230 kHz, fast_cold 520 kHz) |
| holder offset in the settling mode, sigma of 30 samples | 3.1 mV | 3.2 mV | 3.0 mV | make quiet-window, before the pair was widened |
| least room from the settling level to a window edge, 30 samples | 21 mV | 14 mV | 29 mV | make quiet-window, before the pair was widened |

The last integrator's pole is at 1.1 MHz at tt and the settling mode sits at about 0.3 of it. The slow loop integrates every pulse as well as the baseline, so it acts as a high-pass on the pulse: an isolated pulse is followed 1.4 to 2.4 us after its injection by an undershoot of about the pulse's area times 2 pi times the slow unity-gain frequency, and in a 100 kHz train the baseline between pulses dips by about the rate times the pulse's area. The figures of the sign-off run are in the README. A step of the detector leakage from 4 to 8 nA lifts AOUT by about 100 mV, and the slow loop brings it back within 3 mV of its new equilibrium (leakage_step bench). Attempts to stop the slow loop during a pulse are in the design notes (undershoot after a pulse), and the undershoot stays on the pending list.

## Modes and wake-up

In power-down (EN = 0) every bias current is off, IBIAS is opened, CH is held at VBL, the preamplifier output is pulled to VDD, and hc_ctrl holds PRST and FAST at 1 and keeps the counter from the third rising clk edge after EN falls. clk may be stopped from that edge until the enable edge, and runs from the enable edge, because hc_ctrl samples EN only on clock edges. rst_n of hc_ctrl must stay low until VDD is in range; PRST and FAST are 1 in reset.

| time after the synchronised EN and BIASOK (go) | event |
|---|---|
| 0 | bias is up (BIASOK rises about 0.3 us after EN); the preamplifier is a follower through the switch across Cf, and its source gate filter is bypassed; CH is parked at VCM |
| 16 cycles (0.8 us) | PRST falls; Mf and Mpz return to the replica bias, the precharge puts OUT at its level, CH is released |
| from PRST | the settling mode integrates with a time constant of 0.3 to 0.7 us |
| 100 cycles (5 us), and QUIET held for 10 cycles | the freeze is armed: FAST then follows the raw QUIET, so the settling mode stops while a pulse is out of the window |
| at least 140 cycles (7.0 us) and QUIET held for 40 cycles (2 us) | FAST falls; the holder hands back to the slow loop |
| FAST fall + up to 10 cycles | take-back: if the synchronised QUIET falls, FAST rises again and the 2 us hold starts over |
| FAST fall + 20 cycles (1 us) | READY rises; window hits are counted from here |
| 400 cycles (20 us) | time-out: FAST falls even if QUIET never held, and status[0] is set |

status[1] is set when the synchronised EN has been high for 80 cycles (4 us) without BIASOK; PRST and FAST then stay 1 and READY 0. Both status bits clear when EN falls.

The wake-up and start-up benches judge AOUT against the slow loop's equilibrium, the operating point of the same netlist with EN = 1, PRST = 0 and FAST = 0, computed in its own ngspice process. The handback bench does the same for one mismatch sample: it finds both equilibria, checks QUIET at the settling one, drops FAST with a 2 ns edge at 7.2 us after the enable edge (where the quiet wake-up drops it) and reads AOUT at 10 us.

A window hit is a HITL pulse during which HITH never rose. HITL and HITH each set a capture flop on their rising edge; the capture flops are held cleared while READY is low; the counter increments when the captured HITL has ended with no HITH captured.

## Budgets as measured

| quantity | budget | limit |
|---|---|---|
| gain (mV/fC) | 36 to 46 over the five corners | 32 to 48 |
| ENC (e) | 270 on the schematic at every corner | 300 |
| hand-back shift | 1 mV sigma | wake-up within 3 mV at 10 us |
| active power (mW) | 0.75 at tt | 0.8 at tt |
| power-down current, clk stopped, hc_ctrl not included (uA) | 0.2 at tt | 2 at tt |

The figures of the sign-off run are in the README.

## Benches and CPU

CPU times are user and system time of `signoff sim signoff/hoardcount.toml BENCH --corner tt` on 2026-12-22 (leakage_step on 2026-12-23), on a machine that ran other work, so they spread by several percent (CPU time of the channel runs, design notes).

| bench | what it runs | CPU at tt |
|---|---|---|
| gain | 0.5 to 10 fC, 20 us apart | 1.6 min |
| noise | .noise at AOUT with each contributor, 1 fC pulse | 0.3 min |
| wakeup | both equilibria from operating points; wake-up with hc_ctrl from power-down; runs with hits at 1.5, 5.0 and 5.9 us, with one 50 fC hit at 5.0 us, with hits at 3.9 and 7.6 us, with a hit 0.2 us before the quiet run's FAST fall, and with a 0.4 fC hit 1 us before it | 6.5 min |
| handback | both equilibria, QUIET at the settling one, the hand-back from it | 0.2 min a sample |
| holder_loop | loop broken across the injection resistor, both modes | 0.3 min |
| pileup | 100 pulses of 5 fC at 100 kHz, FAST low; baseline shift, undershoot after the first pulse, lowest baseline between pulses | 4.2 min |
| leakage_step | operating point with 8 nA of detector leakage; the leakage stepped from 4 to 8 nA in the slow mode, 600 us after the step | 0.3 min |
| power | active then power-down, one transient | 0.4 min |
| count | calibration; wake-up with hc_ctrl and hits before READY, below, inside and above the window, grazing each threshold; a second run with VTHH = VBL + 420 mV | 4.0 min |
| stability | preamplifier and the four shaper loops, each broken in place | 0.4 min |
| startup | operating-point reference; 10 us and 100 us supply ramps with EN high and hc_ctrl, held in reset until 1 us after the ramp | 3.8 min |
| trim | per mismatch sample, trip points at every code and the trim choice | 0.1 min a sample |
| agreement | block runs for the model's parameters, one 5 fC hit on the model and on the transistors | 0.5 min |
| model | block runs, .noise of the chain, a Poisson train and a threshold scan on the model | 1.3 min |

## Changes from the reviewed plan

- The charge gain into the CR stage is 2.35 and the integrator gains 1.66, 1.46 and 3.6, with time constants of 135 to 140 ns (plan: 1.5; 2.6, 1.73, 2.6; 167 ns).
- Mf and Mpz are units of 0.15/30 um in moderate inversion, N = 20 (plan: ten copies of one Mf).
- The holder's slow mode has a unity-gain frequency of 17 to 47 kHz (plan: 1 kHz), because its tail currents are kept well above the leakage of the mirror at 105 C and its pair is wide for the settling mode's speed.
- The injection pair is referred to VCM, with a fixed sink and a tail from the constant IBIAS copy; the error amplifier's currents come from the constant-gm reference.
- The error amplifier's mirror has an output cascode biased by a replica stack, and the hand-back charge of its diode is balanced by a capacitor from FAST.
- The QUIET window is n UT ln 2 on each side (plan: about 8 mV), wider than the holder's own offset and the output noise.
- The earliest FAST fall is 140 cycles after go (plan: 4 us); the time-out is 400 cycles (plan: 8.5 us), with status outputs; a hand-back disturbed by a hit is taken back, and FAST follows QUIET once the freeze is armed.
- The preamplifier output is pulled to VDD in power-down, and the bench detector's leakage keeps flowing below 0 V.
- The preamplifier's input-branch source has a low-pass gate filter bypassed during PRST, and its folded-branch sink is degenerated.
- At PRST's fall the preamplifier output is precharged through a capacitor to IN, with twenty times its charge taken from PZ, and CH is parked at VCM during PRST, so that the wake-up is settled before the earliest hand-back under mismatch.
