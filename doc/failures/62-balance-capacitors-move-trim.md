# The balance capacitors on A and B moved the slow corner to the end of the trim range

**Seen.** With a MIM to vdd on A (13.2 µm square) and on B (12.3 µm square), the trim search at 27 C picks code 0 at slow, f0 +1.30 % (it picked 3, +0.21 %), 10 at tt (12) and 25 at fast (28) (`signoff sim signoff/aaf.toml psrr --corner slow -j 2 --out build/psrr_a_slow`, and at tt and fast). Code 0 meets the trim row, but slow has no code left below the one it needs, and a larger balance, which lifts supply rejection further, cannot be trimmed there: twice the balance (18.7 and 17.4 µm square) read 28.5 / 25.9 dB at 1 / 9.9 MHz against 26.0 / 23.9 dB with the reference conveyor in, slow 105 C, but slow would then need a code below 0.

**Cause.** The balance capacitors are new capacitance on A and B, 0.40 and 0.35 pF at slow, about three units of 136 fF each, on top of C1 and C2. The pair's fixed part, 24 units, was sized for the drawn wiring before them (failure note 55).

**Fix.** Not made here, since it redraws the pair. Take the balance out of C1 and C2 instead of adding it: three of each capacitor's fixed units with their bottom plates on vdd instead of `bot` (a vdd track in the bottom-plate channel), or one fixed pair of each made dummies (24 to 22 units) beside the top-level balance. Either returns slow to code 2 or 3 and leaves room for a balance matched to tt's and fast's smaller excess to vss as well (`python3 -m measure.node_caps` reads 268 and 155 fF on A there).
