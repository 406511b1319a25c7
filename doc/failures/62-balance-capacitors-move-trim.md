# The balance capacitors on A and B moved the slow corner to the end of the trim range

**Seen.** With a MIM to vdd on A (13.2 µm square) and on B (12.3 µm square), the trim search at 27 C picks code 0 at slow, f0 +1.30 % (it picked 3, +0.21 %), 10 at tt (12) and 25 at fast (28) (`signoff sim signoff/aaf.toml psrr --corner slow -j 2 --out build/psrr_a_slow`, and at tt and fast). Code 0 meets the trim row, but slow has no code left below the one it needs, and a larger balance, which lifts supply rejection further, cannot be trimmed there: twice the balance (18.7 and 17.4 µm square) read 28.5 / 25.9 dB at 1 / 9.9 MHz against 26.0 / 23.9 dB with the reference conveyor in, slow 105 C, but slow would then need a code below 0.

**Cause.** The balance capacitors are new capacitance on A and B, 0.40 and 0.35 pF at slow, about three units of 136 fF each, on top of C1 and C2. The pair's fixed part, 24 units, was sized for the drawn wiring before them (failure note 55).

**Fix.** The balance is now taken out of C1 and C2 instead of added: three of each capacitor's 24 fixed units have their bottom plates on vdd instead of `bot`, and XCba and XCbb are gone (failure note 68, doc/psrr_ranking.md, "Capacitance at the loop nodes"). For the signal vdd is ground as `vcm` is, so C1 and C2 keep their values and the trim search picks 3 / 12 / 28 at slow / tt / fast again (`signoff sim signoff/aaf.toml psrr --corner CORNER -j 2 --out build/psrr_cap_CORNER`).
