# Mf noisier than the detector it feeds

At slow_hot the noise testbench gave Mf 169 e against 122 e for the detector, although Mf carries the same 4 nA and sits 0.21 to 0.25 V from source to drain. Its own sources split as 139 e of idid, 91 e of igig and 28 e of flicker. Both idid and igig follow the detector's spectrum exactly, so igig is not gate noise here. PSP routes the part of the channel noise that is correlated with the induced gate noise through its gate-noise node, and ngspice lists that part as igig. Together the two give 1.85 times 2qI, and the kit's PMOS model card sets the thermal noise coefficient fnto to 1.85 (1.0 for the NMOS). In weak inversion the coefficient multiplies 2qI directly, whatever the bias or geometry, so a shorter or narrower unit only added flicker noise (0.15 by 0.5 um gave 197 e).

The channel noise per ampere falls with the inversion level, so Mf was moved into moderate inversion. Each unit is now 0.15 by 30 um at 2 nA, where the PMOS gives about 1.2 times 2qI. Longer units were not used, because the gate must stay near 0.1 V above ground at slow_cold and the induced gate noise of a longer channel shows in the band. The noise testbench prints the split as enc_mf_channel_e, enc_mf_flicker_e and mf_channel_over_shot (the power ratio of Mf's channel noise to the detector's shot noise). The split was made with `signoff sim signoff/hoardcount.toml noise --corner slow_hot` on the netlist before the change.
