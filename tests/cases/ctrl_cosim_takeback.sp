hc_ctrl in d_cosim, a quiet dip just after the hand-back takes it back
.param vdd=1.2

vdd vdd 0 {vdd}

* stimulus, edges kept 20 ns clear of the clock's
* The first quiet dip is taken in the tenth cycle after the hand-back, the last
* one of the take-back window, and the second in the eleventh cycle after the
* second hand-back.
vclk clk 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
vrst rst_n 0 pwl(0 0 0.42u 0 0.422u {vdd})
ven en 0 pwl(0 0 1.02u 0 1.022u {vdd})
vbiasok biasok 0 pwl(0 0 1.32u 0 1.322u {vdd})
vquiet quiet 0 pwl(0 0 3.02u 0 3.022u {vdd} 8.77u {vdd} 8.772u 0 8.97u 0 8.972u {vdd}
+ 11.47u {vdd} 11.472u 0 11.57u 0 11.572u {vdd})

* hits: window just before the hand-back, two windows after ready
vhitl hitl 0 pwl(0 0
+ 8.32u 0 8.322u {vdd} 8.77u {vdd} 8.772u 0
+ 13.02u 0 13.022u {vdd} 13.52u {vdd} 13.522u 0
+ 14.02u 0 14.022u {vdd} 14.52u {vdd} 14.522u 0)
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

tran 1n 15u

let clk_level = v(clk)/v(vdd)
let biasok_level = v(biasok)/v(vdd)
let quiet_level = v(quiet)/v(vdd)
let fast_level = v(fast)/v(vdd)
let prst_level = v(prst)/v(vdd)
let ready_level = v(ready)/v(vdd)
let timed_out_level = v(status0)/v(vdd)
let no_bias_level = v(status1)/v(vdd)
let half = v(vdd)/2
let count_value = (v(count0) gt half) + 2*(v(count1) gt half) + 4*(v(count2) gt half)
+ + 8*(v(count3) gt half) + 16*(v(count4) gt half) + 32*(v(count5) gt half)
+ + 64*(v(count6) gt half) + 128*(v(count7) gt half) + 256*(v(count8) gt half)
+ + 512*(v(count9) gt half) + 1024*(v(count10) gt half) + 2048*(v(count11) gt half)
+ + 4096*(v(count12) gt half) + 8192*(v(count13) gt half) + 16384*(v(count14) gt half)
+ + 32768*(v(count15) gt half)

* a failed measure keeps the old value, so each starts from -1
let biasok_rise = -1
let go_edge = -1
let quiet_dip = -1
let dip_edge = -1
let quiet_return = -1
let return_edge = -1
let handback = -1
let takeback = -1
let final_handback = -1
let fast_max = -1
let ready_rise = -1
let timed_out_max = -1
let no_bias_max = -1
let count = -1

* inputs and the clock edges that take them in
meas tran biasok_rise when biasok_level=0.5 rise=1
meas tran go_edge when clk_level=0.5 rise=2 td=$&biasok_rise
meas tran quiet_dip when quiet_level=0.5 fall=1
meas tran dip_edge when clk_level=0.5 rise=2 td=$&quiet_dip
meas tran quiet_return when quiet_level=0.5 rise=2
meas tran return_edge when clk_level=0.5 rise=2 td=$&quiet_return

* outputs
meas tran handback when fast_level=0.5 fall=1 td=0.5u
meas tran takeback when fast_level=0.5 rise=1 td=$&handback
meas tran final_handback when fast_level=0.5 fall=1 td=$&takeback
let after_handback = final_handback + 5n
meas tran fast_max max fast_level from=$&after_handback to=15u
meas tran ready_rise when ready_level=0.5 rise=1 td=0.5u
meas tran timed_out_max max timed_out_level from=0.5u to=15u
meas tran no_bias_max max no_bias_level from=0.5u to=15u
meas tran count find count_value at=14.9u

echo "go_edge = $&go_edge"
echo "dip_edge = $&dip_edge"
echo "quiet_return = $&quiet_return"
echo "return_edge = $&return_edge"
echo "handback = $&handback"
echo "takeback = $&takeback"
echo "final_handback = $&final_handback"
echo "fast_max = $&fast_max"
echo "ready_rise = $&ready_rise"
echo "timed_out_max = $&timed_out_max"
echo "no_bias_max = $&no_bias_max"
echo "count = $&count"
.endc
.end
