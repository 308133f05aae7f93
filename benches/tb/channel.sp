* channel under test with its bench sources, shared by the channel testbenches
* the deck defines the charge source qsrc, the logic levels of en, prst, fast and the trim codes

vbench vbench 0 {vdd}
vdd vdd 0 {vdd}
* detector leakage, a parameter that a row or a sweep can set
.param detector_leak=4n
xdetector in tb_detector leak={detector_leak}
xibias vdd vbench ibias tb_ibias
xvbl vbl tb_reference level=0.3
xvthl vthl tb_reference level={vthl}
xvthh vthh tb_reference level={vthh}
rq qsrc qr 50
cq qr in 100f
btemp temperature 0 v=temper

xch vdd 0 in ibias vbl vthl vthh tl0 tl1 tl2 th0 th1 th2 en fast prst aout hitl hith quiet biasok hc_channel

* comparator outputs drive an estimated 10 fF logic input each
chitl hitl 0 10f
chith hith 0 10f
cquiet quiet 0 10f
cbiasok biasok 0 10f
