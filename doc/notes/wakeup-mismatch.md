# Wake-up under mismatch

Thirty fixed-seed samples of the quiet wake-up at slow_hot (wakeup_quiet, extracted core, `signoff sim sweeps/hoardcount_plots.toml wakeup_quiet --corner slow_hot --samples 30`) missed 10 us in 13 samples, the worst at 21.0 us, and one never settled within the 25 us run. FAST fell at its earliest (7.2 to 7.9 us after the enable edge) in every sample, with AOUT 2 to 6 mV under the slow loop's equilibrium, and in most samples AOUT kept moving by several mV for 5 to 10 us after the fall.

## Causes

A run of sample 8 with the inner nodes saved showed three causes.

1. The preamplifier output climbs to its level on the detector leakage alone. The reset shorts Cf, so when PRST falls OUT sits at the input level (0.35 V at slow_hot) and must rise to about 0.58 V, charged by 4 nA into Cf (about 40 mV/us) until Mf carries the leakage. The climb took until about 12 us after the enable edge. The pole-zero network cancels it only as far as the Mf:Mpz ratio holds, and Mpz is out of saturation for the first part of the climb while OUT is below PZ. The rest reached the CR stage as a baseline drift of 0.3 to 0.5 mV there (3 to 4 mV at AOUT) that the settling mode followed and the slow loop then had to undo after the hand-back.
2. The settling mode was too slow at the slow corners. CH started from VBL, some 90 mV under its settled level at slow_hot, and approached it with a time constant of about 1.6 us, so 2 us of QUIET inside a window 23 to 39 mV wide left several mV at the earliest hand-back.
3. The hand-back step and the mode shift (0.5 to 2.3 mV) added to what was left.

## Fix

- hc_csa puts a charge on IN at the falling edge of PRST through 25 fF from a local copy of PRST, so OUT steps by 0.27 to 0.33 V at once and the climb is gone. The same edge takes twenty times that charge from PZ through 500 fF, which cancels what the step passes through Cpz, so the shaper sees no large pulse at the release. Without this second capacitor the pulse saturated the shaper for some 3 us and the settling mode integrated it.
- hc_holder parks CH at VCM while PRST is high, because the injection pair is referred to VCM. At the slow corners this starts the settling mode about 20 mV from its settled level instead of 90 mV. At fast_hot the settled level is 190 mV above VCM, and there the park gains nothing.
- The error pair is 16/4 um instead of 4/16 um, in weak inversion at the fast tail as well. The settling mode's unity-gain frequency rose from 117 to 142 kHz to 227 to 512 kHz over the five corners (holder_loop, schematic), with a phase margin of 63.8 to 71.3 deg. The slow loop's rose from 14 to 24 kHz to 17 to 47 kHz.

A first try with the precharge capacitor alone made the wake-up worse (8.8 us fall and -7.9 mV at 11 us in sample 8), because of the shaper saturation described above. Doubling and tripling the fast tail instead of widening the pair sped up the settling, but the hand-back step grew to -1.2 mV on CH, since the mirror diode's gate charge grows with the fast current.

## Result

With the three changes, 8 samples at each of tt, slow_cold and slow_hot on the schematic of hc_holder (`signoff sim signoff/hoardcount.toml wakeup_quiet --schematic --samples 8`) all met 10 us, from 3.9 to 7.4 us, with AOUT 2.2 mV or less from the slow loop's equilibrium at 10 us. The mode shift spreads from -0.9 to 3.6 mV (sigma 1.1 mV), more than with the narrow pair, because the mirror's mismatch is now referred to the input differently in the two modes. The hand-back step is -0.4 to -2.3 mV and partly cancels it. On the extracted core, with the hand-back capacitor at 12 fF, all 90 samples of the row met 10 us in the sign-off run (7.16 to 7.22 us, at most 2.5 mV from the equilibrium at 10 us). The same 30 samples at the fast corners met at fast_cold but missed once at fast_hot (sample 23, 10.20 us, 3.15 mV at 10 us). At fast_hot the slow loop's DC gain is only 28 dB, because of the leakage at 105 C, so the two modes settle 0.7 to 9.3 mV apart there (sigma 1.8 mV), and the hand-back step is -3.2 to -4.2 mV, the largest of the corners. The record of the five corners is the wake-up under mismatch record of the project (doc/wakeup_mismatch.md).
