# Floating dummies at the ends of the resistor row

The first LVS run of the drawn hc_rc_out (`signoff run signoff/hc_rc_out.toml --only drc,lvs`) counted six rppd in the layout against four in the schematic, with four nets of a single rppd end each. These were the two dummy strips at the ends of the unit row. Their heads were tied by short Metal1 jogs to the substrate ties beside the row, but the ties had the length of a unit and started 0.16 um above the lower head, so the jogs ended in the field and each dummy kept two open ends. LVS drops a dummy only when it is shorted.

The substrate ties are now 2 um longer than a unit and reach past both heads. Both ends of each dummy land on the tie, so the dummy is shorted to the substrate (VSS), and LVS matches.
