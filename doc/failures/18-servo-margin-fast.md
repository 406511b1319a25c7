# Servo margin at the fast corner

**Seen.** The level-shift servo's phase margin read 52.2 deg at fast, -20 C against the project's 55 deg, after the level-shift resistors were made four times longer (`signoff sim signoff/aaf.toml stability --corner fast -j 2`). With M10's degeneration it read 54.3 deg, crossing at 3.56 MHz.

**Cause.** The longer replica resistor raised the gain from `vls` to the replica node, and the crossover moved up towards the poles of the replica and of the OTA's mirrors. A larger capacitor on `vls` would restore the margin (57.3 deg with 3.2 pF), but start-up at slow, -20 C then took 4.94 us against 5 us.

**Fix.** 14 kOhm in series with the 2.4 pF on `vls`, a zero near the crossing. The margin is 59.5 deg at worst (fast, -20 C), 71.8 deg at slow, -20 C, and start-up still settles in 4.75 us at worst (slow, -20 C), from `signoff sim signoff/aaf.toml stability` and `startup` at each corner. The DC operating point, and so the offset, does not move.
