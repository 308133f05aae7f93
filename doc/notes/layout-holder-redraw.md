# Holder core redrawn for the CH clamp at VCM and the wide error pair

The holder's schematic gained the port PRST, a clamp of two 0.5/2 um NMOS in series (xmcv1 gated by PRST, xmcv2 by EN) that parks CH at VCM during the preamplifier reset, and an error pair of 16/4 um a side in place of 4/16 um. The drawing follows it in the core rows and leaves the other rows as they were. The block is now 152.4 um wide and 208.8 um high, 4.4 um higher than before, from the taller pair row and four more tracks in the core channel.

Each side of the error pair is four 4/4 um units in the order ABBABAAB (A is xme1) with a dummy at each end, which cancels linear and quadratic gradients along the row and keeps the gate area of 64 um2 a side. The clamp sits beside xmchr at the right end of the mirror row, with the ch drains of the three devices next to each other. The fast tails moved from the left end of the tails row to the right of the slow tail and its replica, so that tf and rf reach the core channel past the end of the pair row instead of between its units.

xme3 and xme4 keep the former arrangement, one two-finger device with a shared source between the two halves of the replica diode, with a dummy at each end. They cannot be given a common centroid of their own. Each is a single 0.5 um finger, and a split in series would change the device. Parallel units would be 0.25 um fingers, narrower than a contacted active area, and a narrow device carries a different current per micron from the 0.5 um device that the schematic simulates (note "Slow-mode current ten times too large").

## Wiring of the error amplifier

The xme1 drains now spread over 31.5 um of the row instead of meeting in one place. The mirror's e1 column sits under the sixth unit's drain, and e1 takes the top track of the core channel, next to tf and rf, which run only right of the pair. rc rises in one straight metal 3 line from the replica cascode through the pair and tails rows to xcrc. The table gives each net's wiring capacitance in the extracted netlist, summed over its coupling capacitors. The former figures come from `signoff extract` of the former layout against the schematic before the change, in a copy of the project.

| net | former layout (fF) | redrawn (fF) |
|---|---|---|
| e1 | 8.5 | 13.3 |
| rc | 26.0 | 24.4 |
| m2 | 12.7 | 12.9 |
| rm | 26.1 | 27.2 |
| ts | 37.4 | 40.7 |
| tf | 29.3 | 10.5 |
| rf | 28.8 | 10.5 |

The hand-back bench has not been run with the redrawn block. With the first holder layout, 45 fF on e1 moved the hand-back error by about 1 mV (note "Hand-back step from the wiring of the first holder layout"), which scales to about 0.1 mV for the 4.8 fF added here.

## Sign-off

`signoff run -j 2 signoff/hc_holder.toml` gives SIGNOFF PASS. DRC finds no violation, LVS matches 84 devices and 12 ports, and the smaller window room is 22.6 mV at its worst corner, slow_cold (note "Drawn baseline holder", section Sign-off, has every corner). The layout helpers shared with hc_rc_out did not change, and `signoff run signoff/hc_rc_out.toml` still gives SIGNOFF PASS. The planted hand-back fault applies to the redrawn script unchanged, and its patched copy passes DRC and LVS. The layout picture was drawn again by `doc/plots/layout_png.py`.
