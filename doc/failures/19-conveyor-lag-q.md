# Conveyor lag raised the filter's Q

**Seen.** With 0.5 pF at d9 of CCII1 and CCII2 and 2.3 pF at d9 of CCII3, the fitted pole Q was 0.757 to 0.760 at tt, 0.765 to 0.768 at slow and 0.747 to 0.750 at fast, -20 and 105 C (`signoff sim signoff/aaf.toml ac --corner tt|slow|fast -j 2`, schematic). The conveyor bench at tt, 27 C read an X-to-Z phase of -2.59 deg at 2 MHz for CCII1 and -2.60 deg for CCII2 (alpha -3 dB at 52.1 MHz), a Y-to-X phase of -2.47 deg for CCII2 and -2.00 deg for CCII3, and an alpha bandwidth of only 19.8 MHz for CCII3 (`signoff sim signoff/aaf.toml ccii_ac --corner tt -j 2`, schematic). CCII3's follower loop kept 80 to 97 deg at 15 to 19 MHz (`signoff sim signoff/aaf.toml stability --corner fast -j 2`).

**Cause.** In this biquad the lags of alpha1, alpha2, beta2 and beta3 add up and cancel part of the damping term, about 0.005 of Q per degree. Three parts: the d9 capacitance sets the follower loop's gain at 2 MHz, and CCII3's 2.3 pF was far more than its loop needed; the M11 half of the Z current lagged the M10 half by 2.7 deg, from the M17 node of the class-AB chain; and the gate of M9 lagged Y by 1.4 deg (CCII1, CCII2), from M7's drain capacitance (56 fF) over gm5 (34 uS).

**Fix.** 0.29 pF with 8 kOhm at d9 of CCII1 and CCII2, 0.8 pF with 8 kOhm at CCII3 (note 21), XCG 2.3 pF, and M15, M16 at L=0.35. Q is 0.7458 to 0.7461 at tt, 0.7458 to 0.7465 at slow and 0.7423 to 0.7428 at fast; the worst follower loop keeps 53.6 deg (slow, 105 C) (`signoff sim signoff/aaf.toml ac` and `stability`, each corner, schematic). The conveyor bench reads alpha at -2.09 deg and 70.9 MHz for CCII1, beta at -1.69 deg for CCII2 and -1.40 deg for CCII3 (tt, 27 C). The margin to the 0.75 row is 0.0035 on the schematic.

**Cost.** Start-up at slow, -20 C takes 4.78 us instead of 4.38 us, against 5 us (`signoff sim signoff/aaf.toml startup --corner slow -j 2`), from the larger XCG.

**Tried and left.** MI4 at W=13 (M11 idle 8.4 uA instead of 5.3 uA, M10 18.1 instead of 15.1 uA at ib = 5 uA) took Q down to 0.7437 at slow but raised the offset's sigma from 12.4 to 14.2 mV over 30 samples (`signoff sim signoff/aaf.toml mc --corner slow --samples 30 -j 2`), through the copied Z currents. Cc 0.2 pF at CCII1 and CCII2 gave Q 0.739 but 44.3 deg of margin (tt, 105 C). M9 and M5 at L=0.35 (W=256 and 32) gave 3 deg more margin but Q 0.756 and beta 0.979; at L=0.75 (W=288 and 36) Q 0.761 and 41.7 deg. ib of CCII1 and CCII2 at 6.25 uA with M9 and M5 scaled to hold their density raised Q from 0.742 to 0.745, through a slower CCII3 (`signoff sim signoff/aaf.toml ac --corner tt -j 2`).
