# Supply rejection after the reference filter and the matched vcm line

**Seen.** With the servo's tap filtered at 265 kHz and the ADC's reference taken through `vcm_adc`, Riso and its match at 6.4 kOhm, supply rejection reads 21.9 dB at 1 MHz and 16.3 dB at 9.9 MHz at worst (slow, 105 C), against the specification's 30 dB on both stretch rows. Before, it read 13.8 and 3.7 dB. The matched line alone, with Riso at 6.6 kOhm, gave 15.5 and 16.3 dB, so it makes the gain at 9.9 MHz and 1.7 dB at 1 MHz, and the filter the rest at 1 MHz. The ripple at CCII1's d9 fell from -11.8 to -22.1 dB at 1 MHz. All of these are from `signoff sim signoff/aaf.toml psrr --corner slow -j 2` with the conveyor extracted.

| Corner | 1 MHz before | 1 MHz after | 9.9 MHz before | 9.9 MHz after | d9 at 1 MHz before | d9 at 1 MHz after |
|---|---|---|---|---|---|---|
| tt, -20 / 105 C | 15.3 / 14.2 dB | 22.9 / 22.2 dB | 4.8 / 4.8 dB | 18.1 / 17.3 dB | -7.2 / -8.5 dB | -29.4 / -26.1 dB |
| slow, -20 / 105 C | 14.4 / 13.8 dB | 23.3 / 21.9 dB | 3.8 / 3.7 dB | 16.9 / 16.3 dB | -10.0 / -11.8 dB | -22.2 / -22.1 dB |
| fast, -20 / 105 C | 17.2 / 15.7 dB | 23.0 / 22.5 dB | 6.6 / 6.4 dB | 19.9 / 19.0 dB | -5.4 / -6.3 dB | -30.0 / -42.2 dB |

**Cause.** The ripple was split by block with each block's vdd pin on its own source (ngspice on the psrr bench's deck at slow, 105 C, Riso at 6.6 kOhm). At 1 MHz the bias, CCII1, CCII2 and CCII3 alone give -1.9, -1.2, -6.8 and -18.6 dB at the sampler, and the buffer -25.3 dB. These cancel to -21.9 dB, because `vls` follows vdd within 0.1 dB and each conveyor's pfet sources move with it. The residue comes from the conveyors' own supply paths against the servo, not from the reference: with a 1 F capacitor on the reference, the same deck read 21.8 dB. Which devices carry it was not traced. At 9.9 MHz the buffer's path dominates at -15.6 dB. `vcm` carries -2.3 dB of the ripple there, more than the divider's -6 dB, likely because the Miller output stage follows vdd above the buffer's bandwidth, and `out - vcm` keeps -13 dB of any `vcm` ripple. The capacitance from A and B to vss and the conveyors' lag are the likely reasons that X3 does not follow `vcm` there; this was not traced either.

**Fix.** None yet; both rows stay open. The next steps are to trace the conveyors' supply paths at 1 MHz and to give the buffer an output that stays at vdd/2 above its bandwidth. A quiet `vcm` is ruled out because it fails start-up and brings back the sampler's kick (design review, finding C8).
