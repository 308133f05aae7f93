# Channel benches that read device names of hc_rc_out

The extracted netlist of a drawn block keeps the schematic's port order and net names, but its devices are renumbered. Two channel benches depend on device names inside hc_rc_out.

The stability bench compares its copy of the break resistor with `@n.xch.xout.xrout.nr1[l]` and `[w]`. With the drawn hc_rc_out in the channel (`signoff sim` of the channel configuration with `layout = "build/layout/hc_rc_out.gds"` on hc_rc_out, bench stability, corner tt) ngspice stops with "no such device or model name n.xch.xout.xrout.nr1", so csa_stability and shaper_stability are not measured. The copy can be checked against the circuit without a device name instead. The two injection runs give the transimpedances at both ends of the break, and the real part of the admittance from oa into the output at the lowest frequency is -1/r. The bench rc_out_loop of the drawn block checks its copy this way, within 2 %.

The noise bench groups contributors by instance name. The resistors of hc_rc_out are now units (xrin1 to xrin5, xrf1 to xrf18), which the patterns `xch.xout.xrin.*` and `xch.xout.xrf.*` no longer match, and in the extracted netlist they have no schematic names at all. Their noise then counts under other_opamps. The ENC itself does not change (271.4 e on the former schematic, 271.6 e on the unit schematic and 269.2 e with the drawn block, noise bench at tt).
