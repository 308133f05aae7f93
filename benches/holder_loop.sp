baseline holder loop gain in both modes, broken at the injection node
.include ip/hc_channel.sp
.include benches/tb/frontend.sp
.param vthl=0.40 vthh=0.55
.include benches/tb/channel.sp

.param fast_mode=0

* active, trims at code 4, no charge
ven en 0 {vdd}
vprst prst 0 0
vfast fast 0 {fast_mode*vdd}
vtl0 tl0 0 0
vtl1 tl1 0 0
vtl2 tl2 0 {vdd}
vth0 th0 0 0
vth1 th1 0 0
vth2 th2 0 {vdd}
vq qsrc 0 0

* loop break across xrinj
* iv_hld is a series test voltage written as its norton current across the resistor,
* ii_hld a shunt test current into the summing node
iv_hld xch.xhld.inj xch.sum dc 0 ac 0
ii_hld 0 xch.sum dc 0 ac 0
ea_hld a_hld 0 xch.xhld.inj 0 1
eb_hld b_hld 0 xch.sum 0 1

* bench copy of xrinj
* it takes 1 uA dc and a unit ac current, so its low-frequency ac voltage is the small-signal
* resistance at the corner, which the norton current and the branch current both need
irc_hld 0 rc_hld dc 1u ac 1
xrc_hld rc_hld 0 0 rppd w=0.5u l=1.92u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(a_hld) v(b_hld) v(rc_hld) v(temperature) v(vdd)

let npass = 0
foreach mode slow fast
  alterparam fast_mode = $&npass
  reset
  op
  set oplot = $curplot

  * voltage injection
  alter iv_hld acmag=1
  ac dec 40 0.1 10g
  alter iv_hld acmag=0
  set vplot = $curplot

  * current injection
  alter ii_hld acmag=1
  ac dec 40 0.1 10g
  alter ii_hld acmag=0

  * the copy must match the resistor in the circuit, whose instance name a drawn holder does not keep
  * the transimpedances of both runs give the admittance from inj into SUM, whose real part at the
  * lowest frequency is -1/r
  let r = real(v(rc_hld)[0])
  let zab = v(a_hld)
  let zbb = v(b_hld)
  let zaa = v(a_hld) - {$vplot}.a_hld
  let zba = v(b_hld) - {$vplot}.b_hld
  let yba = -zba/(zaa*zbb - zab*zba)
  let r_circuit = -1/real(yba[0])
  if abs(r_circuit/r - 1) gt 0.02
    echo "error: bench copy of xhld.xrinj differs from the circuit by more than 2 % in the $mode mode"
    quit 1
  end

  * return ratios of both runs, combined after Middlebrook
  * a unit norton current stands for a test voltage of r volts
  let vb = {$vplot}.b_hld
  let tv = (r - vb)/vb
  let id = (v(b_hld) - v(a_hld))/r
  let ti = id/(1 - id)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  wrdata holder_loop_{$mode}.txt tdb tph

  let n = length(tdb)
  if tdb[0] le 0
    echo "error: $mode holder loop gain is below 1 at the lowest frequency"
    quit 1
  end
  if tdb[n-1] ge 0
    echo "error: $mode holder loop gain is above 1 at the highest frequency"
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
    * meas echoes each result as a name = number line, which would be read as a figure,
    * so its output goes to /dev/null and the sentinel set before it catches a failed measure
    let fx = -1
    meas ac fx when tdb=0 fall=$&j > /dev/null
    if fx le 0
      echo "error: $mode holder crossing $&j was not measured"
      quit 1
    end
    let phx = -1e6
    meas ac phx find tph at=$&fx > /dev/null
    if phx le -1e5
      echo "error: $mode holder phase at crossing $&j was not measured"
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
    echo "error: no unity-gain crossing in the $mode holder loop"
    quit 1
  end

  set lplot = $curplot
  setplot const
  let pm_$mode = {$lplot}.pm
  let fu_$mode = {$lplot}.fu
  let gain_$mode = {$lplot}.tdb[0]
  let bench_temperature = {$oplot}.temperature
  let bench_supply = {$oplot}.vdd
  let npass = npass + 1
  setplot $lplot
end

echo "bench_temperature = $&bench_temperature"
echo "bench_supply = $&bench_supply"
echo "pm_slow_deg = $&pm_slow"
echo "pm_fast_deg = $&pm_fast"
echo "fu_slow_hz = $&fu_slow"
echo "fu_fast_hz = $&fu_fast"
echo "gain_slow_db = $&gain_slow"
echo "gain_fast_db = $&gain_fast"
.endc
.end
