bias: currents, VCM and BIASOK of the bias block alone
.include ip/hc_bias.sp
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd ibias 5u
vo1 icsa 0 0.4
vo2 icr 0 0.4
vo3 ihld 0 0.2
vo4 ihldc 0 0.4
xb vdd 0 en ibias vcm icsa icr irc1 irc2 iout icmpl icmph ihld ihldc biasok hc_bias
vo5 irc1 0 0.4
vo6 irc2 0 0.4
vo7 iout 0 0.4
vo8 icmpl 0 0.4
vo9 icmph 0 0.4

* copies of the bias-good detector's current sources, each alone on a fixed drain
xmc1p vdd xb.pb c1p vdd sg13_lv_pmos w=4u l=1u
vc1p c1p 0 0.6
xmc1n c1n xb.ng 0 0 sg13_lv_nmos w=10u l=1u
vc1n c1n 0 0.6
xmc2p vdd xb.pg c2p vdd sg13_lv_pmos w=2u l=2u
vc2p c2p 0 0.6
xmc2n c2n xb.nb 0 0 sg13_lv_nmos w=1u l=1u
vc2n c2n 0 0.6
xmcl c3n xb.lk 0 0 sg13_lv_nmos w=1u l=1u
vc3n c3n 0 0.6

.control
set num_threads=1
op
* bk1: IBIAS copy against one reference unit; bk2: three reference units against a quarter of IBIAS
let bk1_ratio = -i(vc1p)/i(vc1n)
let bk2_ratio = -3*i(vc2p)/i(vc2n)
let leak_na = abs(i(vc3n))*1e9
let hold_ua = i(vo3)*1e6
let biasok_v = v(biasok)
let vcm_v = v(vcm)
echo "bk1_ratio = $&bk1_ratio"
echo "bk2_ratio = $&bk2_ratio"
echo "leak_na = $&leak_na"
echo "hold_ua = $&hold_ua"
echo "vcm_v = $&vcm_v"
echo "biasok_v = $&biasok_v"
.endc
.end
