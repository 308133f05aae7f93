Design review
=============

The channel plan was reviewed twice before and during the first transistor design. Each case below was found by working a concrete case through the plan. The table gives its severity, the fix and the run that covers it. "Open" means that the run exists and the case is still on the pending list.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - case
     - failing case
     - severity
     - fix
     - run that covers it
   * - R1
     - Injected at the first integrator, the settling loop held three shaper poles and needed a proportional path, whose offset decayed too slowly to meet the wake-up time.
     - blocks wake-up
     - The holder injects at the summing node of hc_rc_out, so one pole is in its loop, and both modes are one integrator on one capacitor. The error amplifier's current comes from an rppd-referenced constant-gm reference with a start-up circuit.
     - holder_loop prints both unity-gain frequencies and margins at every corner. wakeup prints the error before the FAST fall, the hand-back step and the error at 10 us.
   * - R2
     - A hit during the settling mode leaves its area on the holder capacitor at the hand-back, and the slow loop keeps the baseline low long after.
     - blocks wake-up and counting
     - hc_holder has a QUIET window detector (about 15 mV each side of VBL, from 3:2 input pairs). hc_ctrl lowers FAST only after QUIET has held for 2 us, and raises READY 1 us later.
     - wakeup runs with 5 fC hits at 1.5, 5.0 and 5.9 us and with one 50 fC hit at 5.0 us. count has hits during settling.
   * - R3
     - Taking the final value from the end of a short run hides a slow-loop error.
     - false pass of wake-up and start-up
     - The reference is the operating point of the same netlist with EN = 1, PRST = 0 and FAST = 0, computed in its own ngspice process.
     - wakeup and startup. The planted fault that leaves a 10 mV holder offset at the hand-back is not built yet and stands in the pending list.
   * - R4
     - With EN high on a supply ramp, the logic released PRST and FAST before the amplifiers could bias.
     - blocks start-up
     - hc_bias gives BIASOK once both the IBIAS copy and the constant-gm reference carry a fair share of their currents, and hc_ctrl runs from the synchronised EN and BIASOK.
     - startup with 10 us and 100 us ramps, hc_ctrl in the run.
   * - R5
     - The noise budget left out the integrator resistors and the CR amplifier's noise gain.
     - costs margin
     - Charge gain 1.5 in the CR stage and low-impedance first integrator, as planned. The preamplifier's bias chain, which its 18:1 source amplified, is filtered (see the design note on it).
     - noise prints each contributor at every corner.
   * - R6
     - Neither pair alone covers the threshold range at slow_cold.
     - blocks counting at slow_cold
     - hc_comparator has a complementary input pair.
     - ``make trip`` sweeps the trip point over 0.30 to 0.76 V with codes 0, 4 and 7 at tt, slow_cold and fast_hot. count runs at slow_cold with thresholds at 0.40 and 0.55 V.
   * - R7
     - A pulse that just trips HITH can fall back under it within one clock period, so an above-window hit could be counted.
     - minor
     - HITL and HITH each set a capture flop on their rising edge, cleared after the window decision.
     - count's second run sets VTHH = VBL + 420 mV and places hits 12, 20 and 30 mV above it.
   * - R8
     - The CPU estimate left out the fault phase.
     - costs margin on the run time
     - Faults aim at short benches. The whole run time and the longest bench are given in the README.
     - the whole sign-off run.
   * - R9
     - A proportional path beside the integrator drops the difference of two offsets at the hand-back.
     - costs margin
     - Removed with R1. The error amplifier stays in weak inversion in both modes, so its random offset does not change at the hand-back.
     - wakeup prints the hand-back step. The 30-sample mismatch run of wakeup is not built yet.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - case
     - failing case
     - severity
     - fix
     - run that covers it
   * - 1
     - A time-out at 8.5 us forced FAST low during a second hit, leaving its disturbance to the slow loop.
     - blocks counting after wake-up
     - The time-out is removed. FAST stays high and READY low until QUIET has held for 2 us, and the QUIET window is about 15 mV wide on each side, wider than its own offset.
     - wakeup's run with 5 fC hits at 3.9 and 7.6 us.
   * - 2
     - In power-down the detector leakage pulls IN far below ground, because nothing feeds Mf.
     - device stress in the normal idle state
     - hc_csa pulls its output to VDD while EN is low, so Mf (fully on during PRST) feeds the leakage. The bench detector's leakage is a diode from a -2 V rail, which keeps sinking 4 nA below 0 V.
     - power prints IN in power-down and its minimum (1.20 V and 0.41 V at tt).
   * - 3
     - Hand-back came before the preamplifier output had settled, so a threshold mismatch between Mf and Mpz moved the baseline after the hand-back.
     - costs wake-up margin
     - The earliest FAST fall is 140 clock cycles (7.0 us) after the synchronised EN and BIASOK, about 7.5 us after the enable edge.
     - wakeup prints the FAST fall time. The wake-up run with Mf to Mpz mismatch is not built yet.
   * - 4
     - On a slow supply ramp BIASOK rose at about 0.6 V and the logic handed back before the amplifiers worked.
     - blocks start-up
     - rst_n of hc_ctrl must stay low until VDD is in range, with PRST and FAST at 1 in reset. The start-up bench holds rst_n low until 1 us after the end of the ramp and runs hc_ctrl.
     - startup with 10 us and 100 us ramps.

Review of the channel as built
------------------------------

The design as built, with its changes from the reviewed plan, was reviewed once more against the specification alone, by reading and hand calculation. The cases below were reported; each line gives what the simulations then showed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - case
     - failing case
     - severity
     - fix or reason for none
     - run that covers it
   * - A1
     - With IN parked at VDD in power-down, Mf sees only V(IN) as its gate drive during PRST, so IN might reach its operating point too late for a 10 us wake-up.
     - blocks wake-up if Mf is too weak
     - None needed. IN is within a few mV of its operating point before PRST falls at every corner, because the preamplifier pulls its output and, through Cf and Mf, IN down as a follower.
     - wakeup (7.2 us at tt and slow_cold) and reset_drift, which records IN through the wake-up.
   * - A2
     - When FAST drops the error amplifier's tail, the charge on the mirror's diode node leaves through CH and moves AOUT after the fast loop has gone.
     - blocks wake-up at fast_hot if the node is large
     - None needed as long as the measured step stays under budget. The hand-back step is printed at every corner.
     - wakeup prints handback_step_mv (-1.6 mV at tt, -1.5 mV at slow_cold).
   * - A3
     - Pair and mirror mismatch, and leakage into CH at 105 C, change the slow-mode equilibrium and so the hand-back step.
     - costs wake-up margin
     - The CH preset switch is 2 um long. The mismatch part is not measured yet.
     - the 30-sample mismatch run of wakeup, on the pending list.
   * - A4
     - With no time-out, any hit later than about 3.7 us after the enable edge pushes the hand-back, and so the wake-up, past 10 us; at 100 kHz that is about a third of wake-ups.
     - costs margin under flux
     - Accepted. The second review showed that a time-out hands a hit's disturbance to the slow loop, which costs counts; a late hand-back only delays READY. The wake-up row is judged without hits.
     - wakeup's run with hits at 3.9 and 7.6 us prints its FAST fall and final error.
   * - A5
     - A hit that starts just before the FAST fall is not yet seen by hc_ctrl, and the settling mode integrates its rising edge, leaving several mV on the slow loop.
     - costs margin
     - Not fixed yet. A fix is to raise FAST again when QUIET falls within about 0.5 us of the hand-back.
     - pending (handback_hit).
   * - A6
     - The new integrator gains set an ideal peak gain of 47 mV/fC, near the 48 mV/fC limit, so a low cap_cmim could push fast_hot over it.
     - costs margin
     - None needed. fast_hot already carries the low (bcs) capacitors and gives 45.1 mV/fC; a high cap_cmim only lowers the gain.
     - gain at every corner.
   * - A7
     - The second integrator's output falls to about 0.1 V at 10 fC at fast_hot, where its output NMOS leaves saturation.
     - costs linearity margin
     - Accepted for now. The nonlinearity at fast_hot is 0.26 % against 2 %.
     - gain (nonlinearity) and levels at fast_hot.
   * - A8
     - The bench table adds to about 36 CPU minutes at one corner, above the 30 minute aim once the extracted repeats come.
     - costs CI time
     - The command benches start their independent ngspice runs together, and the sign-off tool runs benches and corners in parallel.
     - the whole sign-off run, timed in the README.
   * - A9
     - The block currents of the plan add to 0.56 mW, but 0.70 mW is measured.
     - minor
     - The plan's block currents were estimates. The row is met, and the power bench gives the total only.
     - power.
   * - A10
     - A HITH captured when READY rises between HITL and HITH, or a HITL edge in the cycles after EN falls, could upset the count.
     - minor
     - The first case is handled: a captured HITH also arms the decision and is cleared when its pulse ends. The second is not tested yet.
     - the logic bench in Icarus, on the pending list.

Review of the first cut
-----------------------

The first cut met every transistor row at tt, slow_cold and fast_hot on the schematic. It was then read once more and run at the crossings of the range and under mismatch of the holder's two modes. The lock gained two corners (slow_hot and fast_cold) and the row wakeup_mismatch. The cases below were found in that review, and each line gives the fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - case
     - failing case
     - severity
     - fix or reason for none
     - run that covers it
   * - R10
     - BIASOK stayed low at tt and ff, 1.32 V, -40 C, so the channel never woke. The bias-good detector's pull-downs (0.15/20 um NMOS with their gates at VDD) carried 1 to 2 uA when cold.
     - blocks wake-up
     - The pull-downs are copies of a PMOS's off leakage (1 pA at ss -40 C, 54 nA at ff 105 C), and bk1 compares the IBIAS copy with one reference unit, so every compared pair is apart by a factor of 2.2 or more.
     - bias over 1.08 to 1.32 V and -40 to 105 C at every corner (sweeps configuration); startup, wakeup and count at fast_cold in the sign-off run.
   * - R11
     - The QUIET window sat at -33/+11 mV about VBL at tt and had no lower edge at ff 1.32 V 105 C; QUIET was low at the settling equilibrium in 11 of 30 samples at fast_hot.
     - blocks wake-up under mismatch
     - Each window edge is a 2:1 PMOS pair of 8/2 um units in weak inversion, whose mirror output drives a replica of the mirror diode loaded by half the tail, so it trips with matched drain voltages at n UT ln 2 from VBL (21 to 25 mV at slow_cold, 28 to 32 mV at tt).
     - ``make quiet-window`` (30 samples at tt, slow_cold and fast_hot, recorded in doc/quiet_window.md); handback checks QUIET at the settling equilibrium in each sample; the holder's own row holder_window_room on the drawn block.
   * - R12
     - The two holder modes settled 1.85 mV apart at fast_hot and up to 4.7 mV apart under mismatch, because the error pair left weak inversion in the settling mode.
     - blocks wake-up under mismatch
     - The pair (4/16 um) and its mirror (0.5/8 um) are sized to the same inversion level, so their gm/ID move together when FAST changes the tail (25 nA and 0.8 uA). The mirror is long and narrow because a wide NMOS leaks as much as the slow current at ff 105 C. A 100 fF capacitor slows the cascode replica to the mirror diode's pace, and a 9 fF capacitor from FAST's inverter returns the diode's gate charge to CH.
     - handback (row wakeup_mismatch, 30 samples at tt, slow_cold and fast_hot on the drawn holder); wakeup prints both equilibria and their difference.
   * - R13
     - hc_ctrl had no way out when QUIET or BIASOK never came, and nothing outside could tell.
     - a dead channel goes unseen
     - A time-out hands back 400 cycles (20 us) after go; status[0] says the wake-up timed out and status[1] that BIASOK has not come 80 cycles (4 us) after EN. Hits stay uncounted until READY.
     - the co-simulation tests with QUIET held low and with BIASOK held low; wakeup, count and startup fail a run whose status is set.
   * - R14
     - A hit within about 250 ns before the FAST fall is integrated by the settling mode and left for the slow loop.
     - costs counts after wake-up
     - hc_ctrl takes the hand-back back when the synchronised QUIET falls within 10 cycles of the fall, and once QUIET has held for 10 cycles (and 100 cycles after go) FAST follows the raw QUIET, so the settling mode stops while a pulse is out of the window. The case is not met: the start of the pulse, before QUIET falls, is still integrated.
     - wakeup's case handback_hit (a 5 fC hit 0.2 us before the quiet run's FAST fall): 3.1, 10.7, 1.1, 16.9 and 4.5 mV at 10 us at tt, slow_cold, fast_hot, slow_hot and fast_cold in the sign-off run, against the 3 mV of the wake-up row; on the pending list with its attempts in the design notes.
   * - R15
     - ENC was 322 e at ss 1.08 V 105 C. Mf read 1.4 times the detector's shot noise although it carries the same 4 nA.
     - blocks the ENC row in range
     - The kit's PMOS card gives 1.85 times 2qI of channel noise in weak inversion, about 1.2 times in moderate inversion, so Mf is two 0.15/30 um units at 2 nA each. The charge gain into the CR stage went from 1.5 to 2.35, the shaper amplifiers' tails from 8 to 24 uA with pairs in 8 um fingers.
     - noise at every corner with each contributor (the sign-off run, see the README); noise at the six crossings (doc/crossings.md).
   * - R16
     - Gain at ff 1.32 V -40 C was 47.5 mV/fC against the 48 limit, and Mf was one device against ten Mpz units.
     - costs the gain row under mismatch
     - Mf is two units and Mpz forty units of the same 0.15/30 um device. The spread of gain over the corners follows the peaking time (rppd), 36 to 47 mV/fC.
     - gain at every corner; ``make gain-mismatch`` (30 samples at fast_cold, doc/gain_mismatch.md).
   * - lesser
     - A trim code set at 27 C is off at -40 and 105 C; with the first window the lower QUIET edge vanished at ff 1.32 V 105 C; comments called the holder's pair "weak inversion in both modes".
     - minor
     - The trim spread at both ends of the range is recorded. The 2:1 window has both edges at every corner and crossing. Comments and the architecture give the operating points that the runs show.
     - ``make trim-temperature`` (doc/trim_temperature.md); ``make quiet-window``; wakeup's case "large" (50 fC during settling) prints its error before the hand-back and at 10 us.

Review of the channel after the first cut
-----------------------------------------

The design as changed above (doc/architecture.md) was reviewed once more against the specification alone, by reading and hand calculation, with the aim of breaking it. The cases below were reported; each line gives what the runs showed or what is open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - case
     - failing case
     - severity
     - fix or reason for none
     - run that covers it
   * - B1
     - With a charge gain of 2.35, the CR stage's output falls by 235 mV at 10 fC from a level 13 mV under VCM, to about 0.05 V where VCM is 0.30 V, and its output NMOS leaves saturation.
     - could block the linearity row
     - None made. The gain bench measures the deviation from a straight fit over 0.5 to 10 fC at every corner and the crossings, and it stays far under 2 %.
     - gain (nonlinearity) at every corner, see the README; gain at the six crossings (doc/crossings.md).
   * - B2
     - A hit whose peak stays just inside the QUIET window during the 2 us hold is integrated by the settling mode and handed to the slow loop, some 6 mV at 10 us by hand calculation.
     - costs margin in use
     - Not fixed. Seven designs of a rise edge that compares AOUT with its own average were run (design note on the hit inside the QUIET window). The last met the case at tt and slow_hot but was not adopted, because its trip falls to 0.7 mV over the average in one of 30 samples at slow_cold, within the output noise.
     - wakeup case subwindow at every corner (a 0.4 fC hit 1 us before the FAST fall, QUIET never falls): 2.7 to 6.5 mV at 10 us in the sign-off run of 2026-12-22; on the pending list (subwindow_hit).
   * - B3
     - The settling loop has 6.2 us, 4.5 time constants, from the PRST fall to the earliest hand-back, and the start error includes CH released from VBL and the preamplifier output falling from VDD through Cpz.
     - could block the wake-up row at slow_cold
     - None made. The wake-up row is met at every corner with its start from power-down, and the quiet run's error before the hand-back is printed.
     - wakeup at every corner (wake_us, error_before_fast_mv), see the README.
   * - B4
     - The mirror diode's charge at the hand-back follows temperature, while the 9 fF balancing capacitor's charge follows the supply, so the balance drifts by about 1 mV at AOUT at the ends of the range.
     - costs margin
     - None made. The drift was measured at the corners and crossings.
     - handback in 30 samples at tt, slow_cold and fast_hot (row wakeup_mismatch); handback at the six crossings, nominal (doc/crossings.md).
   * - B5
     - The benches add to about 165 CPU minutes, which leaves little room in 30 minutes on 8 cores for layout checks and the model runs still to come.
     - costs CI time
     - The longest benches start their independent runs together; pileup runs at a 200 ns step limit with the same figure (5.66 against 5.71 mV at slow_cold). Pileup and count run at reltol 1e-3, which moved the baseline of a 20-pulse train by 0.02 mV against 1e-4 at tt and cut pileup from 10 to about 7 CPU minutes a corner. The hand-back fault is aimed at the nominal hand-back row (five runs) instead of the 90 mismatch samples.
     - the whole sign-off run, timed in the README.
   * - B6
     - After the time-out, a take-back on a QUIET fall could restart the hold and leave READY unbounded.
     - minor
     - None needed: the take-back is refused once the time-out has passed, and FAST then stays 0.
     - the co-simulation test with a take-back and a time-out (ctrl_cosim_takeback_timeout).
   * - B7
     - A HITH captured after READY, from a pulse whose HITL rose just before READY, would block the next window hit.
     - minor
     - None needed: a captured HITH arms the decision by itself and is cleared when its pulse ends (case A10 above).
     - the logic bench in Icarus, on the pending list.
   * - B8
     - The block currents of the architecture add to 0.60 mW against the 0.70 mW measured.
     - minor
     - The per-block currents were estimates of the first plan and are no longer listed; the power bench gives the measured total.
     - power at tt.
   * - B9
     - By hand calculation the bias-good comparison on bk2 is only 1.8 apart at -40 C.
     - minor
     - None needed: the simulated minimum is 2.23 (ss, -40 C, 1.08 V).
     - bias over 1.08 to 1.32 V and -40 to 105 C at every corner (sweeps configuration).

Review of the signed-off channel
--------------------------------

The channel signed off at five corners with hc_holder and hc_rc_out extracted. It was then run the way chips come out, one mismatch draw at a time, and read as a design review. The cases below were found; each line gives the fix and the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - case
     - failing case
     - severity
     - fix or reason for none
     - run that covers it
   * - R17
     - The quiet wake-up from power-down missed 10 us in 13 of 30 mismatch samples at slow_hot and 12 of 30 at slow_cold. FAST fell at its earliest with AOUT still 2 to 6 mV from the settling level, and AOUT kept moving for 5 to 10 us after the fall, because the preamplifier output climbed to its level on the detector leakage and the Mf:Mpz mismatch turned the climb into a baseline drift.
     - blocks the wake-up row under mismatch
     - The preamplifier output is precharged at PRST's fall, with the matching charge taken from PZ. CH is parked at VCM during PRST. The error pair is 16/4 um, in weak inversion at the fast tail, which speeds the settling mode two to three times. The hand-back capacitor is 12 fF, which centres the step between the hot and cold corners (design notes, wake-up under mismatch).
     - wakeup_mismatch, 30 samples at tt, slow_cold and slow_hot on the extracted core, in the sign-off run; make wakeup-mismatch at the five corners (doc/wakeup_mismatch.md); wakeup at five corners.
   * - R18
     - The slow loop follows pulses. An isolated 5 fC pulse is followed by an undershoot of 6 to 9 % of its peak, and the baseline between the pulses of a 100 kHz train dips by up to 23 mV.
     - costs energy resolution at rate
     - Open. Cutting the slow tail while AOUT is above the window brought the undershoot at tt from 14 to 3.6 mV, but the mirror's gate charge still reached CH, and every gear run of the train then stopped with 'timestep too small' about 1 us after a hit. The faster settling mode of R17 also made the slow loop faster. The attempts are in the design notes (undershoot after a pulse).
     - pileup prints the undershoot after the isolated first pulse and the lowest baseline between pulses (rows undershoot and lowest_baseline); leakage_step restores a step of the detector leakage from 4 to 8 nA (row leakage_restore); all at five corners in the sign-off run.

Lesser cases of the same review:

- The handback bench read its error 2.5 us after its own FAST fall. It now drops FAST at 7.2 us after the enable edge, where the quiet wake-up drops it, and reads AOUT at 10 us (handback at five corners, row handback_nominal).
- Gain, undershoot and wake-up at detector leakage of 0, 1, 4 and 10 nA at tt, slow_cold and fast_hot are recorded by make leakage (doc/leakage.md), which also prints Mf's source-drain voltage.
- Power-down current is given at the five corners in the datasheet, from the power bench; the row stays at tt.
- The power bench runs no logic, so its power-down figure holds with clk stopped. The datasheet states when clk may stop, and its comparison with the prototype gives the holder margins of the sign-off run.
- The datasheet says that the counter clears on rst_n alone, and doc/architecture.md states the slow loop's undershoot as the runs show it.
- make takes PDK_ROOT and FLOW_HOME from the environment and falls back to the machine's paths, as .ci/run does.
- d_cosim lowercases its .vvp path, so a clone under a path with capitals could not run the logic. The benches copy the .vvp into each run folder and name it there; tests/test_logic_path.py runs a co-simulation deck from a folder whose name holds capitals.

Review of the redesigned wake-up
--------------------------------

The design as changed for R17 (doc/architecture.md) was reviewed once more against the specification alone, by reading and hand calculation. The cases below were reported; each line gives what the runs showed or what is open.

.. list-table::
   :header-rows: 1
   :widths: 6 40 12 30 30

   * - case
     - failing case
     - severity
     - fix or reason for none
     - run that covers it
   * - C1
     - With the settling mode at up to 0.5 of the last integrator's pole, the amplifier delay and the mirror pole leave about 57 deg, under the 60 deg row.
     - could block the holder margin row
     - None made. On the extracted core the settling mode sits at 230 to 520 kHz with 63.3 deg at fast_cold as the least margin.
     - holder_loop at five corners on the extracted core, in the sign-off run; holder_loop at the six crossings (make crossings).
   * - C2
     - The pileup row passes or fails with the point where the baseline is read, which the plan did not state.
     - could block the baseline shift row
     - The locked row reads the baseline 9.5 to 10 us after the last pulse. The pileup bench also prints the lowest baseline between the pulses of the train, judged by a row of the project's own at the same 25 mV.
     - pileup at five corners (rows baseline_shift and lowest_baseline).
   * - C3
     - The slow and settling modes differ by only 11 to 16 times in crossover for a 32 times change of tail, so the pair is not in weak inversion at the fast tail.
     - costs margin
     - None made. The crossovers are measured and the wake-up is judged on them.
     - holder_loop at five corners.
   * - C4
     - At 10 fC the CR stage output falls to about 0.05 to 0.08 V where VCM is 0.30 V, and the second integrator's to about 0.12 V.
     - could block the linearity row
     - None made. The gain bench measures the deviation from a straight fit at every corner, at the crossings and at 0 to 10 nA of leakage.
     - gain at five corners; make crossings; make leakage.
   * - C5
     - The stage amplifiers cost 22 % of the gain at slow_hot, and at slow transistors with fast rppd the gain could reach 32.5 to 34 mV/fC.
     - costs margin
     - None made in this change.
     - gain at the six crossings (make crossings, doc/crossings.md).
   * - C6
     - An ideal current source for the detector leakage would leave its shot noise out of the ENC.
     - costs margin
     - None needed. The bench detector's leakage is a reverse-biased diode, whose 2qI shot noise .noise sees, and the noise bench lists its contribution.
     - noise at five corners.
   * - C7
     - A hit between the end of the take-back window and READY is neither taken back nor counted, and leaves 9 to 25 mV at 10 us.
     - costs counts after wake-up
     - Open. It is the case handback_hit of the pending list.
     - wakeup cases handback_hit and subwindow at five corners.
   * - C8
     - At PRST's fall the 500 fF leave PZ at once while Cpz returns the charge only as OUT climbs, so the shaper sees a pulse.
     - minor
     - None made. The pulse is over about 2 us after PRST's fall, within the settling mode.
     - wakeup_quiet (AOUT from the enable edge).
   * - C9
     - The bench CPU times add to more than the 30 minute aim of CI.
     - costs CI time
     - The quiet wake-up deck stops 21.5 us after the enable edge, uses KLU and saves six vectors. The whole run's CPU time is in the README and the pending list.
     - the whole sign-off run, timed.
   * - C10
     - The settling loop freezes the low-frequency part of AOUT's noise into CH at the hand-back, about 0.7 to 0.85 mV rms left at 10 us, which no noiseless transient shows.
     - costs margin
     - Open. Not run.
     - none yet.
   * - C11
     - The budget table of the architecture gave no figure for linearity, wake-up, holder margin and baseline shift.
     - minor
     - The figures of the sign-off run are in the README, each with the bench that made it.
     - the sign-off run.
