holder_block_window: the drawn holder alone, its offset in both modes and the room the QUIET window leaves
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
btemp temperature 0 v=temper
xh vdd 0 aout vbl vcm sum fast en ib ibc quiet prst hc_holder
vprst prst 0 0
cquiet quiet 0 10f
.control
set num_threads=1
save v(aout) v(quiet) v(vdd) v(temperature) i(vch)

* CH is held at its settled level, so the offset is AOUT where no current flows into it
* meas results live in the plot of their analysis, so each figure is printed there and
* every measure starts from a sentinel that catches a failed one
op
let bench_temperature = v(temperature)
let bench_supply = v(vdd)
echo "bench_temperature = $&bench_temperature"
echo "bench_supply = $&bench_supply"
set supply = $&bench_supply

alter vfast dc = 0
dc vaout 0.22 0.38 0.1m
let vos_slow = -1
meas dc vos_slow find v(aout) when i(vch)=0 > /dev/null
if vos_slow lt 0
  echo "error: no slow-mode offset in the swept range"
  quit 1
end
let offset_slow_mv = (vos_slow - 0.3)*1000
echo "offset_slow_mv = $&offset_slow_mv"
set slow_mv = $&offset_slow_mv

alter vfast dc = $supply
dc vaout 0.22 0.38 0.1m
let vos_fast = -1
meas dc vos_fast find v(aout) when i(vch)=0 > /dev/null
if vos_fast lt 0
  echo "error: no settling-mode offset in the swept range"
  quit 1
end
let offset_fast_mv = (vos_fast - 0.3)*1000
let mode_shift_mv = $slow_mv - offset_fast_mv
echo "offset_fast_mv = $&offset_fast_mv"
echo "mode_shift_mv = $&mode_shift_mv"

* window edges in the settling mode, each side's room measured from its offset
let half = v(vdd)[0]/2
let lower = -1
let upper = -1
meas dc lower find v(aout) when v(quiet)=half rise=1 > /dev/null
meas dc upper find v(aout) when v(quiet)=half fall=1 > /dev/null
if lower lt 0
  echo "error: the window has no lower edge in the swept range"
  quit 1
end
if upper lt 0
  echo "error: the window has no upper edge in the swept range"
  quit 1
end
let quiet_low_mv = (lower - 0.3)*1000
let quiet_high_mv = (upper - 0.3)*1000
let room_low_mv = offset_fast_mv - quiet_low_mv
let room_high_mv = quiet_high_mv - offset_fast_mv
let room_mv = room_low_mv
if room_high_mv lt room_low_mv
  let room_mv = room_high_mv
end
echo "quiet_low_mv = $&quiet_low_mv"
echo "quiet_high_mv = $&quiet_high_mv"
echo "room_low_mv = $&room_low_mv"
echo "room_high_mv = $&room_high_mv"
echo "room_mv = $&room_mv"
.endc
.end
