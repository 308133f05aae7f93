hc_ctrl in d_cosim, normal wake-up and counting
.param vdd=1.2

vdd vdd 0 {vdd}

* stimulus, edges kept 20 ns clear of the clock's
vclk clk 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
vrst rst_n 0 pwl(0 0 0.42u 0 0.422u {vdd})
ven en 0 pwl(0 0 1.02u 0 1.022u {vdd} 22.02u {vdd} 22.022u 0)
vbiasok biasok 0 pwl(0 0 1.32u 0 1.322u {vdd})
vquiet quiet 0 pwl(0 0 3.02u 0 3.022u {vdd} 7.02u {vdd} 7.022u 0 7.52u 0 7.522u {vdd})

* hits: before ready, across the ready edge, window, 20 ns, both thresholds, 35 ns both thresholds, window
vhitl hitl 0 pwl(0 0
+ 4.02u 0 4.022u {vdd} 4.42u {vdd} 4.422u 0
+ 10.32u 0 10.322u {vdd} 11.02u {vdd} 11.022u 0
+ 12.02u 0 12.022u {vdd} 12.62u {vdd} 12.622u 0
+ 14.02u 0 14.022u {vdd} 14.04u {vdd} 14.042u 0
+ 16.02u 0 16.022u {vdd} 16.82u {vdd} 16.822u 0
+ 18.02u 0 18.022u {vdd} 18.055u {vdd} 18.057u 0
+ 20.02u 0 20.022u {vdd} 20.52u {vdd} 20.522u 0)
vhith hith 0 pwl(0 0
+ 10.82u 0 10.822u {vdd} 10.92u {vdd} 10.922u 0
+ 16.27u 0 16.272u {vdd} 16.57u {vdd} 16.572u 0
+ 18.03u 0 18.032u {vdd} 18.045u {vdd} 18.047u 0)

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

* d_cosim opens its .vvp relative to the working directory when the first
* analysis starts. signoff replaces $ROOT in the deck text, and a plain run
* from the project root falls back to the variable set here.
setcs ROOT = .
cd $ROOT

tran 1n 23.5u

let clk_level = v(clk)/v(vdd)
let en_level = v(en)/v(vdd)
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
let quiet_return = -1
let quiet_edge = -1
let prst_fall = -1
let fast_fall = -1
let ready_rise = -1
let prst_reset = -1
let fast_reset = -1
let timed_out_max = -1
let no_bias_max = -1
let count = -1
let en_fall = -1
let off_edge = -1
let fast_off = -1
let prst_off = -1
let ready_off = -1
let count_off = -1

* inputs and the clock edges that take them in
meas tran biasok_rise when biasok_level=0.5 rise=1
meas tran go_edge when clk_level=0.5 rise=2 td=$&biasok_rise
meas tran quiet_return when quiet_level=0.5 rise=2
meas tran quiet_edge when clk_level=0.5 rise=2 td=$&quiet_return
meas tran en_fall when en_level=0.5 fall=1
meas tran off_edge when clk_level=0.5 rise=2 td=$&en_fall

* outputs
meas tran prst_reset find prst_level at=0.3u
meas tran fast_reset find fast_level at=0.3u
meas tran prst_fall when prst_level=0.5 fall=1 td=0.5u
meas tran fast_fall when fast_level=0.5 fall=1 td=$&quiet_return
meas tran ready_rise when ready_level=0.5 rise=1 td=0.5u
meas tran timed_out_max max timed_out_level from=0.5u to=23.5u
meas tran no_bias_max max no_bias_level from=0.5u to=23.5u
meas tran count find count_value at=21.9u
meas tran fast_off when fast_level=0.5 rise=1 td=$&en_fall
meas tran prst_off when prst_level=0.5 rise=1 td=$&en_fall
meas tran ready_off when ready_level=0.5 fall=1 td=$&en_fall
meas tran count_off find count_value at=23.4u

echo "go_edge = $&go_edge"
echo "quiet_edge = $&quiet_edge"
echo "off_edge = $&off_edge"
echo "prst_reset = $&prst_reset"
echo "fast_reset = $&fast_reset"
echo "prst_fall = $&prst_fall"
echo "fast_fall = $&fast_fall"
echo "ready_rise = $&ready_rise"
echo "timed_out_max = $&timed_out_max"
echo "no_bias_max = $&no_bias_max"
echo "count = $&count"
echo "fast_off = $&fast_off"
echo "prst_off = $&prst_off"
echo "ready_off = $&ready_off"
echo "count_off = $&count_off"
.endc
.end
