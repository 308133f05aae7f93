.subckt hc_holder VDD VSS AOUT VBL VCM SUM FAST EN IB IBC QUIET PRST

* control inverters
xmen_p enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u          ; minimum inverter or gate
xmen_n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; minimum inverter or gate
xmfa_p fastb FAST VDD VDD sg13_lv_pmos w=1u l=0.13u      ; minimum inverter or gate
xmfa_n fastb FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u    ; minimum inverter or gate

* bias from the 1 uA constant-gm current
xmb0 IB IB VSS VSS sg13_lv_nmos w=10u l=1u              ; same density as the reference nmos, so gm tracks 1/rref
xmbd IB enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; power-down clamp, minimum size
xmb1 pb IB VSS VSS sg13_lv_nmos w=10u l=1u              ; 1 uA into the pmos diode
xmpd pb pb VDD VDD sg13_lv_pmos w=1u l=10u              ; long and strong, low noise on the tails
xmpu pb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; power-down clamp, minimum size

* injection currents from the 5 uA constant input, so the range does not move with temperature
xmc0 IBC IBC VSS VSS sg13_lv_nmos w=20u l=1u ng=20      ; 0.25 uA per finger
xmcd IBC enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; power-down clamp, minimum size
xmc1 pc IBC VSS VSS sg13_lv_nmos w=2u l=1u ng=2          ; 0.5 uA
xmcp pc pc VDD VDD sg13_lv_pmos w=1u l=10u               ; 1 um by 10 um unit diode, strong inversion
xcpc pc VDD cap_cmim w=26u l=26u                       ; 1 pF, keeps the mirror noise off the injection tail
xmcu pc EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u           ; power-down clamp, minimum size

* injection pair into the summing node of the last integrator
xmit it pc VDD VDD sg13_lv_pmos w=4.8u l=10u ng=4        ; 2.4 uA tail
* each degeneration resistor is two halves in series, interleaved with the other's in one row
xri1a it ri1 VSS rppd w=0.5u l=47.86u                    ; 50 kOhm degeneration in two halves, gm about 5 uS and tracks rppd
xri1b ri1 s1 VSS rppd w=0.5u l=47.86u                    ; xri1 half, shorter than 48 um for its own contact heads
xri2a it ri2 VSS rppd w=0.5u l=47.86u                    ; matches xri1
xri2b ri2 s2 VSS rppd w=0.5u l=47.86u                    ; xri2 half
xmi1 inj ch s1 VDD sg13_lv_pmos w=8u l=1u                ; weak inversion at 1 uA
xmi2 VSS VCM s2 VDD sg13_lv_pmos w=8u l=1u                ; referred to vcm, so ch tracks the mirror levels over the corners
xmks inj IBC VSS VSS sg13_lv_nmos w=2u l=1u ng=2         ; 0.5 uA sink, two fingers of twenty, puts ch near 0.4 V

xrinj inj SUM VSS rppd w=0.5u l=1.92u                   ; 1 kOhm, the holder loop bench opens the loop across it

* error amplifier, fast tail switched by FAST
xmdp nd pb VDD VDD sg13_lv_pmos w=1u l=10u              ; slow-tail division from 1 uA in unit fingers, narrow devices mirror badly
xmdn nd nd VSS VSS sg13_lv_nmos w=20u l=2u ng=20         ; twenty 1 um fingers
xmdo psl nd VSS VSS sg13_lv_nmos w=1u l=2u                ; 50 nA, one finger of twenty
xmdd nd enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u          ; power-down clamp, minimum size
xmsd psl psl VDD VDD sg13_lv_pmos w=8u l=10u ng=8        ; eight fingers, 50 nA
xmsu psl EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u          ; power-down clamp, minimum size
xmts ts psl VDD VDD sg13_lv_pmos w=4u l=10u ng=4         ; slow tail, half of 50 nA, 12 nA a side stays well above the mirror's leakage at ff 105 C
xmtf tf pb VDD VDD sg13_lv_pmos w=1u l=12.5u             ; fast tail, 0.8 uA; more pushes the pair out of weak inversion and moves the level at the hand-back
xmtsw ts fastb tf VDD sg13_lv_pmos w=1u l=1u              ; long, its off leakage at 105 C is small against the slow tail
* A wide mirror leaks as much as the slow current at ff 105 C and its diode collapses to a few mV,
* so the mirror is long and narrow (w/l 1/16). The pair is wide (w/l 4), in weak inversion even at
* the fast tail, so the settling mode runs at twice the speed of a pair sized like the mirror and
* settles within the earliest hand-back at the slow corners.
xme1 e1 VBL ts VDD sg13_lv_pmos w=16u l=4u               ; 64 um2, 0.28 mV vt sigma
xme2 ch AOUT ts VDD sg13_lv_pmos w=16u l=4u              ; matches xme1

* mirror with an output cascode, so the output sits at the diode's vds in both modes
xme3 e1 e1 VSS VSS sg13_lv_nmos w=0.5u l=8u               ; small, its gate charge at the mode change lands on CH (2 pF gave a 5 mV step)
xme4 m2 e1 VSS VSS sg13_lv_nmos w=0.5u l=8u               ; matches xme3
xme4c ch rc m2 VSS sg13_lv_nmos w=1u l=4u                ; output cascode, half the replica cascode

* cascode gate from a replica stack at twice the density of one pair side, so it carries the whole tail
xmrs rc psl VDD VDD sg13_lv_pmos w=4u l=10u ng=4         ; the slow tail, as xmts
xmrf rf pb VDD VDD sg13_lv_pmos w=1u l=12.5u             ; the fast tail, as xmtf
xmrsw rc fastb rf VDD sg13_lv_pmos w=1u l=1u             ; as xmtsw
xmr2 rc rc rm VSS sg13_lv_nmos w=2u l=4u ng=2            ; twice the output cascode
xmr1 rm rm VSS VSS sg13_lv_nmos w=1u l=8u ng=2           ; twice the mirror diode
* The replica settles in a few ns at the mode change, while the mirror diode needs about 1 us at the
* slow current; with the cascode gate falling first, the mirror output went into triode and CH took
* 2 mV at ff 105 C. This capacitor slows the replica to the diode's pace.
xcrc rc VSS cap_cmim w=8.165u l=8.165u                  ; 100 fF
* The mirror diode's gate charge falls with the tail at the hand-back and the mirror takes it from
* CH. FAST's inverter puts the charge back through a small capacitor. The diode's charge grows with
* temperature and the capacitor's with the supply, so its size centres the step between the corners.
xccomp ch fastb cap_cmim w=2.83u l=2.83u                 ; 12 fF, -1 mV at 105 C and +1 mV at -40 C left at AOUT

* integration capacitor, held at VBL in power-down
xch1 ch VSS cap_cmim w=25.77u l=25.77u                  ; 10 pF in ten 1 pF units of one array
xch2 ch VSS cap_cmim w=25.77u l=25.77u                  ; ch unit
xch3 ch VSS cap_cmim w=25.77u l=25.77u                  ; ch unit
xch4 ch VSS cap_cmim w=25.77u l=25.77u                  ; ch unit
xch5 ch VSS cap_cmim w=25.77u l=25.77u                  ; ch unit
xch6 ch VSS cap_cmim w=25.77u l=25.77u                  ; ch unit
xch7 ch VSS cap_cmim w=25.77u l=25.77u                  ; ch unit
xch8 ch VSS cap_cmim w=25.77u l=25.77u                  ; ch unit
xch9 ch VSS cap_cmim w=25.77u l=25.77u                  ; ch unit
xch10 ch VSS cap_cmim w=25.77u l=25.77u                 ; ch unit
xmchr ch enb VBL VSS sg13_lv_nmos w=0.3u l=2u            ; long, little off leakage at 105 C

* CH parked at VCM during the preamplifier reset, since the injection pair is referred to VCM. At the
* slow corners the settling mode then starts some 20 mV from its settled level, against 90 mV from VBL.
xmcv1 ch PRST cv VSS sg13_lv_nmos w=0.5u l=2u            ; charges 10 pF within the reset, long for little leakage at ff 105 C
xmcv2 cv EN VCM VSS sg13_lv_nmos w=0.5u l=2u             ; open in power-down, where VCM is grounded and VBL holds CH

* quiet window
* Each edge is a 2:1 pmos pair in weak inversion, so it trips where the wider side's excess
* current n ut ln(2) is cancelled, about 23 mV at -40 C to 39 mV at 105 C from VBL, wide enough
* for the holder's own offset (3 mV sigma) and the output noise. The mirror output drives a replica
* of the mirror diode loaded by half the tail, so each edge trips with both mirror drains at the
* same voltage and its offset does not move with the supply.
xmqt1 qt pb VDD VDD sg13_lv_pmos w=1u l=10u              ; 1 uA for the upper edge
xmqha qha VBL qt VDD sg13_lv_pmos w=8u l=2u ng=2          ; one unit of 8/2 um against two
xmqhb qhb AOUT qt VDD sg13_lv_pmos w=16u l=2u ng=4        ; two units, trips at VBL + n ut ln(2)
xmqh3 qha qha VSS VSS sg13_lv_nmos w=8u l=4u ng=2         ; mirror, 32 um2 for matching
xmqh4 qhb qha VSS VSS sg13_lv_nmos w=8u l=4u ng=2         ; matches xmqh3
xmqhd qhb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; power-down clamp, minimum size
xmqh5 qhx qhb VSS VSS sg13_lv_nmos w=8u l=4u ng=2         ; replica of xmqh3, switches at its level
xmqh6 qhx pb VDD VDD sg13_lv_pmos w=1u l=20u              ; half of the 1 uA tail
xmqhc qhx enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; power-down clamp, minimum size
xmqt2 qt2 pb VDD VDD sg13_lv_pmos w=1u l=10u             ; 1 uA for the lower edge
xmqla qla VBL qt2 VDD sg13_lv_pmos w=16u l=2u ng=4        ; two units against one
xmqlb qlb AOUT qt2 VDD sg13_lv_pmos w=8u l=2u ng=2        ; one unit, trips at VBL - n ut ln(2)
xmql3 qla qla VSS VSS sg13_lv_nmos w=8u l=4u ng=2         ; mirror, 32 um2 for matching
xmql4 qlb qla VSS VSS sg13_lv_nmos w=8u l=4u ng=2         ; matches xmql3
xmqld qlb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; power-down clamp, minimum size
xmql5 qlx qlb VSS VSS sg13_lv_nmos w=8u l=4u ng=2         ; replica of xmql3
xmql6 qlx pb VDD VDD sg13_lv_pmos w=1u l=20u              ; half of the 1 uA tail
xmqlc qlx enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u         ; power-down clamp, minimum size

* quiet = under the upper edge (qhx low) and over the lower edge (qlx high)
xmhx_p qhu qhx VDD VDD sg13_lv_pmos w=1u l=0.13u         ; minimum inverter or gate
xmhx_n qhu qhx VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter or gate
xmnd_p1 qn qhu VDD VDD sg13_lv_pmos w=1u l=0.13u         ; minimum gate
xmnd_p2 qn qlx VDD VDD sg13_lv_pmos w=1u l=0.13u         ; minimum gate
xmnd_n1 qn qhu qm VSS sg13_lv_nmos w=1u l=0.13u          ; minimum gate
xmnd_n2 qm qlx VSS VSS sg13_lv_nmos w=1u l=0.13u         ; minimum gate
xmq_p QUIET qn VDD VDD sg13_lv_pmos w=1u l=0.13u         ; minimum inverter or gate
xmq_n QUIET qn VSS VSS sg13_lv_nmos w=0.5u l=0.13u       ; minimum inverter or gate
.ends hc_holder
