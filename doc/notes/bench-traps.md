# Bench failures met while writing the channel testbenches

| symptom | cause | fix |
|---|---|---|
| power bench stopped with "timestep too small" at node IN at the power-down edge | EN, PRST and FAST all switched within the same 2 ns, while the preamplifier output was pulled to VDD and IN followed through Cf | EN falls over 20 ns and PRST and FAST rise two clock cycles later, as hc_ctrl does |
| count bench stopped: "the hit at 58 us peaks within the guard band" | grazing hits were placed 12 mV from a threshold from a two-point calibration, and the slow holder's undershoot after the previous hit moved the peak by several mV | grazing hits are placed 20 mV from the threshold; the expected count is still judged from the measured peak |
| count bench stopped: "the settling hit at 8.5 us is not clear of ready" | a hit timed close to the earliest hand-back could land either side of READY | the hits before READY are at 3.0 and 5.5 us, before the earliest FAST fall |
| start-up bench took 11 CPU minutes a corner | the 20 MHz bench clock ran through the whole 100 us ramp while hc_ctrl sat in reset | the clock starts at the end of the ramp, and a falling rst_n edge at 22 ns puts hc_ctrl in reset; 1.7 minutes, same figures |
| stability bench wrote a stray file, and its measure lines were read as figures | a `>` inside `let` is output redirection in ngspice, and `meas` echoes its own "name = value" line | comparisons use `gt` and `lt`, and measures print to /dev/null with a sentinel value that catches a failed measure |
| count bench stopped at slow_hot: "the hit at 58 us peaks within the guard band" | after the wake-up the train of hits walks the slow loop's baseline down by up to 20 mV at slow_hot, so a hit placed 20 mV above VTHH from the calibration peaked 2 mV above it | the window run's grazing hits are placed 30 mV from each threshold; the expected count is still judged from the measured peak |
| count bench stopped at slow_hot: "graze: the hit at 24 us peaks within the guard band" | the hits were moved from 6 to 4 us apart to shorten the runs, and the heavier train walked the slow loop's baseline down by 25 mV over five hits | the hits stay 6 us apart; reltol 1e-3 was kept. A calibration with its two pulses 8 us apart read the gain 1.1 % low for the same reason, so they stay 20 us apart |
| stability bench refused every mismatch sample: "bench copy of the rc1 break resistor differs from the circuit by more than 2 %" | the bench took the break resistance from its own copy of the 200 Ohm rppd, which draws its own mismatch, and required the circuit's resistor to match it within 2 % | the return ratio uses the resistance measured across the break, and the copy only has to agree within 25 % |
| agreement and model benches failed at every corner, and with them the model's rows and the feedback-capacitor fault | hc_holder gained a PRST port, and the holder testbench of the model's block runs still instanced the old port list | the testbench ties PRST low; every instance of a changed cell is searched in benches/ before a run |
