# The gate window of M9 cannot close by current density alone

**Seen.** `ccii_g_window` reads -74.6 mV at slow, -20 C and 3.7 mV at slow, 105 C; `ccii_y_current` reads 33.0 nA at slow, -20 C and 25.2 nA at slow, 105 C, against 25 nA (`signoff sim signoff/aaf.toml ccii_dc --corner slow -j 2`, schematic). At the top of the swing the gates reach 1.467 V (CCII1, CCII2) and 1.487 V (CCII3) with vdd - 0.18 V = 1.44 V. Over the swing M7's current falls from 0.957 to 0.924 uA while the cascoded sink holds 0.926 uA; 11 nA of the 33 nA change falls in the last 50 mV, where M7 leaves saturation (development copy of the ccii_dc deck with the device currents printed).

**Cause.** g sits VGS9 above X, so the window needs VGS9 at most about 0.40 V at I9 = 20 uA (CCII3), ss, -20 C. The lvt device is already in weak inversion: a diode of W/L 24/0.5 at 2.5 uA reads 0.497 V, and 0.40 V needs about ten times less current density (0.416 V at 240/0.6, 0.405 V at 480/0.35, 0.410 V at 256/1; single-device decks at ss, -20 C). At that density the transit frequency of M9 falls with it: 1920/0.6 has 3.6 pF of gate capacitance at gm = 0.27 mS, about 12 MHz, against 115 MHz at 192/0.5. The follower loop needs M9 well above its 45 MHz crossover.

**Attempt.** M5 240/0.6 and M9 1920/0.6 closed the window to +2.1 mV at slow, -20 C with 20.9 nA of Y-current change (`signoff sim signoff/aaf.toml ccii_dc --corner slow -j 2`), but beta lagged by 16 to 18 deg at 2 MHz, alpha fell to 20 MHz and Q rose to 1.32 at tt (`signoff sim signoff/aaf.toml ac --corner tt -j 2`); a 2 pF XCG left beta at -12 deg. An ideal buffer driving M9's gate still left alpha at 20 MHz, so the gate capacitance at X is the limit, not the drive of g. L=0.75 (M5 36, M9 288) gains 19 mV through the lvt device's reverse short-channel effect (-55.8 mV) at the cost of Q 0.761 and 41.7 deg of margin. The cell keeps M5 24/0.5 and M9 192/0.5.

**Status.** Both rows stay open. M7 and MB0 share L=8 with M3, so M7 cannot move to a lower saturation voltage without changing I9. Closing the window needs a follower whose gate sits lower above X at a useful transit frequency: a smaller X swing at the conveyor, a gate drive from a level above vdd, or a follower device with a lower threshold whose replica stays saturated.
