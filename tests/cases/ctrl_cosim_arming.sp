hc_ctrl in d_cosim, quiet during the initial settling
.param vdd=1.2

vdd vdd 0 {vdd}

* stimulus, edges kept 20 ns clear of the clock's
* quiet is low from the start, with three short highs: 16 cycles while prst is
* still high, then 9 cycles and 10 cycles after the prst fall. Only the last one
* arms the freeze, on the clock edge that takes its fall in.
vclk clk 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
vrst rst_n 0 pwl(0 0 0.42u 0 0.422u {vdd})
ven en 0 pwl(0 0 1.02u 0 1.022u {vdd})
vbiasok biasok 0 pwl(0 0 1.32u 0 1.322u {vdd})
vquiet quiet 0 pwl(0 0 1.52u 0 1.522u {vdd} 2.32u {vdd} 2.322u 0
+ 3.02u 0 3.022u {vdd} 3.67u {vdd} 3.672u 0
+ 4.02u 0 4.022u {vdd} 6.82u {vdd} 6.822u 0
+ 7.32u 0 7.322u {vdd})
vhitl hitl 0 0
vhith hith 0 0

* hc_ctrl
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

.control
set num_threads=1
setcs ROOT = .
cd $ROOT

tran 1n 12u

let clk_level = v(clk)/v(vdd)
let biasok_level = v(biasok)/v(vdd)
let quiet_level = v(quiet)/v(vdd)
let fast_level = v(fast)/v(vdd)
let prst_level = v(prst)/v(vdd)
let ready_level = v(ready)/v(vdd)
let timed_out_level = v(status0)/v(vdd)
let no_bias_level = v(status1)/v(vdd)

* a failed measure keeps the old value, so each starts from -1
let biasok_rise = -1
let go_edge = -1
let prst_fall = -1
let quiet_dip = -1
let quiet_return = -1
let return_edge = -1
let fast_unarmed_min = -1
let fast_freeze = -1
let fast_return = -1
let handback = -1
let ready_rise = -1
let timed_out_max = -1
let no_bias_max = -1

* inputs and the clock edges that take them in
meas tran biasok_rise when biasok_level=0.5 rise=1
meas tran go_edge when clk_level=0.5 rise=2 td=$&biasok_rise
meas tran quiet_dip when quiet_level=0.5 fall=3
meas tran quiet_return when quiet_level=0.5 rise=4
meas tran return_edge when clk_level=0.5 rise=2 td=$&quiet_return

* outputs
meas tran prst_fall when prst_level=0.5 fall=1 td=0.5u
meas tran fast_freeze when fast_level=0.5 fall=1 td=0.5u
let before_freeze = fast_freeze - 5n
meas tran fast_unarmed_min min fast_level from=0.5u to=$&before_freeze
meas tran fast_return when fast_level=0.5 rise=1 td=$&fast_freeze
meas tran handback when fast_level=0.5 fall=1 td=$&fast_return
meas tran ready_rise when ready_level=0.5 rise=1 td=0.5u
meas tran timed_out_max max timed_out_level from=0.5u to=12u
meas tran no_bias_max max no_bias_level from=0.5u to=12u

echo "go_edge = $&go_edge"
echo "prst_fall = $&prst_fall"
echo "quiet_dip = $&quiet_dip"
echo "quiet_return = $&quiet_return"
echo "return_edge = $&return_edge"
echo "fast_unarmed_min = $&fast_unarmed_min"
echo "fast_freeze = $&fast_freeze"
echo "fast_return = $&fast_return"
echo "handback = $&handback"
echo "ready_rise = $&ready_rise"
echo "timed_out_max = $&timed_out_max"
echo "no_bias_max = $&no_bias_max"
.endc
.end
