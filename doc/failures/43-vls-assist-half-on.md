# The vls start-up assist stayed half on at fast, 105 C

**Seen.** Start-up read 4.88 us at slow, -20 C (`signoff sim signoff/aaf.toml startup --corner slow`, schematic bias), and the last signal to settle was not an `ib` line but the held output: ib3's pin was within its 1 % band by 2.4 us, vls slewed from vdd to 0.55 V between 1.4 and 3.0 us on the servo's 4.4 uA into about 12 pF of level-shift gates, and the conveyors, woken by vls, swung the held output down to 0.17 V at 3.6 us and back by 4.8 us. The ib3 pin's 4.2 us in the brief is that swing coupled back onto the line.

The first assists (a 1/16 copy of MB0 on each ib line, one finger of MPR on vls, each against a 0.11 to 0.24 uA sink on n1 (W/L = 0.42/14), an inverter and a W/L = 1/1 pull-down) took slow to 3.06 / 3.28 us (-20 / 105 C), tt to 2.58 / 2.82 us and the crossing ff_rc_high to 3.12 / 3.41 us, but fast, 105 C read 7.95 us, the record length: vls dipped by up to 35 mV every few hundred ns to the end (`signoff sim signoff/aaf.toml startup --corner fast`).

**Cause.** The startup row runs at 1.62 V at every corner. At ff, 105 C and 1.62 V the vls copy's full current fell to the sink's own (0.25 uA): an ngspice op of the bias alone with MB0 diodes on its sinks (run by hand) read k at 0.63 V and the pull-down's gate at 0.61 V, so the assist sat in its linear range and, inside the servo's loop, oscillated. The 1/16 copies on the ib lines had as little margin there (k1 at 1.565 V, 55 mV under vdd, the copy only just out of saturation).

**Fix.** The copies doubled: 1/8 of MB0 on each ib line (W = 8, L = 8) and two fingers of MPR on vls (W = 20, nf = 2), against the same sinks, so each copy's final current is about four times its sink's at every corner. At fast, 105 C, 1.62 V k then sits at 1.594 V and each pull-down's gate at pA (`signoff sim build/bias/dev/dev.toml assist --corner fast --schematic --at vdd=1.62`, a development deck of the bias alone, not kept); start-up at fast read 2.69 / 2.56 us on the schematic bias.
