.include ip/hc_bias.sp
.include ip/hc_csa.sp
.include ip/hc_cr.sp
.include ip/hc_rc.sp
.include ip/hc_rc_out.sp
.include ip/hc_holder.sp
.include ip/hc_comparator.sp

.subckt hc_channel VDD VSS IN IBIAS VBL VTHL VTHH TRIML0 TRIML1 TRIML2 TRIMH0 TRIMH1 TRIMH2
+ EN FAST PRST AOUT HITL HITH QUIET BIASOK

xbias VDD VSS EN IBIAS vcm icsa icr irc1 irc2 iout icmpl icmph ihld ihldc BIASOK hc_bias

* signal path
xcsa VDD VSS IN csaout pz icsa PRST EN hc_csa
xcr VDD VSS pz crout vcm icr EN hc_cr
xrc1 VDD VSS crout rc1out vcm irc1 EN hc_rc rin=33k rf=54.7k c=2.468p
xrc2 VDD VSS rc1out rc2out vcm irc2 EN hc_rc rin=50k rf=73.2k c=1.844p
xout VDD VSS rc2out AOUT sum vcm iout EN hc_rc_out

* baseline holder and discriminators
xhld VDD VSS AOUT VBL vcm sum FAST EN ihld ihldc QUIET PRST hc_holder
xcmpl VDD VSS AOUT VTHL icmpl EN TRIML0 TRIML1 TRIML2 HITL hc_comparator
xcmph VDD VSS AOUT VTHH icmph EN TRIMH0 TRIMH1 TRIMH2 HITH hc_comparator

* estimated wire loads between blocks
xcw_pz pz VSS cap_cmim w=3.7u l=3.7u   ; estimated wire load
xcw_cr crout VSS cap_cmim w=3.7u l=3.7u   ; estimated wire load
xcw_rc1 rc1out VSS cap_cmim w=3.7u l=3.7u   ; estimated wire load
xcw_rc2 rc2out VSS cap_cmim w=3.7u l=3.7u   ; estimated wire load
xcw_sum sum VSS cap_cmim w=2.6u l=2.6u   ; estimated wire load
xcw_aout AOUT VSS cap_cmim w=5.2u l=5.2u   ; estimated wire load
.ends hc_channel
