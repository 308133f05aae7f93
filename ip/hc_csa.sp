.subckt hc_csa VDD VSS IN OUT PZ IB PRST EN

* control inverters
xmen_p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u          ; minimum inverter or gate
xmen_n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; minimum inverter or gate
xmpr_p prstb PRST VDD VDD sg13_lv_pmos w=1u l=0.13u      ; minimum inverter or gate
xmpr_n prstb PRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; minimum inverter or gate

* bias from the 10 uA input
xmb0 IB IB VSS VSS sg13_lv_nmos w=4u l=1u               ; 2.5 uA/um at l = 1 um
xmbd IB enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; power-down clamp, minimum size
xmb1 pb IB VSS VSS sg13_lv_nmos w=4u l=1u               ; 10 uA into the pmos diode
xmpd pb pb VDD VDD sg13_lv_pmos w=6u l=1u               ; one unit of the input-branch source, wide for a low saturation voltage
xmpu pb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; power-down clamp, minimum size
* the 13:1 ratio multiplies the noise of the whole bias chain, so the gate is filtered below the band
* by three long pmos in triode (about 20 MOhm together) and 8 pF; the switch charges it while PRST is high
xmpr1 pb VSS pr1 VDD sg13_lv_pmos w=0.15u l=20u          ; long and narrow, several MOhm in triode
xmpr2 pr1 VSS pr2 VDD sg13_lv_pmos w=0.15u l=20u         ; long and narrow, several MOhm in triode
xmpr3 pr2 VSS pbf VDD sg13_lv_pmos w=0.15u l=20u         ; long and narrow, several MOhm in triode
xmps pb prstb pbf VDD sg13_lv_pmos w=1u l=0.13u          ; reset switch, minimum size
xmpsn pb PRST pbf VSS sg13_lv_nmos w=1u l=0.13u          ; the pmos alone stops a threshold above ground, the gate level is lower at slow_cold
xcpf pbf VDD cap_cmim w=73u l=73u                      ; 8 pF, slows the drift of IN as the gate leakage of xmtop builds its drop after PRST
xmpfu pbf EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u         ; power-down clamp, minimum size

* cascode gate levels
xmb2 pc IB VSS VSS sg13_lv_nmos w=4u l=1u               ; 10 uA
xmpc pc pc VDD VDD sg13_lv_pmos w=6.5u l=2.8u           ; cascode source about 0.28 V under vdd, so the output swings 10 fC at slow_hot
xcpc pc VDD cap_cmim w=26u l=26u                       ; 1 pF
xmpcu pc EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u          ; power-down clamp, minimum size
xmp3 nc pb VDD VDD sg13_lv_pmos w=6u l=1u               ; one unit, 10 uA
xmnc nc nc VSS VSS sg13_lv_nmos w=1u l=2u               ; vnc about 0.7 V, sink drain at 0.3 V above its degeneration
xmncd nc enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; power-down clamp, minimum size

* amplifier
xmin f IN VSS VSS sg13_lv_nmos w=40u l=0.7u ng=8         ; gate area for flicker, cgs still well under the detector
xmtop f pbf VDD VDD sg13_lv_pmos w=78u l=1u ng=13        ; 13 units of the diode, about 180 uA at tt, saturated at slow_hot
xmpcas oa pc f VDD sg13_lv_pmos w=16u l=0.35u ng=4       ; folded branch cascode, wide for a low vdsat and output room
xmncas oa nc ns VSS sg13_lv_nmos w=6u l=0.5u ng=2        ; nmos cascode, 5 uA/um at l = 0.5 um
xmns ns IB nsd VSS sg13_lv_nmos w=12u l=1u ng=3         ; three units of the diode
xrns nsd VSS VSS rppd w=1u l=19u                        ; 5 kOhm degeneration, divides the bias-chain noise of the sink by about 3
xriso oa OUT VSS rppd w=1u l=1.92u                      ; 500 Ohm, the stability bench opens the loop across it
xcwo OUT VSS cap_cmim w=3.7u l=3.7u                     ; estimated wire load, 20 fF
xcwi IN VSS cap_cmim w=3.7u l=3.7u                      ; estimated wire load, 20 fF

* feedback
* mf is two units at 2 nA each. The kit's pmos carries 1.85 times the physical channel noise,
* which is 1.85 times 2qI in weak inversion but falls to about 1.2 times 2qI in this moderate inversion.
xcf OUT IN cap_cmim w=8.165u l=8.165u                    ; cf = 100 fF, 10 mV/fC
xmf0 IN gf OUT OUT sg13_lv_pmos w=0.15u l=30u              ; one unit
xmf1 IN gf OUT OUT sg13_lv_pmos w=0.15u l=30u              ; one unit

* pole-zero network, 20 cf units and 40 mf units
xcpz0 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz1 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz2 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz3 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz4 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz5 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz6 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz7 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz8 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz9 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz10 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz11 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz12 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz13 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz14 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz15 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz16 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz17 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz18 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xcpz19 OUT PZ cap_cmim w=8.165u l=8.165u                  ; one cf unit
xmpz0 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz1 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz2 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz3 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz4 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz5 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz6 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz7 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz8 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz9 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz10 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz11 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz12 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz13 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz14 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz15 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz16 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz17 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz18 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz19 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz20 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz21 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz22 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz23 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz24 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz25 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz26 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz27 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz28 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz29 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz30 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz31 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz32 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz33 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz34 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz35 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz36 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz37 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz38 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit
xmpz39 PZ gpz OUT OUT sg13_lv_pmos w=0.15u l=30u            ; one mf unit

* replica gate bias, 20 units of mf at about 40 nA put OUT at vrs with 2 nA in each mf unit
xmrs vrs pb VDD VDD sg13_lv_pmos w=3u l=1u              ; half a unit, 5 uA
xrrs vrs vrn VSS rppd w=0.5u l=58u                      ; about 30 kOhm, 0.15 V above the input level keeps mf saturated
xmrn vrn vrn VSS VSS sg13_lv_nmos w=1.33u l=0.7u        ; input-device density, tracks IN
xmrd vrs enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; power-down clamp, minimum size
xmr0 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr1 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr2 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr3 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr4 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr5 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr6 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr7 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr8 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr9 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr10 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr11 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr12 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr13 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr14 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr15 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr16 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr17 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr18 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmr19 vgf vgf vrs vrs sg13_lv_pmos w=0.15u l=30u           ; one mf unit
xmri vgf IB VSS VSS sg13_lv_nmos w=0.15u l=8u            ; replica sink, about 40 nA
xcgf vgf VSS cap_cmim w=26u l=26u                       ; 1 pF, filters the replica shot noise above 200 kHz

* reset: follower through a switch across cf, mf on, mpz off
* mpz is parked at vsg = 0 rather than at VDD, because its 40 long gates in accumulation would
* dump over 1 pC into vgf when PRST falls; vgf starts from ground, the side from which the replica settles fast
xmfr IN PRST OUT VSS sg13_lv_nmos w=0.5u l=0.5u          ; reset switch across cf, the long mf units alone take microseconds
xmgfr gf PRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; reset switch, minimum size
xmgfs gf prstb vgf VSS sg13_lv_nmos w=0.5u l=0.13u       ; reset switch, minimum size
xmgzr gpz prstb OUT VDD sg13_lv_pmos w=0.5u l=0.13u      ; reset switch, minimum size
xmgzn gpz PRST OUT VSS sg13_lv_nmos w=0.5u l=0.13u       ; with xmgzr passes the whole range of OUT
xmgzs gpz prstb vgf VSS sg13_lv_nmos w=0.5u l=0.13u      ; reset switch, minimum size
xmgvr vgf PRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; reset switch, minimum size

* precharge of cf at the reset release
* Left alone, OUT would climb to its level on the detector leakage (4 nA into cf, about 6 us), and
* any mismatch of the mf:mpz ratio turns that climb into a baseline drift that outlasts the hand-back.
* The falling edge of prsti puts cpre's charge on IN, so OUT steps close to its level at once, and the
* same edge takes twenty times that charge from PZ, so the step does not reach the shaper.
xmpi_p prsti prstb VDD VDD sg13_lv_pmos w=2u l=0.13u     ; local copy of PRST, switches after the reset switch is off
xmpi_n prsti prstb VSS VSS sg13_lv_nmos w=1u l=0.13u     ; local copy of PRST
xcpre prsti IN cap_cmim w=4.082u l=4.082u                ; 25 fF, OUT steps by 0.27 to 0.33 V against 0.2 to 0.25 V needed
xcpzc prsti PZ cap_cmim w=18.26u l=18.26u                ; 500 fF, twenty times cpre as cpz is twenty times cf

* power-down: OUT to VDD so that mf still feeds the detector leakage
xmoff OUT EN VDD VDD sg13_lv_pmos w=0.5u l=0.5u          ; power-down clamp, minimum size
.ends hc_csa
