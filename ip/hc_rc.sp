.subckt hc_rc VDD VSS IN OUT VCM IB EN rin=50k rf=130k c=1.077p

* enable inverter
xmen_p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u          ; minimum inverter or gate
xmen_n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; minimum inverter or gate

* input and feedback network
xrin IN SUM VSS rppd w=0.5u l={rin*0.5e-6/260}              ; rppd at 260 Ohm per square
xrf SUM OUT VSS rppd w=0.5u l={rf*0.5e-6/260}            ; rppd at 260 Ohm per square
xcf OUT SUM cap_cmim w={sqrt(c/1.5e-3)} l={sqrt(c/1.5e-3)}  ; 1.5 fF/um2

* bias from the 5 uA input
xmb0 IB IB VSS VSS sg13_lv_nmos w=2u l=1u               ; 2.5 uA/um
xmbd IB enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; power-down clamp, minimum size
xmb1 pb IB VSS VSS sg13_lv_nmos w=2u l=1u               ; 5 uA into the pmos diode
xmpd pb pb VDD VDD sg13_lv_pmos w=2.5u l=0.5u           ; 2 uA/um
xmpu pb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; power-down clamp, minimum size

* first stage, pmos pair for a common mode near 0.4 V
xmt tail pb VDD VDD sg13_lv_pmos w=12u l=0.5u            ; 24 uA, three times the first cut against the pair's thermal noise
xm1 x1 SUM tail VDD sg13_lv_pmos w=64u l=1u ng=8         ; weak inversion, large for flicker. Fingers of 8 um, because the kit gives a single pmos finger over about 16 um a |vth| up to 0.2 V higher
xm2 x2 VCM tail VDD sg13_lv_pmos w=64u l=1u ng=8         ; matches xm1
xm3 x1 x1 VSS VSS sg13_lv_nmos w=12u l=2u               ; 12 uA at the density of xm6
xm4 x2 x1 VSS VSS sg13_lv_nmos w=12u l=2u                ; matches xm3
xmxd x2 enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; power-down clamp, minimum size

* second stage, nmos at the load density so that the offset is not systematic
xm6 oa x2 VSS VSS sg13_lv_nmos w=24u l=2u               ; 24 uA, twice a load
xm7 oa pb VDD VDD sg13_lv_pmos w=12u l=0.5u              ; 24 uA
xrz x2 cz VSS rppd w=1u l=18u                           ; 4.7 kOhm, just above 1/gm of xm6. At 5.2 kOhm the zero sat under the crossover at ff and -40 C
xcc cz oa cap_cmim w=31.62u l=31.62u                   ; 1.5 pF, crossover 20 to 65 MHz, clear of the pole at x2
xrout oa OUT VSS rppd w=1u l=0.77u                      ; 200 Ohm, the stability bench opens the loop across it
xcw OUT VSS cap_cmim w=3.7u l=3.7u                      ; estimated wire load, 20 fF
.ends hc_rc
