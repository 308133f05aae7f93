# Holder mirror lost to leakage in the slow mode at ff 105 C

To keep the error amplifier in weak inversion at the settling current, the pair was first made 32/2 um and its mirror 16/4 um. The holder alone (benches/holder_window.sp at fast_hot) then settled 7 to 9 mV away in the slow mode, against 0.5 mV in the settling mode. The operating point showed the mirror diode at 39 mV and the cascoded output at 18 mV: at ff 105 C a wide NMOS conducts a few nA at zero gate voltage, as much as the 6 nA per side of the slow mode, so the diode and its copy sat in triode.

The mirror is now long and narrow (w/l 1/16), whose leakage is well under the slow current, the slow tail was raised to 25 nA, and the pair (w/l 1/4) is sized to the mirror's inversion level so that their gm/id move together between modes. The same bench then gave a level shift between modes of 0.2 to 1.2 mV over the five corners.
