loop gain of the preamplifier and of each shaper stage, broken in the channel
.include ip/hc_channel.sp
.include benches/tb/frontend.sp
.param vthl=0.40 vthh=0.55
.include benches/tb/channel.sp

* active, trims at code 4, no charge
ven en 0 {vdd}
vprst prst 0 0
vfast fast 0 0
vtl0 tl0 0 0
vtl1 tl1 0 0
vtl2 tl2 0 {vdd}
vth0 th0 0 0
vth1 th1 0 0
vth2 th2 0 {vdd}
vq qsrc 0 0

* loop breaks
* iv_ is a series test voltage written as its norton current across the break resistor,
* ii_ a shunt test current into the side that feeds the feedback network
iv_csa xch.xcsa.oa xch.csaout dc 0 ac 0
ii_csa 0 xch.csaout dc 0 ac 0
iv_cr xch.xcr.oa xch.crout dc 0 ac 0
ii_cr 0 xch.crout dc 0 ac 0
iv_rc1 xch.xrc1.oa xch.rc1out dc 0 ac 0
ii_rc1 0 xch.rc1out dc 0 ac 0
iv_rc2 xch.xrc2.oa xch.rc2out dc 0 ac 0
ii_rc2 0 xch.rc2out dc 0 ac 0
iv_out xch.xout.oa aout dc 0 ac 0
ii_out 0 aout dc 0 ac 0

* probes on both ends of each break resistor
ea_csa a_csa 0 xch.xcsa.oa 0 1
eb_csa b_csa 0 xch.csaout 0 1
ea_cr a_cr 0 xch.xcr.oa 0 1
eb_cr b_cr 0 xch.crout 0 1
ea_rc1 a_rc1 0 xch.xrc1.oa 0 1
eb_rc1 b_rc1 0 xch.rc1out 0 1
ea_rc2 a_rc2 0 xch.xrc2.oa 0 1
eb_rc2 b_rc2 0 xch.rc2out 0 1
ea_out a_out 0 xch.xout.oa 0 1
eb_out b_out 0 aout 0 1

* bench copies of the break resistors
* each copy takes 1 uA dc and a unit ac current, so its low-frequency ac voltage is the small-signal
* resistance at the corner, which the norton current and the branch current both need
irc_csa 0 rc_csa dc 1u ac 1
xrc_csa rc_csa 0 0 rppd w=1u l=1.92u
irc_cr 0 rc_cr dc 1u ac 1
xrc_cr rc_cr 0 0 rppd w=1u l=0.77u
irc_rc1 0 rc_rc1 dc 1u ac 1
xrc_rc1 rc_rc1 0 0 rppd w=1u l=0.77u
irc_rc2 0 rc_rc2 dc 1u ac 1
xrc_rc2 rc_rc2 0 0 rppd w=1u l=0.77u
irc_out 0 rc_out dc 1u ac 1
xrc_out rc_out 0 0 rppd w=1u l=0.77u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(a_csa) v(b_csa) v(a_cr) v(b_cr) v(a_rc1) v(b_rc1) v(a_rc2) v(b_rc2) v(a_out) v(b_out)
save v(rc_csa) v(rc_cr) v(rc_rc1) v(rc_rc2) v(rc_out) v(temperature) v(vdd)
op
let bench_temperature = v(temperature)
let bench_supply = v(vdd)
echo "bench_temperature = $&bench_temperature"
echo "bench_supply = $&bench_supply"

foreach loop csa cr rc1 rc2 out

  * voltage injection
  alter iv_$loop acmag=1
  ac dec 40 1 10g
  alter iv_$loop acmag=0
  set vplot = $curplot

  * current injection
  alter ii_$loop acmag=1
  ac dec 40 1 10g
  alter ii_$loop acmag=0

  * the resistor in the circuit, which a drawn block renumbers, is found without a name: the
  * transimpedances of both runs give the admittance across the break, whose real part at 1 Hz is
  * -1/r. The copy only confirms that the break is the expected resistor, so its bound allows for
  * the mismatch of a 1 um wide rppd between two draws.
  let r_copy = real(v(rc_$loop)[0])
  let zab = v(a_$loop)
  let zbb = v(b_$loop)
  let zaa = v(a_$loop) - {$vplot}.a_$loop
  let zba = v(b_$loop) - {$vplot}.b_$loop
  let yba = -zba/(zaa*zbb - zab*zba)
  let r = -1/real(yba[0])
  if abs(r/r_copy - 1) gt 0.25
    echo "error: the $loop break resistor differs from its bench copy by more than 25 %"
    quit 1
  end

  * return ratios of both runs, combined after Middlebrook
  * a unit norton current stands for a test voltage of r volts
  let vb = {$vplot}.b_$loop
  let tv = (r - vb)/vb
  let id = (v(b_$loop) - v(a_$loop))/r
  let ti = id/(1 - id)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  let n = length(tdb)
  if tdb[0] le 0
    echo "error: $loop loop gain is below 1 at the lowest frequency"
    quit 1
  end
  if tdb[n-1] ge 0
    echo "error: $loop loop gain is above 1 at the highest frequency"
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
      echo "error: $loop crossing $&j was not measured"
      quit 1
    end
    let phx = -1e6
    meas ac phx find tph at=$&fx > /dev/null
    if phx le -1e5
      echo "error: $loop phase at crossing $&j was not measured"
      quit 1
    end
    * the out loop starts near -180 deg, because with its opamp cut the holder and rf close a loop
    * of their own in the load side, so the margin is wrapped into -180 to 180 deg
    let pmx = 180 + phx - 360*floor((180 + phx + 180)/360)
    if pmx lt pm
      let pm = pmx
      let fu = fx
    end
    let j = j + 1
  end
  if fu le 0
    echo "error: no unity-gain crossing in the $loop loop"
    quit 1
  end

  set lplot = $curplot
  setplot const
  let pm_$loop = {$lplot}.pm
  let fu_$loop = {$lplot}.fu
  setplot $lplot
end

let shaper = pm_cr
if pm_rc1 lt shaper
  let shaper = pm_rc1
end
if pm_rc2 lt shaper
  let shaper = pm_rc2
end
if pm_out lt shaper
  let shaper = pm_out
end

echo "csa_pm_deg = $&pm_csa"
echo "shaper_pm_deg = $&shaper"
echo "pm_cr_deg = $&pm_cr"
echo "pm_rc1_deg = $&pm_rc1"
echo "pm_rc2_deg = $&pm_rc2"
echo "pm_out_deg = $&pm_out"
echo "fu_csa_hz = $&fu_csa"
echo "fu_cr_hz = $&fu_cr"
echo "fu_rc1_hz = $&fu_rc1"
echo "fu_rc2_hz = $&fu_rc2"
echo "fu_out_hz = $&fu_out"
.endc
.end
