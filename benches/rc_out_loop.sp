rc_out_loop: amplifier loop of hc_rc_out alone, broken across xrout, loaded by the comparators and 0.1 pF
.include ip/hc_rc_out.sp
.include ip/hc_comparator.sp
.include benches/tb/frontend.sp
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
vbench vbench 0 {vdd}
ven en 0 {vdd}
btemp temperature 0 v=temper

* bias as hc_bias gives it: 5 uA into IB, vcm from an nmos diode at 10 uA with 2 pF
xib vdd vbench ib tb_ibias
xibl vdd vbench ibl tb_ibias
xibh vdd vbench ibh tb_ibias
xivcm1 vdd vbench vcm tb_ibias
xivcm2 vdd vbench vcm tb_ibias
xmvcm vcm vcm 0 0 sg13_lv_nmos w=4u l=0.7u
xcvcm vcm 0 cap_cmim w=36.5u l=36.5u

* the second integrator's output level that puts OUT on the 0.3 V baseline without the holder,
* through a copy of that stage's 200 Ohm output resistor
bdrive drive 0 v=v(vcm) + (v(vcm) - 0.3)/3.6
xrdrive drive in 0 rppd w=1u l=0.77u

xdut vdd 0 in out sum vcm ib en hc_rc_out

* next stage: both comparators at trim code 4, and 0.1 pF for the holder input and the wiring
xvthl vthl tb_reference level=0.40
xvthh vthh tb_reference level=0.55
xcmpl vdd 0 out vthl ibl en 0 0 vdd hitl hc_comparator
xcmph vdd 0 out vthh ibh en 0 0 vdd hith hc_comparator
chitl hitl 0 10f
chith hith 0 10f
cload out 0 100f

* loop break across xrout
* iv is a series test voltage written as its norton current across the resistor,
* ii a shunt test current into OUT
iv xdut.oa out dc 0 ac 0
ii 0 out dc 0 ac 0
ea a 0 xdut.oa 0 1
eb b 0 out 0 1

* bench copy of xrout at 1 uA, whose low-frequency ac voltage is its small-signal resistance
irc 0 rc dc 1u ac 1
xrc rc 0 0 rppd w=1u l=0.77u

.control
set num_threads=1
save v(a) v(b) v(rc) v(temperature) v(vdd) v(out) v(sum) v(vcm)
op
let bench_temperature = v(temperature)
let bench_supply = v(vdd)
let out_v = v(out)
let sum_v = v(sum)
echo "bench_temperature = $&bench_temperature"
echo "bench_supply = $&bench_supply"
echo "out_level_v = $&out_v"
echo "sum_level_v = $&sum_v"

* voltage injection
alter iv acmag=1
ac dec 40 1 10g
alter iv acmag=0
set vplot = $curplot

* current injection
alter ii acmag=1
ac dec 40 1 10g
alter ii acmag=0

* the copy must match the resistor in the circuit: the transimpedances of both runs
* give the admittance from oa into OUT, whose real part at 1 Hz is -1/r
let r = real(v(rc)[0])
let zab = v(a)
let zbb = v(b)
let zaa = v(a) - {$vplot}.a
let zba = v(b) - {$vplot}.b
let yba = -zba/(zaa*zbb - zab*zba)
let r_circuit = -1/real(yba[0])
echo "break_r_ohm = $&r"
echo "break_r_circuit_ohm = $&r_circuit"
if abs(r_circuit/r - 1) gt 0.02
  echo "error: bench copy of xrout differs from the circuit by more than 2 %"
  quit 1
end

* return ratios of both runs, combined after Middlebrook
* a unit norton current stands for a test voltage of r volts
let vb = {$vplot}.b
let tv = (r - vb)/vb
let id = (v(b) - v(a))/r
let ti = id/(1 - id)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)

let n = length(tdb)
if tdb[0] le 0
  echo "error: loop gain is below 1 at the lowest frequency"
  quit 1
end
if tdb[n-1] ge 0
  echo "error: loop gain is above 1 at the highest frequency"
  quit 1
end

* every falling crossing of 0 dB, the worst margin counts
let nfall = 0
let k = 0
while k lt n - 1
  if tdb[k] ge 0
    if tdb[k+1] lt 0
      let nfall = nfall + 1
    end
  end
  let k = k + 1
end
let pm = 1000
let fu = -1
let j = 1
while j le nfall
  * meas echoes its result as a name = number line, which would be read as a figure,
  * so its output goes to /dev/null and the sentinel set before it catches a failed measure
  let fx = -1
  meas ac fx when tdb=0 fall=$&j > /dev/null
  if fx le 0
    echo "error: crossing $&j was not measured"
    quit 1
  end
  let phx = -1e6
  meas ac phx find tph at=$&fx > /dev/null
  if phx le -1e5
    echo "error: phase at crossing $&j was not measured"
    quit 1
  end
  let pmx = 180 + phx - 360*floor((180 + phx + 180)/360)
  if pmx lt pm
    let pm = pmx
    let fu = fx
  end
  let j = j + 1
end
if fu le 0
  echo "error: no unity-gain crossing in the loop"
  quit 1
end
let gain_db = tdb[0]
echo "pm_deg = $&pm"
echo "fu_hz = $&fu"
echo "loop_gain_db = $&gain_db"
.endc
.end
