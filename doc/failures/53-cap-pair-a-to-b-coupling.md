# The drawn pair coupled a to b through its top-plate tracks

**Seen.** The first extraction of the drawn pair (`signoff extract signoff/cap_pair.toml cap_pair`, 14 x 9 array) put 258 fF between `a` and `b`, about 5 % of C1 at code 13, as a capacitor straight across the biquad from A to B. The ratio bench did not show it: it drives `a` and `b` with equal currents, so the two plates move together.

**Cause.** Each gap between rows held the `a` track of the row below and the `b` track of the row above, 0.5 um wide and 0.4 um apart, side by side over the whole 250 um row.

**Fix.** A `bot` track between them in every gap, tied at its ends to the ring's dummies (whose plates are on `bot`), with the row pitch 0.8 um taller: 69 fF on that array, 63 fF on the drawn 10 x 11 one. The rest is each top plate beside the other capacitor's track 0.75 um away; a shield on both sides of every row would take most of that too, at another 1.6 um a row.
