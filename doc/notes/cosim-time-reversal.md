# Icarus shim's time-reversal report in a channel run

The wakeup run at slow_hot stopped on an ngspice "Error" in its case with hits at 3.9 and 7.6 us: "Error: time reversal (1.5946841e-05->1.594683286e-05) in Icarus Shim VPI!". The shim prints this when ngspice rejects a time step after the logic has already run past the step's start by more than one tick (1 ps with the logic's timescale), and then waits for ngspice to catch up, so the run goes on (vpi.c of ngspice's Icarus shim). The reversal here was 8 ps, against a 50 ns clock and 100 ps bridge delays. The freeze of the settling mode makes FAST follow QUIET between clock edges, which gives ngspice more steps to reject near a logic event.

The channel benches now drop such reports when the reversal is under 1 ns and fail the run on a larger one; every other "Error" still fails it.
