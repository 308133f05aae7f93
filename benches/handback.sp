handback: the hand-back from the settling mode's equilibrium, judged against the slow loop's
.include ip/hc_channel.sp
.include benches/tb/frontend.sp
.param vthl=0.40 vthh=0.55
.include benches/tb/channel.sp
.options method=gear reltol=1e-4

* The transient starts at 7.0 us after the enable edge, with the settling mode at rest. FAST falls
* at 7.2 us, where the quiet wake-up drops it at every corner (go about 0.2 us after the enable edge,
* then 140 clock cycles), with the 2 ns edge of the logic's output bridge. The error is read at 10 us
* after the enable edge, as the wake-up rows read it.

ven en 0 {vdd}
vprst prst 0 0
vfast fast fall dc 0
vfall fall 0 pwl(0 0 0.2u 0 0.202u {-vdd})
vtl0 tl0 0 0
vtl1 tl1 0 0
vtl2 tl2 0 {vdd}
vth0 th0 0 0
vth1 th1 0 0
vth2 th2 0 {vdd}
vq qsrc 0 0

.control
set num_threads=1

* slow loop's equilibrium: FAST low from the start
op
let slow_v = v(aout)
let supply_v = v(vdd)
let temperature_c = v(temperature)
set slow_level = $&slow_v
set supply = $&supply_v
echo "bench_temperature = $&temperature_c"
echo "bench_supply = $&supply_v"
echo "aout_slow_v = $&slow_v"

* settling mode's equilibrium, where QUIET must be high for the logic to hand back at all
alter vfast dc = $supply
op
let settling_v = v(aout)
let quiet_v = v(quiet)
let level_mv = (settling_v - $slow_level)*1000
echo "aout_settling_v = $&settling_v"
echo "mode_shift_mv = $&level_mv"
echo "quiet_v = $&quiet_v"
if quiet_v lt v(vdd)/2
  echo "error: QUIET is low at the settling mode's equilibrium, so the logic would never hand back"
  quit 1
end

* the hand-back itself
save v(aout) v(fast)
tran 2n 3u 0 5n
meas tran before_v find v(aout) at=0.15u > /dev/null
meas tran after_v find v(aout) at=0.7u > /dev/null
meas tran judged_v find v(aout) at=3u > /dev/null
let error_signed_mv = (judged_v - $slow_level)*1000
let error_mv = abs(error_signed_mv)
let step_mv = (after_v - before_v)*1000
echo "step_mv = $&step_mv"
echo "error_signed_mv = $&error_signed_mv"
echo "error_mv = $&error_mv"
.endc
.end
