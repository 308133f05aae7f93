# Settling mode integrating a hit at the hand-back

In the wakeup bench at tt (signoff sim signoff/hoardcount.toml wakeup --corner tt), case handback_hit with a 5 fC hit 0.2 us before the FAST fall, AOUT was 28.5 mV below its equilibrium 10 us after the enable edge, and the wake-up took 13.4 us. QUIET fell 0.16 us after the hand-back, the take-back raised FAST again while the pulse was still outside the window, and the settling mode integrated the whole pulse.

hc_ctrl now arms a settling freeze once the synchronised QUIET has held for 10 cycles after the PRST fall, and from then on FAST is the fast flop gated by the raw QUIET input. The take-back still sets the flop, but FAST stays 0 until AOUT is back in the window. The same bench and case then gave 11.9 mV at 10 us and a wake-up of 11.2 us.

The wakeup bench was run with the freeze at tt, slow_cold and fast_hot (the last two with signoff sim signoff/hoardcount.toml wakeup --corner slow_cold,fast_hot), and the cases it changed were run again with the previous hc_ctrl from the same decks. The handback_hit deck at tt was also run with the hit moved to 0.1 and 0.3 us before the FAST fall. The cases not listed (quiet, hits, large, and late at tt and slow_cold) had a single FAST fall on a clock edge, so the freeze never acted in them, and at tt their figures equal those of the previous run.

| case | corner | wake-up before | wake-up with freeze | error at 10 us before | error at 10 us with freeze | FAST falls with freeze |
|---|---|---|---|---|---|---|
| hit 0.1 us before the fall | tt | 13.4 us | 11.4 us | -29.9 mV | -9.8 mV | 2 |
| handback_hit (0.2 us) | tt | 13.4 us | 11.2 us | -28.5 mV | -11.9 mV | 2 |
| hit 0.3 us before the fall | tt | 13.4 us | 15.7 us | -27.7 mV | -21.1 mV | 10 |
| handback_hit | slow_cold | 15.0 us | 12.4 us | -5.3 mV | 23.3 mV | 2 |
| handback_hit | fast_hot | 11.8 us | 10.1 us | -7.1 mV | -2.5 mV | 2 |
| late | fast_hot | 12.7 us | 14.3 us | -21.4 mV | -23.9 mV | 16 |

At slow_cold the pulse's tail is still outside the window 10 us after the enable edge, so the error there is the pulse itself and the wake-up time is the figure to compare.

The freeze cannot stop what the settling mode takes before QUIET falls, and QUIET fell 0.1 to 0.2 us after AOUT passed 15 mV from its equilibrium in these runs. With the hit 0.3 us before the fall at tt, the settling mode integrated about 0.15 us of the pulse at up to 120 mV before the hand-back. In case late at fast_hot the freeze was armed when the second hit came. Both times AOUT then sat 20 to 24 mV below its equilibrium once the pulse had passed, QUIET fell again a few cycles after it had returned, and the freeze left this real baseline error to the slow loop for 3 to 4 us. FAST then followed QUIET's chatter at the window edge (7 and 13 short pulses within 0.3 and 0.4 us) until QUIET held.

A freeze that is cleared when the synchronised QUIET returns and must be armed again by 10 cycles of QUIET was tried on the same decks. It gave 12.5 us and -14.6 mV for the hit 0.3 us before the fall at tt, 11.9 us and -10.5 mV for late at fast_hot, each with two FAST falls, and the same figures as the present freeze for handback_hit at tt. It is not in hc_ctrl, because the freeze now stays armed until go falls. A faster QUIET fall in the holder would shrink the residual in every case.
