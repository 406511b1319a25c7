# C1 read 1 % above C2 at the low codes

**Seen.** The first `signoff run signoff/cap_pair.toml -j 2` failed the ratio row: C1/C2 - 1 = +1.08 % at code 0 and +1.05 % at code 3 at tt, +1.20 % at fast, code 0, falling to +0.09 % at code 31.

**Cause.** A switched-out bit's bottom plate is tied to its top plate, so the wiring of its bottom net to everything but its own top plate adds to C. That wiring was not the same for C1 and C2: every column's channel held its tracks in name order (`bot`, then `na0..na4`, then `nb0..nb4`), so C1's bit tracks lay beside `bot` in every channel; the extraction gave C1's bit nets 626 fF against C2's 578 fF besides their top plates, 49 fF more, the 1 % at code 0.

**Fix.** In each channel `bot` stands in the middle with C1's bit nets on one side and C2's mirrored on the other, the sides swapped from one channel to the next, and the buses of C1's and C2's bits side by side. The two sets differ by 4 fF with that order alone, and the row read +0.34 % at worst (fast, code 3); with the buses in the same mirrored order and the switch row grouped by bit (failure note 53) it reads -0.21 % at worst (fast, code 28) and +0.009 % at code 3, tt.
