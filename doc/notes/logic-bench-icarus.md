# Icarus traps in the hc_ctrl testbench

The first runs of the testbench failed on its own stimulus, not on hc_ctrl. A hit started with `fork ... join_none` had not begun when the count check looked for active hits in the same time step, so the check passed over a CR-RC3 pulse still on its rise and every later count was off by one. The hit tasks now end with `#0`, which lets the forked pulse start first. A task that took a queue as an argument stopped elaboration in Icarus 13 ("function argument events type=8?!"), so the observed events are kept in a fixed array. The model moves hitl and hith in one step, and two separate always blocks saw them in either order, so one block now takes both with hitl's rise first. A variable declared as `logic rst_n = 1'b0` gives no falling edge at time 0, so hc_ctrl stays unknown until the first clock edge, whereas `initial rst_n = 1'b0` does give one. The reset test uses the declaration and checks from the first edge.
