* preamplifier and CR stage with their bias, the detector and the first integrator's input resistor as load
vbench vbench 0 {vdd}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vprst prst 0 0
xdetector in tb_detector
xibias vdd vbench ibias tb_ibias
rq qsrc qr 50
cq qr in 100f
btemp temperature 0 v=temper

xbias vdd 0 en ibias vcm icsa icr vdd vdd vdd vdd vdd vdd vdd biasok hc_bias
xcsa vdd 0 in csaout pz icsa prst en hc_csa
xcr vdd 0 pz crout vcm icr en hc_cr
cbiasok biasok 0 10f

* estimated wire loads as in hc_channel
xcw_pz pz 0 cap_cmim w=3.7u l=3.7u
xcw_cr crout 0 cap_cmim w=3.7u l=3.7u

* 33 kOhm of the first integrator into a copy of its virtual ground
evg vg 0 vcm 0 1
xrload crout vg 0 rppd w=0.5u l={33e3*0.5e-6/260}
