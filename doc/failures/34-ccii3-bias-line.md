# CCII3's bias line alone

**Seen.** Bias-line capacitors on CCII1's and CCII3's lines raised supply rejection to 25.9 dB at 1 MHz and 25.2 dB at 9.9 MHz at worst, but CCII1's capacitor took start-up to 5.15 us at slow, -20 C (note Bias-line capacitors against start-up). CCII3's capacitor alone kept start-up at 4.79 us there.

**Attempt.** The buffer's split load stays, and CCII3's line alone gets a capacitor to vss in the bias, 6.1 pF (XCI3, w = l = 55 um). From `signoff sim signoff/aaf.toml BENCH --corner CORNER -j 2`, conveyor extracted, -20 / 105 C:

| Corner | psrr 1 MHz | psrr 9.9 MHz | start-up | pm buffer / conveyor / servo |
|---|---|---|---|---|
| slow | 22.9 / 21.1 dB | 26.6 / 24.6 dB | 4.800 / 4.864 us | 83.6 / 52.1 / 73.9 deg |
| tt | 22.4 / 21.5 dB | 33.1 / 29.5 dB | 4.423 / 4.254 us | 78.8 / 51.2 / 67.8 deg |
| fast | 22.7 / 22.0 dB | 30.6 / 50.4 dB | 3.836 / 3.654 us | 73.1 / 50.4 / 63.2 deg |

The other rows read as before: ac gain -0.20 dB and Q 0.705 to 0.731 at worst over the three corners, f0 after trim -0.99 % at worst; transient THD -45.4 dBc and sampled gain -0.43 dB at slow; idle 300.1 uA at tt; ccii_dc windows unchanged; output noise 322.7 uV at tt, 105 C. 3.9 pF (w = 44) gave 22.9 dB at 9.9 MHz and 21.4 dB at 1 MHz at slow, 105 C; 8.0 pF (w = 63) gave 24.6 and 21.0 dB.

**Cause.** The capacitor makes CCII3's pfet gates lag the supply near 9.9 MHz, and the ripple current that they then pass moves X3 with `vcm`, which X3 otherwise follows late. At 1 MHz the same current adds to the residue: 0.8 dB lower at slow, 105 C (21.1 against 21.9 dB). It is a cancellation of the filter's response to `vcm`, so its best value moves with the conveyors and with the filter's impedance level.

**Status.** Kept at first, with both rows still open: 9.9 MHz from 16.3 to 24.6 dB at worst (slow, 105 C), 1 MHz from 21.9 to 21.1 dB. The capacitor is to be resized with `make psrr-rank` and the psrr bench after any change to the conveyors or to R1, R2, C1 and C2.

Taken out again at half the impedance level: with the capacitor, start-up read 5.02 us at slow, -20 C against the specification's 5 us (`signoff run signoff/aaf.toml`, conveyor extracted, CCII3 at its old current), and the supply-rejection rows, which gate nothing, do not outweigh a binding row. The buffer's split load stays.
