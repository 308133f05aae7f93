# Drawn baseline holder

hc_holder is drawn by `layout/hc_holder.py` from the PDK's PCells (SG13_dev nmos, pmos, rppd, cmim, ptap1 and ntap1), with hand-placed rows and straight wires. The helpers that it shares with `layout/hc_rc_out.py` (boxes, vias, tracks, the transistor with its gate strap and pins, the guard ring) are in `layout/kit_cells.py`. `make layout` writes `build/layout/hc_holder.gds` next to the drawn last integrator. The block is 152.4 um wide and 208.8 um high.

![hc_holder layout](../plots/layout_hc_holder.png)

The picture is generated from the GDS by `klayout -zz -r doc/plots/layout_png.py` after `make layout`.

## Floorplan

Every row sits in its own guard ring and faces a metal 2 channel, with its gate straps, gate contacts and pins on that side and its rail-side sources running to the far side of the ring. From the bottom, the rows are the bias and injection mirrors (NMOS), the injection pair with its tail (PMOS), the window mirrors with the output gates (NMOS), the window pairs (PMOS), the slow-tail diode with the diodes fed from pb (PMOS), the core, the slow and fast tails (PMOS) and the passives. The core is an NMOS row facing up and the error pair's PMOS row facing down, so both share one channel. Nets that several channels carry run on metal 3 lines left of the rings. The error amplifier's own nets (rc, ts, tf and rf) instead cross the row between two channels on metal 3 where that row has no pins, which keeps them short. VSS runs on metal 3 over the left sides of the NMOS rings and VDD over the right sides of the PMOS rings.

| group | arrangement |
|---|---|
| error pair | eight 4/4 um units, ABBABAAB (A is xme1), a dummy at each end, two units of either orientation on each side |
| mirror and replica diode | xme3 and xme4 as one two-finger device with a shared source, between the two halves of xmr1, a dummy at each end, its e1 column under the sixth pair unit's |
| output and replica cascodes | xme4c between the two halves of xmr2, a dummy at each end |
| CH clamps | xmchr, xmcv1 and xmcv2 side by side at the right end of the mirror row |
| slow and replica tails | xmts and xmrs as one eight-finger device, drains ts rc rc ts, the fast tails to its right |
| window pairs | five 8/2 um units (two 4 um fingers) for each edge, BABAB for the upper edge (A is xmqha) and ABABA for the lower one (A is xmqla), a dummy at each end |
| window mirrors and trip replicas | xmqh3 and xmqh4 as one four-finger device ABBA between the two halves of xmqh5, a dummy at each end, and the lower edge alike |
| injection pair | four 4/1 um units, ABBA (A is xmi1), a dummy at each end |
| xri1 and xri2 | two halves of 0.5 x 47.86 um each, ABBA in one row between two dummies shorted to their substrate ties |
| bias, injection and division mirrors | one multi-finger device each between dummies, xmb0 and xmb1 as ABBA, xmc1 and xmks in the middle of xmc0, xmdo as the last finger of xmdn |
| CH | ten 25.77 um units in a 4 x 3 array on one VSS bottom plate, with xcrc and xccomp in one place of the lowest row and xcpc in another |

The schematic has the same resistor halves and capacitor units, so LVS compares them unit against unit. Two halves of 47.86 um give 48.888 kOhm against 48.890 kOhm for the former 96 um piece, and ten units give 10.0026 pF against 10.0009 pF (ngspice, typical models, one device against its units). Transistors drawn as several units or fingers keep their schematic instances, and LVS merges the parallel parts. xme3 and xme4 are single 0.5 um fingers, which cannot be split further without contacts narrower than the PDK allows, so they sit side by side with a shared source.

## Ports

| port | layer | place |
|---|---|---|
| VSS | Metal1 | lowest NMOS ring, left side |
| VDD | Metal1 | lowest PMOS ring, left side |
| IB, IBC | Metal2 | channel under the bias row, left edge |
| VCM | Metal2 | channel under the injection row, left edge |
| EN, FAST, QUIET | Metal2 | channel under the window mirrors, left edge |
| VBL, AOUT | Metal2 | channel under the window pairs, left edge |
| SUM | Metal2 | channel under the passives, left edge |
| PRST | Metal2 | core channel, left edge |

## Sign-off

`signoff run -j 2 signoff/hc_holder.toml` gives SIGNOFF PASS in 34 s. DRC finds no violation (density and antenna rules are not run on a block), LVS matches 84 devices and 12 ports, and the extraction (capacitance only) adds 1,616 fF of wiring, most of it from the capacitor plates. The row holder_window_room holds the smaller room between the settling-mode offset and either QUIET edge to 8 mV, from the bench `benches/holder_block_window.sp`, which holds CH at its settled level and sweeps AOUT. The schematic figures come from a copy of the configuration without the `layout` key.

| corner | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| room to the lower edge (mV), extracted | 29.2 | 22.9 | 35.3 | 34.5 | 24.8 |
| room to the upper edge (mV), extracted | 29.5 | 22.6 | 38.8 | 34.4 | 25.4 |
| smaller room (mV), schematic | 29.3 | 22.7 | 35.7 | 34.5 | 24.9 |

## In the channel

The figures below come from `signoff sim` of the channel configuration with two cores, with hc_holder as the former schematic, as the unit schematic and as the extracted layout. For the last column a copy of the channel configuration gave hc_holder its `layout` and `parasitics = "c"`. The hand-back row runs 30 mismatch samples, and the worst sample counts. These runs were made before the CH clamp at VCM and the wide error pair, and they have not been repeated with the redrawn block.

| figure | corner | former schematic | unit schematic | extracted |
|---|---|---|---|---|
| holder margin, slow mode (deg) | tt | 87.6 | 87.6 | 87.6 |
| | slow_cold | 88.0 | 88.0 | 88.0 |
| | fast_hot | 87.5 | 87.5 | 87.5 |
| holder margin, settling mode (deg) | tt | 79.8 | 79.8 | 79.9 |
| | slow_cold | 79.7 | 79.7 | 79.8 |
| | fast_hot | 80.5 | 80.5 | 80.6 |
| hand-back error, worst of 30 (mV) | tt | 1.77 | 1.84 | 2.22 |
| | slow_cold | 2.12 | 1.76 | 1.83 |
| | fast_hot | 2.77 | 2.55 | 2.29 |
| hand-back error, no mismatch (mV) | tt | | -0.12 | -0.34 |
| | slow_cold | | 0.80 | 0.60 |
| | fast_hot | | 0.79 | 0.11 |

The unit schematic adds instances, so its mismatch samples are other draws than the former schematic's, and so are those of the extracted netlist. The holder_loop bench checks its copy of the break resistor against the circuit without the resistor's instance name, from the admittance between the injection node and SUM, because the extracted holder keeps net names but renumbers its devices.
