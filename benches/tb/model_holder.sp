* baseline holder in its slow mode around a last integrator, which is driven from an ideal source above VCM
* a 3 mV step at the input moves AOUT by about 11 mV, inside the error amplifier's linear range;
* a 50 mV step then makes it slew
vbench vbench 0 {vdd}
vdd vdd 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
btemp temperature 0 v=temper
xibias vdd vbench ibias tb_ibias
xbias vdd 0 en ibias vcm vdd vdd vdd vdd iout vdd vdd ihld ihldc biasok hc_bias
cbiasok biasok 0 10f
xvbl vbl tb_reference level=0.3
vs4 s4 0 pwl(0 0 2u 0 2.005u -3m 30u -3m 30.005u -53m)
b4 in4 0 v=v(vcm)+v(s4)
xout vdd 0 in4 aout sum vcm iout en hc_rc_out
xhld vdd 0 aout vbl vcm sum fast en ihld ihldc quiet prst hc_holder
vprst prst 0 0
xcw_sum sum 0 cap_cmim w=2.6u l=2.6u
xcw_aout aout 0 cap_cmim w=5.2u l=5.2u
cquiet quiet 0 10f
