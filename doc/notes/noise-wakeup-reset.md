# Wake-up lost with the long Mf units

With Mf and Mpz built from 0.15 by 30 um units, the wakeup testbench at tt gave 22.9 us against the 10 us row, and at slow_hot AOUT was still 6.6 mV from its equilibrium at the end of the run. Two things had changed. PRST reset IN through Mf with its gate grounded, and the long units conduct about 0.1 uA that way where the first-cut 0.5 by 2 um unit conducted microamperes, so IN stayed near 0.7 V for several microseconds. PRST also parked the Mpz gates at VDD, and the 40 long gates in accumulation then dumped over 1 pC into vgf when PRST fell; only the 40 nA replica sink could take it away again, so vgf needed some 20 us.

An NMOS switch across Cf now makes the preamplifier a follower while PRST is high, the Mpz gates are parked at OUT (vsg = 0) by a transmission gate, and vgf is held at ground during PRST, the side from which the replica pulls it up quickly. The wake-up time became 7.2 us at every corner.

At fast_hot the error 10 us after the enable edge then sat at 2.97 mV, against 2.2 mV for the first cut and the 3 mV tolerance. The gate leakage of the input-branch source builds a drop across its gate filter after PRST, and the resulting drift of IN reaches the CR stage as Cin dIN/dt multiplied by N. The filter capacitor went from 4 to 8 pF, which slows that drift, and the error became 2.40 mV. The figures come from the wakeup testbench (`signoff sim signoff/hoardcount.toml wakeup --corner C`), run with at most two of its decks at a time.
