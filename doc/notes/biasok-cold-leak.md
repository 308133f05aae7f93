# BIASOK low at high supply when cold

At tt and ff, 1.32 V, -40 C, BIASOK stayed low, so hc_ctrl never left its reset state and the channel never woke. The two pull-downs of the bias-good detector were 0.15 by 20 um NMOS with their gates at VDD. Meant as nanoampere leaks, they carried 1 to 2 uA when cold at high supply (narrow devices of this kit conduct far more per micron), as much as the reference currents that they should only hold low when nothing flows. The comparison on bk1 also had too little margin at 105 C, where the PTAT reference grows to 1.7 uA against the 5 uA IBIAS copy.

The pull-downs are now copies of the off leakage of a PMOS (about 1 pA at ss -40 C, 54 nA at ff 105 C), and bk1 compares the IBIAS copy with one reference unit instead of two. The bias bench (`signoff sim sweeps/hoardcount_sweeps.toml bias` with `--at temp=-40,27,105 --at vdd=1.08,1.2,1.32` at every corner) shows BIASOK high everywhere, with each compared pair apart by a factor of at least 2.2.
