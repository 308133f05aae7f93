# Metal 3 crossings of the holder core that met other wires

Two checks of the drawn hc_holder (`signoff run signoff/hc_holder.toml --only drc,lvs`) failed on the metal 3 lines that cross a row between two channels.

DRC reported M3.b and V2.b at one place in the channel under the tails row. The crossing for rf had been placed at a hand-computed x that left out the gap after the first fast tail, so it ran 0.3 um beside the metal 3 line from xmrf's drain, and their two vias on the rf track were too close. The crossings now take their x from the placed devices (the column of the drain that they join), so each lies on that drain's own line.

LVS then found rc shorted to VSS. The crossing that carries rc up to xcrc and the tap of xcrc's bottom plate had the same x, so the two metal 3 lines merged into one shape, which DRC does not report. The bottom plate's tap moved to the other side of xcrc, and LVS matches.
