holder_offset: error amplifier offset against the integrator level, holder alone
.include ip/hc_holder.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 {vdd}
iref ib 0 -1u
irefc ibc 0 -5u
vvbl vbl 0 0.3
vaout aout 0 0.3
vsum sum 0 0.36
vch xh.ch 0 0.42
vvcm vcm 0 0.36
xh vdd 0 aout vbl vcm sum fast en ib ibc quiet prst hc_holder
vprst prst 0 0
.control
set num_threads=1
foreach vc 0.25 0.3 0.35 0.4 0.45 0.5
alter vch dc = $vc
dc vaout 0.28 0.32 0.25m
meas dc vos find v(aout) when i(vch)=0
let vosmv = (vos - 0.3)*1000
echo "vch $vc vos_mv $&vosmv e1 "
end
op
print v(xh.e1) v(xh.ts) v(xh.m2) v(xh.rc) v(xh.rm)
.endc
.end
