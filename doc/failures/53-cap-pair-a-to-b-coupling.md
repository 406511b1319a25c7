# The drawn pair coupled a to b through its top-plate tracks

**Seen.** The first extraction of the drawn pair (`signoff extract signoff/cap_pair.toml cap_pair`, 14 x 9 array) put 258 fF between `a` and `b`, about 5 % of C1 at code 13, as a capacitor straight across the biquad from A to B. The ratio bench did not show it: it drives `a` and `b` with equal currents, so the two plates move together.

**Cause.** Each gap between rows held the `a` track of the row below and the `b` track of the row above, 0.5 um wide and 0.4 um apart, side by side over the whole 250 um row.

**Fix.** A `bot` track between them in every gap, tied at its ends to the ring's dummies (whose plates are on `bot`), with the row pitch 0.8 um taller: 69 fF on that array, 63 fF on the drawn 10 x 11 one. The rest is each top plate beside the other capacitor's track 0.75 um away; a shield on both sides of every row would take most of that too, at another 1.6 um a row.

**Seen again.** With the array drawn, the filter's fitted Q at slow read 0.737 (`signoff sim signoff/aaf.toml ac --corner slow`, code 2) against 0.719 on the schematic arrays; on a copy of the project with the schematic pair, 63 fF placed from A to B raised Q at slow, 27 C, from 0.7165 to 0.7213, and 0.36 pF more on `vcm` changed nothing. A switched-out bit's bottom net is tied to its top plate, so the coupling between C1's and C2's bit nets joins A to B as well: summed over the bits that are out, 244 fF at code 2.

**Cause.** The buses under the array alternated C1's and C2's bits, so each bus of C1 ran beside one of C2 for the whole array's width; in the switch row the tie switches stood at the row's far end, so each bit net's track ran from its weight-switch pair to them beside the other capacitor's.

**Fix.** The buses in the channels' order (C1's bits, `bot`, C2's bits mirrored), and each bit's weight-switch pair between its own two tie nfets, the tie pfets below them smallest bit first: 173 fF at code 2, 165 fF at code 3, 61 fF at code 31 (`signoff extract signoff/cap_pair.toml cap_pair`, summed from the extracted netlist). Q at slow reads 0.731 at -20 and 105 C and 0.729 at 27 C (`signoff sim signoff/aaf.toml ac --corner slow`, code 3), inside the row's 0.75; what is left against the schematic arrays' 0.719 fits the 165 fF that still joins A to B at code 3, at the probe's 0.005 of Q for 63 fF.
