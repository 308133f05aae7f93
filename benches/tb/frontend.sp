* bench models shared by the channel testbenches

* detector: 0.6 pF with a leakage current (leak, 4 nA) that keeps flowing below 0 V
* the leakage is a reverse-biased diode from a -2 V bias rail, so .noise sees its 2qI shot noise
* and the current stays at leak over temperature (eg and xti near zero)
* leak scales the area of a 4 nA diode, which leaves the default run exactly as before; is={leak}
* in the model moved the gain bench's figures in the fifth digit
.subckt tb_detector IN leak=4n
cdet IN 0 0.6p
vrail rail 0 -2
ddet rail IN tb_leak area={leak/4n}
.model tb_leak d is=4n n=1 cjo=0 xti=0 eg=1e-4
.ends tb_detector

* reference current: a pmos on the channel supply sourcing 5 uA into IBIAS
* its gate diode runs from the bench supply, so only the output branch is counted
.subckt tb_ibias VDD VBENCH OUT
iref diode 0 5u
xmref diode diode VBENCH VBENCH sg13_lv_pmos w=4u l=1u
xmsrc OUT diode VDD VDD sg13_lv_pmos w=4u l=1u
.ends tb_ibias

* reference voltage through the 10 kOhm source impedance of the bench
.subckt tb_reference OUT level=0.3
vsrc drive 0 {level}
rsrc drive OUT 10k
.ends tb_reference
