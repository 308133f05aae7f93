# Drawn last integrator

hc_rc_out is drawn by `layout/hc_rc_out.py` from the PDK's PCells (SG13_dev nmos, pmos, rppd, cmim, ptap1 and ntap1), with hand-placed rows and straight wires. `make layout` writes `build/layout/hc_rc_out.gds`. The block is 65.7 um wide and 109.1 um high.

![hc_rc_out layout](../plots/layout_hc_rc_out.png)

The picture is generated from the GDS by `klayout -zz -r doc/plots/layout_png.py` after `make layout`.

## Floorplan

From the bottom, the block holds the NMOS row in a ptap guard ring, a metal 2 channel, the PMOS row in an ntap guard ring inside one NWell, the resistor row and the capacitor array. Every device has its gate strap and gate contact on the channel side. Sources run away from the channel to the far ring (the tail strap for the input pair), and every other terminal rises to a pin that reaches its metal 2 track through a metal 3 line. The channel has one half for each row, and six metal 3 crossings left of the rows join the nets that both rows use. Three metal 3 lines on the right carry SUM, x2 and oa up to the passives.

| group | arrangement |
|---|---|
| input pair | eight 8/1 um units of two fingers, ABBAABBA (A is xm1), a dummy at each end |
| mirror | four 2/2 um units, ABBA (A is xm3), a dummy at each end |
| rin and rf | 23 units of 0.5 x 38.18 um rppd (19.76 kOhm) in one row, rin units at positions 4, 8, 12, 16 and 20, a dummy at each end, both centroids on the middle unit |
| cf and cc | a 3 x 2 array, the two cf units (11.37 um) in the middle column and the four cc units (11.48 um) on both sides |

The schematic has the same units, so LVS compares unit against unit. The totals keep the values that the channel was designed with: rin 98.8 kOhm, rf 356 kOhm, cf 392 fF and cc 798 fF in the model (within 0.1 % of the former single devices). The estimated wire load at OUT is gone from the schematic, since the extracted block carries its own wiring.

## Ports

| port | layer | place |
|---|---|---|
| VSS | Metal1 | ptap ring, lower left |
| VDD | Metal1 | ntap ring, upper left |
| EN, IB | Metal2 | lower channel half, left end |
| VCM | Metal2 | upper channel half, left end |
| IN | Metal2 | track below the resistor row, left end |
| SUM, OUT | Metal2 | tracks above the resistor row |

## Sign-off

`signoff run signoff/hc_rc_out.toml` gives SIGNOFF PASS in about 10 s. DRC finds no violation (density and antenna rules are not run on a block), LVS matches 54 devices and 8 ports, and the extraction (capacitance only) adds 360 fF of wiring. The row rc_out_pm holds the amplifier loop, broken across xrout and loaded by both comparators and 0.1 pF, to the 60 degrees of the channel's shaper_stability row.

| corner | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| phase margin (deg), extracted | 93.4 | 96.6 | 90.8 | 94.9 | 91.8 |

The planted fault `tests/faults/layout_pair_drain.patch` puts the xm2 drains on x1, and LVS refuses it.

## In the channel

The figures below are channel benches at tt (`signoff sim ... --corner tt`) with hc_rc_out as the former single-device schematic, as the unit schematic, and as the extracted layout. For the last column a copy of the channel configuration gave hc_rc_out its `layout` and `parasitics = "c"`.

| figure | former schematic | unit schematic | extracted |
|---|---|---|---|
| gain (mV/fC) | 41.68 | 42.15 | 41.98 |
| peaking time (ns) | 518.6 | 513.3 | 515.6 |
| holder margin, slow mode (deg) | 88.9 | 89.0 | 88.9 |
| holder margin, settling mode (deg) | 75.7 | 76.3 | 76.0 |
| ENC (e rms) | 271.4 | 271.6 | 269.2 |

The former schematic carried a 20 fF wire load at OUT, which the unit schematic has dropped. The stability bench does not run yet with the extracted block, because it reads the break resistor by its instance name (note "Channel benches that read device names of hc_rc_out").
