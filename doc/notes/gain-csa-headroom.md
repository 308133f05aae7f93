# Preamplifier cascode in triode at slow_hot

With the moderate-inversion Mf, the peaks at slow_hot fell 2.6 % short of proportion at 10 fC, against 0.6 % for the first cut. Mf decays more slowly, so the preamplifier output rose to 0.65 V at 10 fC, while the folding node sat at 0.74 V and the PMOS cascode needs 0.16 V there. The cascode entered triode and the preamplifier lost gain on large charges.

The input-branch source is now 13 units of 6 by 1 um (78 um in 13 fingers) instead of 18 units of 2 by 1 um, so it keeps a lower saturation voltage at about the same current, and the cascode-gate diode went from 4 to 6.5 um to raise the folding node by 35 mV. The shortfall at 10 fC became 0.8 % at slow_hot, and the nonlinearity figure of the gain testbench 0.15 %. The wider unit also lifts pb at the slow corners, where the three-PMOS gate filter had left the source gate up to 124 mV above its diode (input device at 58 uA instead of 150 uA at slow_cold); the drop is now 24 mV or less. The runs were 1 and 10 fC pulses in the noise deck at slow_hot and `signoff sim signoff/hoardcount.toml gain --corner slow_hot`.
