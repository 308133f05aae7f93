# Hit just before the hand-back

A 5 fC hit placed 0.2 us before the quiet run's FAST fall (wakeup bench, case handback_hit, tt) must leave AOUT within 3 mV of the slow loop's equilibrium 10 us after the enable edge. Three designs were run.

| attempt | what hc_ctrl and the holder do | error at 10 us |
|---|---|---|
| 1 | take-back: FAST rises again when QUIET falls within 10 cycles of the fall, and the settling mode integrates the pulse | 28.5 mV |
| 2 | as 1, and once QUIET has held for 10 cycles FAST follows the raw QUIET, so the settling mode stops while the pulse is out of the window (3:2 window) | 11.9 mV |
| 3 | as 2, with the 2:1 window | 5.7 mV |

The settling mode still takes in the start of the pulse, from its arrival until QUIET falls (0.1 to 0.2 us after AOUT leaves the window), and the rest of that charge is being removed at 10 us. A variant that clears the freeze when QUIET returns and arms it again after 10 quiet cycles gave the same 5.7 mV (fewer FAST toggles in the case with a hit at 7.6 us), so it was not kept. After the preamplifier and shaper changes for noise, the sign-off run gave 3.1 mV at tt, 1.1 mV at fast_hot, 4.5 mV at fast_cold, 10.7 mV at slow_cold and 16.9 mV at slow_hot, where the settling loop is slowest. The case stays on the pending list with these figures.
