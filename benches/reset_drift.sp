reset_drift: preamplifier nodes through a wake-up from power-down, sources in place of the logic
.include ip/hc_channel.sp
.include benches/tb/frontend.sp
.param vthl=0.40 vthh=0.55
.include benches/tb/channel.sp
.options method=gear reltol=1e-4
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vprst prst 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
vfast fast 0 pwl(0 {vdd} 8u {vdd} 8.002u 0)
vtl0 tl0 0 0
vtl1 tl1 0 0
vtl2 tl2 0 {vdd}
vth0 th0 0 0
vth1 th1 0 0
vth2 th2 0 {vdd}
vq qsrc 0 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 40u 0 50n
wrdata drift.txt v(aout) v(xch.xcsa.pbf) v(xch.xcsa.pb) v(xch.xcsa.f) v(xch.csaout) v(in) v(xch.xcsa.vgf) v(xch.xcsa.gf) v(xch.xcsa.gpz) v(xch.crout) v(xch.xhld.ch)
meas tran aout_10us find v(aout) at=10u
meas tran aout_40us find v(aout) at=40u
meas tran csa_10us find v(xch.csaout) at=10u
meas tran csa_40us find v(xch.csaout) at=40u
let aout_drift = (aout_40us - aout_10us)*1000
let csa_drift = (csa_40us - csa_10us)*1000
echo "aout_drift_mv = $&aout_drift"
echo "csa_drift_mv = $&csa_drift"
.endc
.end
