# Supply power by block

The channel draws its supply through one VDD pin. `make power-blocks` runs the bench power_blocks of sweeps/hoardcount_sweeps.toml at the five corners. It feeds every instance of hc_channel through its own 0 V source and reads the currents from one operating point in the active mode, with the holder in its slow loop and no pulse. The remainder of the supply current is the bench's 5 uA reference, which its PMOS sources from VDD. Every block is a schematic. The run recorded here was made on 2026-12-22 on the circuits as committed.

| block (instance) | tt | slow_cold | fast_hot | slow_hot | fast_cold |
|---|---|---|---|---|---|
| bias and reference (xbias) | 99.9 | 75.9 | 126.7 | 82.4 | 122.3 |
| preamplifier (xcsa) | 261.3 | 155.0 | 304.7 | 192.4 | 347.5 |
| CR stage (xcr) | 85.5 | 58.3 | 113.1 | 65.6 | 113.3 |
| first integrator (xrc1) | 85.3 | 58.1 | 113.0 | 65.5 | 113.2 |
| second integrator (xrc2) | 85.5 | 58.3 | 113.2 | 65.6 | 113.4 |
| third integrator and summing node (xout) | 63.4 | 44.2 | 83.5 | 48.6 | 84.5 |
| baseline holder (xhld) | 12.0 | 6.4 | 20.4 | 8.9 | 15.7 |
| low comparator (xcmpl) | 15.3 | 10.4 | 21.0 | 12.2 | 20.0 |
| high comparator (xcmph) | 15.7 | 10.9 | 21.3 | 12.4 | 20.6 |
| bench reference, 5 uA | 6.1 | 5.4 | 6.8 | 5.5 | 6.9 |
| total (uW) | 729.9 | 483.0 | 923.8 | 559.0 | 957.3 |

Figures are in uW. The total at tt agrees with the sign-off's power bench (0.730 mW), which measures the same supply in a transient. The specification's limit of 0.8 mW holds at typical alone. The supply current is 608 uA at tt, 447 uA at slow_cold and 700 to 725 uA at the fast corners, so the fast corners draw 0.92 to 0.96 mW. The cause of that spread in current was not investigated in this run.
