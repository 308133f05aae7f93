# hc_ctrl

hc_ctrl is the control logic of the channel. It runs the wake-up sequence from the 20 MHz clock, sets the baseline holder's mode (FAST) and the preamplifier reset (PRST), reports a wake-up that timed out or a bias that never came, and counts window hits in a 16-bit saturating counter once READY is asserted. It is synthesisable SystemVerilog in `hc_ctrl.sv`. In the channel simulations it runs in Icarus Verilog inside ngspice's d_cosim code model, through the wrapper `hc_ctrl_cosim.sv`.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 20 MHz clock (50 ns period); may be stopped from the third rising edge after en falls until en rises |
| rst_n | in | 1 | asynchronous reset, active low; held low by the bench's power-on reset until the supply is in range |
| en | in | 1 | channel enable, synchronised by two flops |
| biasok | in | 1 | bias reference is up, synchronised by two flops |
| quiet | in | 1 | baseline is within the holder's quiet window, synchronised by two flops, and also gates fast directly |
| hitl | in | 1 | low comparator output |
| hith | in | 1 | high comparator output |
| fast | out | 1 | holder settling mode, 1 = fast, gated by the raw quiet once the freeze is armed |
| prst | out | 1 | preamplifier reset, 1 = reset |
| ready | out | 1 | wake-up is complete and window hits are counted |
| status | out | 2 | wake-up status, see below |
| count | out | 16 | window hits, saturating at 65535 |

Every output except fast is a flop clocked on the rising edge of clk. fast is the AND of a flop and the raw quiet input once the settling freeze is armed (see below), so it can change between clock edges. The counter keeps its value through power-down and is cleared only by rst_n.

en is sampled only on rising clock edges. prst and fast rise, ready falls and status clears on the third rising edge after en falls, and only then may clk stop. It must run again from the rising edge of en, because the wake-up sequence counts clock edges from it. A clock stopped together with en leaves prst and fast low through power-down and the next wake-up without its sequence.

| status bit | name | set when | cleared |
|---|---|---|---|
| status[0] | timed_out | fast falls on the time-out, with quiet not held | when the synchronised en falls, and by rst_n |
| status[1] | no_bias | the synchronised en has been 1 for 80 cycles (4 us) with the synchronised biasok at 0 | when the synchronised en falls, and by rst_n |

A status bit stays set while en stays high, even after the condition has gone, so a supervisor that reads it late still sees it.

## Wake-up sequence

The sequence runs from go, the AND of the synchronised en and biasok. While go is low (and while rst_n is low) prst and fast are 1, ready is 0, the sequence timers are cleared and the hit capture flops are held cleared. go rises on the second clock edge after the later of the en and biasok edges.

| event | condition | localparam |
|---|---|---|
| prst falls | 16 cycles (0.8 us) after go rises | PRST_CYCLES |
| fast falls (hand-back) | at least 140 cycles (7.0 us) after go rises, and the synchronised quiet has been 1 for 40 consecutive cycles (2 us) | SETTLE_CYCLES, QUIET_CYCLES |
| fast falls (time-out) | 400 cycles (20 us) after go rises, if quiet has not held by then; timed_out is set on the same edge | TIMEOUT_CYCLES |
| fast rises (take-back) | the synchronised quiet is 0 on one of the first 10 clock edges (0.5 us) after fast fell, and the time-out has not been reached. The fast output itself rises when the raw quiet returns. | TAKEBACK_CYCLES |
| freeze is armed | the synchronised quiet has been 1 for 10 consecutive cycles (0.5 us) while the fast flop is 1, and at least 100 cycles (5 us) have passed since go | ARM_CYCLES, ARM_START |
| fast follows quiet | from the arming edge until go falls, fast is 0 while the raw quiet input is 0 | |
| ready rises | 20 cycles (1 us) after fast falls | READY_CYCLES |
| no_bias is set | 80 cycles (4 us) after the synchronised en rises, if the synchronised biasok is still 0 | BIAS_CYCLES |

When quiet holds from early in settling, fast falls on the 140th cycle after go. A hit during settling restarts the 2 us hold and delays the hand-back.

Internally the sequence drives a fast flop (fast_state), and the hold count, the time-out, the take-back, ready and timed_out all follow that flop. The fast output equals it until the freeze is armed.

The time-out hands back whatever quiet does, so that the channel counts rather than stays dead, and timed_out tells the reader that the baseline was not seen to settle. It sits at 400 cycles, close to three times the earliest hand-back, to leave room for several hits during settling. Once the time-out has been reached there is no take-back, because quiet is likely to be low at that point and the hand-back would be taken back at once.

The take-back covers a hit that arrives within about 250 ns before the hand-back. Settling mode has integrated part of it onto the holder capacitor, which by the hand calculation in the design review of the channel plan is about 17 mV at AOUT for 5 fC and takes the slow loop some 13 us to remove. Such a hit takes AOUT out of the quiet window within about half the shaper's peaking time (519 ns at tt, hoardcount channel architecture, section Blocks), and the synchronisers add two cycles, so its quiet drop is seen within about 0.5 us of the hand-back. hc_ctrl then sets the fast flop again, the quiet hold starts over and the next hand-back follows 40 cycles after the synchronised quiet returns, or on the time-out. Because the freeze is armed by then, the fast output stays 0 until AOUT is back in the window, and the settling mode then removes what it had integrated. A quiet drop later than the window comes from a hit after the hand-back, which the slow loop handles, and ready rises 20 cycles after fast fell as usual. A take-back can repeat after each hand-back.

Without biasok, go never rises, so prst and fast stay 1 and ready stays 0. If biasok comes after no_bias has been set, the sequence runs from that moment and no_bias stays set until en falls. A biasok that falls while en is high drops go and returns the sequence to its start, and it sets no_bias if it stays low for 4 us.

Reset takes effect on the falling edge of rst_n, or at the first rising clock edge while rst_n is low. A simulation that starts with rst_n already at 0 therefore sees unknown outputs until the first clock edge.

## Settling freeze

The settling mode integrates whatever AOUT does, so a pulse that passes while fast is 1 leaves its charge on the holder capacitor, and the slow loop needs many microseconds to remove it. The slow mode integrates with only its 25 nA tail and hardly moves on a pulse, so fast = 0 also serves to freeze the settling mode for the length of a pulse. Once the freeze is armed, the fast output is

    fast = fast_state & (~freeze_armed | quiet)

with quiet taken straight from the input. A pulse that leaves the quiet window drops fast within a gate delay instead of the two synchroniser cycles, and fast returns with quiet. The settling mode then removes the little that the slow mode took. The hold count still restarts on the synchronised quiet, so the hand-back waits until quiet has held for 2 us after the pulse. freeze_armed is cleared only when go falls and by rst_n.

The freeze must stay off during the initial settling, when quiet is low because the baseline is still far away and fast must stay 1. It is armed once the synchronised quiet has held for 10 cycles while the fast flop is 1. Crossings of the window while the baseline slews in, or recovers from a hit, last up to about 110 ns (wakeup bench at tt, signoff sim signoff/hoardcount.toml wakeup --corner tt), which is three cycles once synchronised. Ten cycles are thus clear of such crossings. Arming also waits for 100 cycles after go, 40 cycles before the earliest hand-back, because the preamplifier's release moves the baseline again up to 3 us after the prst fall at the slow corners. With arming allowed 10 cycles after the prst fall, a 100 us supply ramp at slow_cold armed the freeze before that step arrived, the slow loop was left to remove it, and the wake-up timed out (startup bench).

The path from the quiet input to the fast output has no clock, on purpose. It is a false path for timing, and fast can carry a pulse as short as a quiet glitch, which pauses the settling mode for no longer than that. The freeze starts only when quiet has left the window, and quiet falls some 0.1 to 0.2 us after AOUT passes 15 mV from its equilibrium (same run), so the settling mode still integrates the start of a pulse.

A baseline that leaves the window after arming for a reason other than a pulse is corrected by the slow loop alone until quiet returns, and fast follows any chatter of quiet at the window edge. If quiet does not return, the time-out hands back at cycle 400 with timed_out set.

## Window counting

A window hit is a hitl pulse during which hith never rose. hitl and hith each clock their own capture flop (D = 1), so a pulse shorter than one clock period is still seen. The capture flops are cleared asynchronously from a flop in the clock domain. They are held cleared while ready is 0, so a pulse whose hitl rose before ready never counts. This holds after a time-out and during a take-back as well.

The captured flags and hitl itself are synchronised by two flops each. A captured flag arms the decision. The pulse is taken as ended on a hitl sample taken at least one cycle after the flag was sampled, and the decision is made one cycle later, so that a hith that rose just before hitl fell has been synchronised by then. The counter increments if hitl was captured and hith was not, and both capture flops are then cleared. A hith captured during a pulse whose hitl rose before ready is discarded in the same way when that pulse ends.

| quantity | value |
|---|---|
| count update after the hitl falling edge | 3 to 4 cycles, up to 5 for a pulse shorter than one cycle |
| hitl rising edge merged into the previous decision | within about 250 ns of the previous hitl falling edge |

## Co-simulation wrapper

`hc_ctrl_cosim` packs the ports into one input vector and one output vector, because Verilator's vlnggen reorders ports and the same wrapper should serve both simulators. It carries a `timescale of 1 ns / 1 ps. d_cosim maps the first node of each list to the most significant bit of the vector, so the instance lists the nodes in the order of the table below.

| bit | signal | | bit | signal |
|---|---|---|---|---|
| d_in[6] | clk | | d_out[20] | status[1] (no_bias) |
| d_in[5] | rst_n | | d_out[19] | status[0] (timed_out) |
| d_in[4] | en | | d_out[18] | fast |
| d_in[3] | biasok | | d_out[17] | prst |
| d_in[2] | quiet | | d_out[16] | ready |
| d_in[1] | hitl | | d_out[15:0] | count[15:0] |
| d_in[0] | hith | | | |

`make logic` compiles the wrapper and hc_ctrl with Icarus Verilog into `build/logic/hc_ctrl_cosim.vvp`. d_cosim loads it through the ivlng library installed with ngspice (`simulation="ivlng"`), and the path to the .vvp file is the first entry of `sim_args`.

## Use in a deck

A deck needs the lines below. The status and count bridges may be left out where the deck does not read them, and those nodes then stay digital. The d_cosim instance must list all 21 outputs. With another number, d_cosim only warns ("mismatched XSPICE/co-simulator output counts: 19/21") and maps the bits wrongly, and the run goes on. The channel benches take these lines from `logic_lines` in the channel bench helpers (benches/channel_run.py), which also decodes status0 and status1.

```
actrl_in [clk rst_n en biasok quiet hitl hith]
+ [d_clk d_rst_n d_en d_biasok d_quiet d_hitl d_hith] hc_ctrl_in
actrl [d_clk d_rst_n d_en d_biasok d_quiet d_hitl d_hith]
+ [d_status1 d_status0 d_fast d_prst d_ready d_count15 d_count14 d_count13 d_count12 d_count11 d_count10 d_count9
+ d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] hc_ctrl_cosim
actrl_out [d_status1 d_status0 d_fast d_prst d_ready d_count15 d_count14 d_count13 d_count12 d_count11 d_count10
+ d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [status1 status0 fast prst ready count15 count14 count13 count12 count11 count10 count9 count8
+ count7 count6 count5 count4 count3 count2 count1 count0] hc_ctrl_out
.model hc_ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model hc_ctrl_cosim d_cosim simulation="ivlng" sim_args=["build/logic/hc_ctrl_cosim.vvp"] delay=1n
.model hc_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
```

The input bridge has a single threshold at half the supply, so it never passes an unknown level to the logic. An output changes 1 ns (the d_cosim delay) after the clock edge that sets it, with 2 ns edges from the output bridge. With the freeze armed, fast also follows each quiet edge after that delay, about 2.6 ns at half the supply.

d_cosim opens the .vvp file relative to the working directory when the first analysis starts, and every deck runs in a folder of its own under build/. The `.control` block must therefore change to the project root before its analysis:

```
.control
set num_threads=1
setcs ROOT = .
cd $ROOT
tran ...
```

signoff replaces `$ROOT` in the deck text with the project root, so the `cd` reaches it in a sign-off run. In a plain `ngspice -b` run from the project root, `$ROOT` is read as the ngspice variable set by `setcs` (plain `set` would store it in lower case). Note that any file the deck writes after the `cd` lands in the project root.

ngspice lowercases the whole text of a `.model` line, and the path in `sim_args` with it. The path must therefore hold no capital letter, which a path relative to the project root, as above, never does in this tree. An absolute path fails in a clone whose own path has a capital (a `mktemp -d` folder, for example): Icarus reports "Unable to open input file" and d_cosim runs without ports ("mismatched XSPICE/co-simulator input counts: 7/0"). The channel benches copy the .vvp into each run folder and give d_cosim its bare file name, and `tests/test_logic_path.py` runs such a deck with the .vvp and the run folder under names with capitals.

## Verification

`tests/test_ctrl_cosim.py` runs hc_ctrl in d_cosim with ideal stimulus, one ngspice process for each deck in `tests/cases/`. Every stimulus edge lies 20 ns clear of a clock edge. The test takes the clock edge that samples each input from the waveform and checks each output edge against it, counted in cycles, within one cycle.

| deck | stimulus | checked |
|---|---|---|
| ctrl_cosim.sp | normal wake-up with a quiet dip before the hand-back; hits before ready, across the ready edge, inside and outside the window; power-down | prst, fast and ready edges, the hand-back taken after the dip; count of 3 kept through power-down; status stays 0 |
| ctrl_cosim_timeout.sp | quiet held low; hits before and after ready | hand-back and timed_out on cycle 400 after go; ready 20 cycles later; count of 2; timed_out cleared when en falls |
| ctrl_cosim_nobias.sp | biasok held low, quiet high, window hits | no_bias 80 cycles after the synchronised en; prst and fast stay 1, ready 0; count of 0; no_bias cleared when en falls |
| ctrl_cosim_takeback.sp | a hit just before the hand-back, quiet dip seen on the 10th edge after it; a second dip seen on the 11th edge after the second hand-back | take-back on the 10th edge, with fast rising when quiet returns; second hand-back 40 cycles after quiet returns; no take-back on the 11th edge; ready 20 cycles after the second hand-back; count of 2 |
| ctrl_cosim_takeback_timeout.sp | quiet falls in the take-back window and stays low | fast stays 0 after the hand-back; timed_out on cycle 400 after go and ready 20 cycles later, which only a take-back explains; count of 1 |
| ctrl_cosim_freeze.sp | quiet held from early in settling, a 300 ns dip, then four cycles later a 10 ns dip between two clock edges | fast falls and rises within 5 ns of each quiet edge; the freeze still armed for the second dip; hand-back 40 cycles after the synchronised quiet returns from the first dip, the second not seen by the hold count |
| ctrl_cosim_arming.sp | quiet low from the start, high for 16 cycles before the prst fall, for 9 cycles after it, then for 10 cycles | fast stays 1 through the first two; fast falls on the edge that arms the freeze and returns with quiet; hand-back on cycle 140 after go |

### Icarus testbench

`benches/logic/hc_ctrl_tb.sv` drives hc_ctrl with a 20 MHz clock from a behavioural model of the analog front end (`benches/logic/hc_frontend_model.sv`). The model holds AOUT as a level in mV about the baseline's equilibrium. Hits are added to it either as CR-RC3 pulses or as square pulses of a given height and width, and the baseline approaches its equilibrium exponentially from each rise of en (60 mV and 300 ns unless a phase sets otherwise). The outputs follow AOUT at once.

| model output | rises | falls |
|---|---|---|
| hitl | AOUT above 100 mV | AOUT below 92 mV |
| hith | AOUT above 250 mV | AOUT below 242 mV |
| quiet | AOUT within 15 mV of the equilibrium | AOUT 15 mV or more from it |

The hysteresis of 8 mV is that of the comparator testbench at tt (8.1 mV). A CR-RC3 pulse has time constants of 173 ns, so it peaks 519 ns after the hit, and it is followed for 16 time constants. Every stimulus edge lies 0.3 ns off the 1 ns grid, so none falls on a clock edge.

The testbench has a scoreboard of its own. It samples en, biasok and quiet on each rising clock edge and derives from them, with the rules of the wake-up sequence above, the values that fast, prst, ready and status must have after that edge. The outputs are compared with it in the middle of every cycle, and fast is also compared 1 ns after every quiet edge. The hits are grouped from the model's hitl and hith. A hitl pulse counts if it rose while ready was high and hith never rose during it. A hitl rise within 100 ns of the previous fall joins that pulse, one at least 400 ns after it starts a new pulse, and a hit that rose within 5 ns of a ready edge, or between 100 and 400 ns after a fall, can't be decided and fails. The count is compared with the scoreboard once the hits have settled, and each directed case also checks the number that it should add.

| phase | stimulus | checked |
|---|---|---|
| normal wake-up | quiet from early in settling; a 20 ns quiet dip between two edges before arming and a 10 ns dip after it | prst fall on edge 16 after go, fast stays 1 on the first dip and follows the second, hand-back on edge 140, ready on edge 160, status 0 |
| window counting | CR-RC3 hits under the low threshold, grazing it, in the window, grazing the high threshold from either side and above it; square pulses of 20 and 4 ns in the window and 20 ns above it; hith rising in the middle of a pulse and 20 ns before its end; square pulses 450 ns and 30 ns apart; CR-RC3 hits 1.5 us apart | count after each case, and the number of counts that the case adds (1 for each window hit, 1 for the pair 30 ns apart, 0 for the others) |
| power-down | en falls, then hits | ready 0, prst and fast 1, count kept, hits not counted |
| hold restart | a 60 mV hit on edge 115 after go | fast frozen while the hit is out of the window, hand-back 40 cycles after the synchronised quiet returns (edge 181); hits before ready and across its edge with hith after it not counted, the next window hit counted; ready 20 cycles after the hand-back |
| time-out | baseline held at 40 mV | fast fall and timed_out on edge 400, ready on edge 420, a window hit counted, timed_out cleared when en falls |
| no bias | biasok low, a window hit, then biasok high, then low again | no_bias 80 cycles after the synchronised en, prst and fast 1, ready 0, hit not counted; the sequence from the late biasok with no_bias held; the sequence restarts when biasok falls; no_bias cleared when en falls |
| take-back | quiet sampled low on edge 8 after the hand-back, then on edge 9 after the second hand-back; a window hit 10 ns after the ready edge | take-back on edge 150 after go, second hand-back on edge 190, no second take-back, ready on edge 210, the hit counted |
| take-back by a hit | a 140 mV CR-RC3 hit on edge 137 after go | hand-back on edge 140, one take-back within the window, ready 20 cycles after the second hand-back, hit not counted |
| take-back then time-out | baseline to 40 mV in the take-back window | fast stays 0, timed_out on edge 400, ready on edge 420 |
| arming | quiet for 16 cycles before the prst fall, from edge 21 to 75, then from edge 95 on; dips between edges after edges 70 (10 ns), 105 and 106 (20 ns) | prst fall on edge 16, the freeze armed on edge 106 and not before, fast follows only the last dip, hand-back on edge 140 |
| random stream | rst_n, then 300 hits (seed 7411) with heights from 20 to 450 mV, one in four a square pulse of 1 to 400 ns, at random gaps that keep each decision apart | count cleared by rst_n, count against the scoreboard every 50 hits and at the end, each class of hit present more than 20 times |
| saturation | rst_n, then 65540 square window pulses of 20 ns, 10 cycles apart | count of 65534 after 65534 hits, 65535 after 65535 and after 65540, count never falls, kept through power-down, cleared by rst_n |

Edges are counted from the edge on which go rises. Every check that fails prints a line starting with FAIL, and the last line gives the number of checks and failures. A check that can't be decided, a stimulus that can't be placed and a phase that did not run count as failures, and a watchdog at 100 ms of simulated time ends a stuck run with a failure.

### Reset test

`benches/logic/hc_ctrl_reset_tb.sv` starts with rst_n at 0 and every other input, the clock included, unknown. At each check every output bit must be 0 or 1 and equal to its reset value (fast = 1, prst = 1, ready = 0, status = 0, count = 0). The checks are made after the first and the fourth clock edge with the inputs unknown, after each of eight edges with random inputs, and on eight edges after the release with en low. Then hc_ctrl is brought up three times, to a count of 3, to a time-out and to no_bias, and rst_n is asserted between two edges with the inputs unknown. The outputs are checked 1 ns after the falling edge of rst_n, three edges later, after two more edges with random inputs and after the release. A last case asserts rst_n with the clock unknown. The test counts the unknown output bits and the wrong values separately. Because reset is edge-triggered in simulation, a run that starts with rst_n at 0 sees unknown outputs until the first clock edge (see the wake-up sequence), so the first check follows that edge.

### Running the Icarus benches

`make logic-bench` compiles hc_ctrl with each testbench using the `iverilog` first on the path and runs them with vvp in `build/logic-bench`. In the sign-off, the command bench `logic` does the same in its run folder and prints two figures.

| figure | value |
|---|---|
| logic.failures | failed checks of the testbench, plus wrong reset values |
| logic.reset_unknown_outputs | unknown output bits in the reset test |

The bench exits with an error when the `iverilog` on the path is older than release 13 (release 12 refuses the testbenches), when a compilation or a run fails, or when a summary line is missing or can't be read. The row logic_bench holds logic.failures to 0 and logic_reset holds logic.reset_unknown_outputs to 0, both at tt only. `signoff sim signoff/hoardcount.toml logic --corner tt` gave 211 checks with 0 failures, and 35 reset checks with 0 unknown bits and 0 wrong values, in 34 s of wall time. The planted fault logic_takeback_window accepts a take-back on the 11th edge after the hand-back, and the take-back phase fails on it.

## Limitations

The freeze does not tell a pulse from a residual error that the settling mode left before quiet fell. In the wakeup bench at fast_hot (signoff sim signoff/hoardcount.toml wakeup --corner slow_cold,fast_hot), case late, AOUT sat about 20 mV below its equilibrium after the second hit, quiet stayed low for 2.9 us while the slow loop alone removed it, and fast then followed quiet's chatter 13 times. The wake-up took 14.3 us, against 12.7 us with the take-back alone. The same happened at tt when the handback_hit deck of the bench was run with its 5 fC hit 0.3 us before the hand-back (15.7 us against 13.4 us), whereas with the hit 0.1 or 0.2 us before it the wake-up was about 2 us shorter than with the take-back alone.

The co-simulation is valid for exactly one analysis per ngspice process. A second `tran` in the same run, with or without `reset`, and an `op` before the `tran` both start Icarus without its ports ("mismatched XSPICE/co-simulator input counts: 7/0"), and the outputs then stay at 0 or ngspice stops responding. A bench that needs two runs uses two ngspice processes.

A missing .vvp file gives the same symptom, so `make logic` must run before any deck that instantiates hc_ctrl. Every such deck must check that its measures ran, because ngspice still exits with status 0.

The .vvp file must come from the same Icarus Verilog release as the libvvp installed with ngspice (13.0 on this machine, `iverilog` first on the path). A file from release 12 (`/usr/bin/iverilog`) is refused when d_cosim loads it, and ngspice exits with an error.
