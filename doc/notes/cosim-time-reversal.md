# Icarus shim's time-reversal report in a channel run

The wakeup run at slow_hot stopped on an ngspice "Error" in its case with hits at 3.9 and 7.6 us: "Error: time reversal (1.5946841e-05->1.594683286e-05) in Icarus Shim VPI!". The shim prints this when ngspice rejects a time step after the logic has already run past the step's start by more than one tick (1 ps with the logic's timescale), and then waits for ngspice to catch up, so the run goes on (vpi.c of ngspice's Icarus shim). The reversal here was 8 ps, against a 50 ns clock and 100 ps bridge delays. The freeze of the settling mode makes FAST follow QUIET between clock edges, which gives ngspice more steps to reject near a logic event.

The channel benches now drop such reports when the reversal is under 1 ns and fail the run on a larger one; every other "Error" still fails it.

The bench clock later became a digital source (d_osc) feeding hc_ctrl directly, because the analog clock's two breakpoints every 25 ns doubled the CPU time of every run with the logic. With the longer steps that ngspice then takes, the reversal grew to 8.3 ns at the PRST fall of the wakeup run at fast_hot (maximum step 20 ns). The runs with the logic now cap the step at 5 ns, which bounds the reversal, and the benches fail a run whose reversal exceeds 5 ns, a tenth of the clock period. The wakeup, count and startup benches at the five corners then gave the same figures as with the analog clock (wake-up 7.17 to 9.49 us, count errors 0, start-up 8.12 to 18.7 us, `signoff sim signoff/hoardcount.toml BENCH --corner ...` on 2026-12-22), in about 58, 34 and 34 CPU minutes for the five corners.
