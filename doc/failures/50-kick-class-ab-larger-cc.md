# The buffer's recovery from the kick: class AB with a larger Miller capacitor

**Seen.** Note 49: the class-AB sink brought slow within about 1 ns of 50 ns, but the buffer's phase margin fell to 49.9 deg at tt, 105 C.

**Attempt 3.** The same class-AB coupling (XCB 2 pF, XRB 150 kOhm, RZ 13.1 kOhm) with XCC at 27 x 27 um (about 1.45 pF instead of 1 pF), to bring the crossover back down.

**Result.** The phase margin read 58.3 / 53.5 deg at tt, -20 / 105 C, on the schematic (`signoff sim signoff/aaf.toml stability --corner tt --schematic -j 2`), still under 55 deg. The kick at slow, -20 C read 70.4 ns (ngspice on the deck with the extracted buffer of note 49, XCC enlarged). Not kept.

**Status.** The buffer stays as it was: class A, Cc 1 pF, RZ 10.9 kOhm, at the same current. The row `vcm_buf_kick` stays failing. With the buffer drawn and extracted, `signoff sim signoff/aaf.toml kick -j 2` (the command of `make kick`) reads 59.9 / 57.1 ns at tt, 78.7 / 74.6 ns at slow and 47.8 / 45.2 ns at fast (-20 / 105 C). What is left within the budgets is a sink that need not be class A at the load's frequencies together with a compensation that keeps 55 deg in hold. Neither was found within three attempts. More current was not tried, since bias and buffer already draw 122 uA against a budget of 115 uA.
