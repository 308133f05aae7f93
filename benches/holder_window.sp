holder_window: the holder alone, its offset in both modes and the QUIET window edges
.include ip/hc_holder.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 {vdd}
iref ib 0 -1u
irefc ibc 0 -5u
vvbl vbl 0 0.3
vaout aout 0 0.3
vsum sum 0 0.36
vch xh.ch 0 0.45
vvcm vcm 0 0.36
xh vdd 0 aout vbl vcm sum fast en ib ibc quiet prst hc_holder
vprst prst 0 0
cquiet quiet 0 10f
.control
set num_threads=1

* offset: AOUT where no current flows into CH, held at its settled level
* meas results live in the plot of their analysis, so each figure is printed there
alter vfast dc = 0
dc vaout 0.22 0.38 0.1m
meas dc vos_slow find v(aout) when i(vch)=0 > /dev/null
let offset_slow_mv = (vos_slow - 0.3)*1000
echo "offset_slow_mv = $&offset_slow_mv"
set slow_mv = $&offset_slow_mv

let supply = v(vdd)[0]
alter vfast dc = $&supply
dc vaout 0.22 0.38 0.1m
meas dc vos_fast find v(aout) when i(vch)=0 > /dev/null
let offset_fast_mv = (vos_fast - 0.3)*1000
echo "offset_fast_mv = $&offset_fast_mv"
let mode_shift_mv = $slow_mv - offset_fast_mv
echo "mode_shift_mv = $&mode_shift_mv"

* window edges in the settling mode
let half = v(vdd)[0]/2
meas dc lower find v(aout) when v(quiet)=half rise=1 > /dev/null
meas dc upper find v(aout) when v(quiet)=half fall=1 > /dev/null
let quiet_low_mv = (lower - 0.3)*1000
let quiet_high_mv = (upper - 0.3)*1000
let room_low_mv = offset_fast_mv - quiet_low_mv
let room_high_mv = quiet_high_mv - offset_fast_mv
echo "quiet_low_mv = $&quiet_low_mv"
echo "quiet_high_mv = $&quiet_high_mv"
echo "room_low_mv = $&room_low_mv"
echo "room_high_mv = $&room_high_mv"
.endc
.end
