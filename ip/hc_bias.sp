.subckt hc_bias VDD VSS EN IBIAS VCM ICSA ICR IRC1 IRC2 IOUT ICMPL ICMPH IHLD IHLDC BIASOK

* enable inverter
xmen_p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u          ; minimum inverter or gate
xmen_n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; minimum inverter or gate

* bench reference input, opened in power-down so that the bench source carries nothing
xmsw IBIAS EN nb VSS sg13_lv_nmos w=4u l=0.13u        ; wide switch, under 10 mV drop at 5 uA
xmb0 nb nb VSS VSS sg13_lv_nmos w=4u l=1u              ; 1.25 uA/um at l = 1 um, moderate inversion
xmbd nb enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; pull-down in power-down

* pmos mirror gate
xmb1 pb nb VSS VSS sg13_lv_nmos w=4u l=1u              ; 5 uA copy into the pmos diode
xmpd pb pb VDD VDD sg13_lv_pmos w=4u l=1u              ; 1.25 uA/um, vsg about 0.55 V
xmpu pb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u         ; pull-up in power-down

* current outputs, 5 uA per 4 um
xmo_csa1 ICSA pb VDD VDD sg13_lv_pmos w=4u l=1u        ; 10 uA for the preamplifier, two units
xmo_csa2 ICSA pb VDD VDD sg13_lv_pmos w=4u l=1u          ; second unit
xmo_cr ICR pb VDD VDD sg13_lv_pmos w=4u l=1u             ; 5 uA, one unit
xmo_rc1 IRC1 pb VDD VDD sg13_lv_pmos w=4u l=1u           ; 5 uA, one unit
xmo_rc2 IRC2 pb VDD VDD sg13_lv_pmos w=4u l=1u           ; 5 uA, one unit
xmo_out IOUT pb VDD VDD sg13_lv_pmos w=4u l=1u           ; 5 uA, one unit
xmo_cmpl ICMPL pb VDD VDD sg13_lv_pmos w=4u l=1u         ; 5 uA, one unit
xmo_cmph ICMPH pb VDD VDD sg13_lv_pmos w=4u l=1u         ; 5 uA, one unit
xmo_hldc IHLDC pb VDD VDD sg13_lv_pmos w=4u l=1u         ; 5 uA, one unit

* common-mode level, an nmos at the preamplifier input density so that vcm tracks IN
xmo_vcm1 VCM pb VDD VDD sg13_lv_pmos w=4u l=1u           ; 10 uA in two units
xmo_vcm2 VCM pb VDD VDD sg13_lv_pmos w=4u l=1u           ; second unit
xmvcm VCM VCM VSS VSS sg13_lv_nmos w=4u l=0.7u          ; 10 uA at 2.5 uA/um, just under the input level
xcvcm VCM VSS cap_cmim w=36.5u l=36.5u                 ; 2 pF bypass against the diode noise
xmvcmd VCM enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; power-down clamp, minimum size

* constant-gm reference in weak inversion, i = n ut ln(4) / rref
xmr1 ng ng VSS VSS sg13_lv_nmos w=10u l=1u              ; 0.1 uA/um keeps both nmos in weak inversion
xmr2a pg ng rs VSS sg13_lv_nmos w=10u l=1u              ; four units against one for ln(4)
xmr2b pg ng rs VSS sg13_lv_nmos w=10u l=1u               ; unit of the ln(4) side
xmr2c pg ng rs VSS sg13_lv_nmos w=10u l=1u               ; unit of the ln(4) side
xmr2d pg ng rs VSS sg13_lv_nmos w=10u l=1u               ; unit of the ln(4) side
xrref rs VSS VSS rppd w=0.5u l=100u                    ; about 52 kOhm for 1 uA
xmrp1 ng pg VDD VDD sg13_lv_pmos w=2u l=2u             ; 1:1 pmos mirror, long for output resistance
xmrp2 pg pg VDD VDD sg13_lv_pmos w=2u l=2u               ; diode of the 1:1 mirror
xmrpu pg EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u          ; power-down clamp, minimum size
xmrnd ng enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; power-down clamp, minimum size

* start-up, pulls pg down until ng rises
xmsu_p su enb VDD VDD sg13_lv_pmos w=0.15u l=40u       ; weak pull-up, off in power-down
xmsu_n su ng VSS VSS sg13_lv_nmos w=8u l=0.5u          ; releases once the reference conducts
xmsu pg su VSS VSS sg13_lv_nmos w=0.3u l=1u            ; start-up kick
xmsu_d su enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; power-down clamp, minimum size

* holder current
xmo_hld IHLD pg VDD VDD sg13_lv_pmos w=2u l=2u           ; 1 uA copy of the reference

* bias-good detector, each reference against a fraction of the other
xmk1p bk1 pb VDD VDD sg13_lv_pmos w=4u l=1u             ; 5 uA from IBIAS
xmk1n1 bk1 ng VSS VSS sg13_lv_nmos w=10u l=1u           ; one reference unit, 0.7 to 1.7 uA, at least 2.5 times under the IBIAS copy
xmk2p1 bk2 pg VDD VDD sg13_lv_pmos w=2u l=2u            ; three reference units, at least 2.2 times over the IBIAS quarter
xmk2p2 bk2 pg VDD VDD sg13_lv_pmos w=2u l=2u             ; second reference unit
xmk2p3 bk2 pg VDD VDD sg13_lv_pmos w=2u l=2u             ; third reference unit
xmk2n bk2 nb VSS VSS sg13_lv_nmos w=1u l=1u             ; a quarter of IBIAS
* Both nodes need a pull-down for the case where neither current flows. It is a copy of the off
* leakage of a PMOS (pA when cold, under 0.1 uA at ff 105 C), so it never competes with the
* compared currents, unlike a long device with its gate at VDD, which carried 1 to 2 uA when cold.
xmkl lk VDD VDD VDD sg13_lv_pmos w=4u l=0.13u           ; off, its leakage is the reference
xmkd lk lk VSS VSS sg13_lv_nmos w=1u l=1u               ; diode of the leakage mirror
xmk1l bk1 lk VSS VSS sg13_lv_nmos w=1u l=1u             ; leakage copy on bk1
xmk2l bk2 lk VSS VSS sg13_lv_nmos w=1u l=1u              ; leakage copy on bk2

* and of both with EN
xmg_p1 okb bk1 VDD VDD sg13_lv_pmos w=1u l=0.13u         ; minimum gate
xmg_p2 okb bk2 VDD VDD sg13_lv_pmos w=1u l=0.13u         ; minimum gate
xmg_p3 okb EN VDD VDD sg13_lv_pmos w=1u l=0.13u          ; minimum gate
xmg_n1 okb bk1 g1 VSS sg13_lv_nmos w=1u l=0.13u          ; minimum gate
xmg_n2 g1 bk2 g2 VSS sg13_lv_nmos w=1u l=0.13u           ; minimum gate
xmg_n3 g2 EN VSS VSS sg13_lv_nmos w=1u l=0.13u           ; minimum gate
xmok_p BIASOK okb VDD VDD sg13_lv_pmos w=1u l=0.13u      ; minimum inverter or gate
xmok_n BIASOK okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; minimum inverter or gate
.ends hc_bias
