.subckt hc_rc_out VDD VSS IN OUT SUM VCM IB EN

* enable inverter
xmen_p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u          ; minimum inverter or gate
xmen_n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; minimum inverter or gate

* input and feedback network
* the units sit interleaved in one row with a common centroid, so that rf/rin tracks gradients
xrin1 IN rin1 VSS rppd w=0.5u l=38.18u          ; 20 kOhm unit, rin = 5 units (98.8 kOhm)
xrin2 rin1 rin2 VSS rppd w=0.5u l=38.18u        ; rin unit
xrin3 rin2 rin3 VSS rppd w=0.5u l=38.18u        ; rin unit
xrin4 rin3 rin4 VSS rppd w=0.5u l=38.18u        ; rin unit
xrin5 rin4 SUM VSS rppd w=0.5u l=38.18u         ; rin unit
xrf1 SUM rf1 VSS rppd w=0.5u l=38.18u           ; rf = 18 units (356 kOhm), gain 3.6, so the second integrator swings less
xrf2 rf1 rf2 VSS rppd w=0.5u l=38.18u           ; rf unit
xrf3 rf2 rf3 VSS rppd w=0.5u l=38.18u           ; rf unit
xrf4 rf3 rf4 VSS rppd w=0.5u l=38.18u           ; rf unit
xrf5 rf4 rf5 VSS rppd w=0.5u l=38.18u           ; rf unit
xrf6 rf5 rf6 VSS rppd w=0.5u l=38.18u           ; rf unit
xrf7 rf6 rf7 VSS rppd w=0.5u l=38.18u           ; rf unit
xrf8 rf7 rf8 VSS rppd w=0.5u l=38.18u           ; rf unit
xrf9 rf8 rf9 VSS rppd w=0.5u l=38.18u           ; rf unit
xrf10 rf9 rf10 VSS rppd w=0.5u l=38.18u         ; rf unit
xrf11 rf10 rf11 VSS rppd w=0.5u l=38.18u        ; rf unit
xrf12 rf11 rf12 VSS rppd w=0.5u l=38.18u        ; rf unit
xrf13 rf12 rf13 VSS rppd w=0.5u l=38.18u        ; rf unit
xrf14 rf13 rf14 VSS rppd w=0.5u l=38.18u        ; rf unit
xrf15 rf14 rf15 VSS rppd w=0.5u l=38.18u        ; rf unit
xrf16 rf15 rf16 VSS rppd w=0.5u l=38.18u        ; rf unit
xrf17 rf16 rf17 VSS rppd w=0.5u l=38.18u        ; rf unit
xrf18 rf17 OUT VSS rppd w=0.5u l=38.18u         ; rf unit
xcf1 OUT SUM cap_cmim w=11.37u l=11.37u                 ; cf = 389 fF in two units, tau = 140 ns
xcf2 OUT SUM cap_cmim w=11.37u l=11.37u                 ; cf unit

* bias from the 5 uA input
xmb0 IB IB VSS VSS sg13_lv_nmos w=2u l=1u               ; 2.5 uA/um
xmbd IB enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; power-down clamp, minimum size
xmb1 pb IB VSS VSS sg13_lv_nmos w=2u l=1u               ; 5 uA into the pmos diode
xmpd pb pb VDD VDD sg13_lv_pmos w=2.5u l=0.5u           ; 2 uA/um
xmpu pb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; power-down clamp, minimum size

* first stage, pmos pair for a common mode near 0.4 V
* pair and mirror are split into units for a common-centroid row (ABBAABBA and ABBA)
xmt tail pb VDD VDD sg13_lv_pmos w=4u l=0.5u             ; 8 uA
xm1a x1 SUM tail VDD sg13_lv_pmos w=8u l=1u ng=2         ; 32/1 in four units, weak inversion, low vsg for the common mode at slow_cold, large for flicker
xm1b x1 SUM tail VDD sg13_lv_pmos w=8u l=1u ng=2         ; xm1 unit
xm1c x1 SUM tail VDD sg13_lv_pmos w=8u l=1u ng=2         ; xm1 unit
xm1d x1 SUM tail VDD sg13_lv_pmos w=8u l=1u ng=2         ; xm1 unit
xm2a x2 VCM tail VDD sg13_lv_pmos w=8u l=1u ng=2         ; matches xm1
xm2b x2 VCM tail VDD sg13_lv_pmos w=8u l=1u ng=2         ; xm2 unit
xm2c x2 VCM tail VDD sg13_lv_pmos w=8u l=1u ng=2         ; xm2 unit
xm2d x2 VCM tail VDD sg13_lv_pmos w=8u l=1u ng=2         ; xm2 unit
xm3a x1 x1 VSS VSS sg13_lv_nmos w=2u l=2u                ; 4/2 in two units, large for flicker, the loads dominate it
xm3b x1 x1 VSS VSS sg13_lv_nmos w=2u l=2u                ; xm3 unit
xm4a x2 x1 VSS VSS sg13_lv_nmos w=2u l=2u                ; matches xm3
xm4b x2 x1 VSS VSS sg13_lv_nmos w=2u l=2u                ; xm4 unit
xmxd x2 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; power-down clamp, minimum size

* second stage, nmos at six times the load density so that the offset is not systematic
xm6 oa x2 VSS VSS sg13_lv_nmos w=24u l=2u ng=6          ; 24 uA, six times the load density, 4 um fingers
xm7 oa pb VDD VDD sg13_lv_pmos w=12u l=0.5u ng=4         ; 24 uA, 3 um fingers
xrz x2 cz VSS rppd w=1u l=20u                           ; about 5 kOhm, zero nulling
xcc1 cz oa cap_cmim w=11.48u l=11.48u                   ; 0.8 pF miller capacitor in four units around cf
xcc2 cz oa cap_cmim w=11.48u l=11.48u                   ; cc unit
xcc3 cz oa cap_cmim w=11.48u l=11.48u                   ; cc unit
xcc4 cz oa cap_cmim w=11.48u l=11.48u                   ; cc unit
xrout oa OUT VSS rppd w=1u l=0.77u                      ; 200 Ohm, the stability bench opens the loop across it
.ends hc_rc_out
