* the three integrators, each driven from an ideal source above VCM and loaded by the next input resistor
vbench vbench 0 {vdd}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xibias vdd vbench ibias tb_ibias
btemp temperature 0 v=temper
xbias vdd 0 en ibias vcm vdd vdd irc1 irc2 iout icmpl icmph vdd vdd biasok hc_bias
cbiasok biasok 0 10f
evg vg 0 vcm 0 1

* pulses near the levels of a 5 fC hit, of the polarity that each stage sees in the channel
vs1 s1 0 exp(0 -0.117 2u 5n 2.005u 135n)
vs2 s2 0 exp(0 0.08 2u 5n 2.005u 135n)
vs3 s3 0 exp(0 -0.07 2u 5n 2.005u 135n)
b1 in1 0 v=v(vcm)+v(s1)
b2 in2 0 v=v(vcm)+v(s2)
b3 in3 0 v=v(vcm)+v(s3)

xrc1 vdd 0 in1 out1 vcm irc1 en hc_rc rin=33k rf=54.7k c=2.468p
xcw1 out1 0 cap_cmim w=3.7u l=3.7u
xrl1 out1 vg 0 rppd w=0.5u l={50e3*0.5e-6/260}

xrc2 vdd 0 in2 out2 vcm irc2 en hc_rc rin=50k rf=73.2k c=1.844p
xcw2 out2 0 cap_cmim w=3.7u l=3.7u
xrl2a out2 l2a 0 rppd w=0.5u l=38.18u
xrl2b l2a l2b 0 rppd w=0.5u l=38.18u
xrl2c l2b l2c 0 rppd w=0.5u l=38.18u
xrl2d l2c l2d 0 rppd w=0.5u l=38.18u
xrl2e l2d vg 0 rppd w=0.5u l=38.18u

* last integrator with its summing node left to the wire load
xout vdd 0 in3 out3 sum3 vcm iout en hc_rc_out
xcw_sum3 sum3 0 cap_cmim w=2.6u l=2.6u
xcw_out3 out3 0 cap_cmim w=5.2u l=5.2u

* comparators on ramps up and down through a threshold of VBL + 0.10 and VBL + 0.30, trims at code 4
vtl0 tl0 0 0
vtl1 tl1 0 0
vtl2 tl2 0 {vdd}
xvthl vthl tb_reference level=0.40
xvthh vthh tb_reference level=0.60
vrl rampl 0 pwl(0 0.37 2u 0.37 5u 0.43 8u 0.37)
vrh ramph 0 pwl(0 0.57 2u 0.57 5u 0.63 8u 0.57)
xcmpl vdd 0 rampl vthl icmpl en tl0 tl1 tl2 hitl hc_comparator
xcmph vdd 0 ramph vthh icmph en tl0 tl1 tl2 hith hc_comparator
chitl hitl 0 10f
chith hith 0 10f
