noise: output noise at AOUT with each device's density, and the peak of a 1 fC pulse, on transistors
.include ip/hc_channel.sp
.include benches/tb/frontend.sp
.param vthl=0.40 vthh=0.55
.include benches/tb/channel.sp
.options method=gear reltol=1e-4

* active, holder in its slow mode, trims at code 4
ven en 0 {vdd}
vprst prst 0 0
vfast fast 0 0
vtl0 tl0 0 0
vtl1 tl1 0 0
vtl2 tl2 0 {vdd}
vth0 th0 0 0
vth1 th1 0 0
vth2 th2 0 {vdd}

* noise input reference, then one falling step of 10 mV into 100 fF (1 fC of electrons)
vq qsrc 0 dc 0 ac 1 pwl(0 0 2u 0 2.005u -10m)

.control
set num_threads=1

* noise runs ahead of the save, because ngspice aborts a noise analysis after a save
* the trailing 1 (points per summary) makes noise1 hold the density of every device
* the band reaches 10 GHz, because the induced gate noise of the holder pair on AOUT falls slowly above 1 GHz
noise v(aout) vq dec 20 10 10g 1
setplot noise1
write noise_density.raw
setplot noise2
write noise_total.raw onoise_total

* gain from the pulse
save v(aout) v(temperature) v(vdd)
tran 5n 5u 0 5n
wrdata noise_pulse.txt v(aout)
meas tran temperature_c find v(temperature) at=1u
meas tran supply_v find v(vdd) at=1u
echo "bench_temperature = $&temperature_c"
echo "bench_supply = $&supply_v"
.endc
.end
