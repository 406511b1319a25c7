# The drawn pair's wiring took the slow corner out of the trim range

**Seen.** The extracted pair with the schematic's 30 fixed units read 5.65 pF for C1 at code 0 at slow (`signoff run signoff/cap_pair.toml`, ratio bench), where the schematic pair reads 5.24 pF at code 3, the code the slow corner needs: no code would have trimmed slow to 2 MHz.

**Cause.** The drawn pair adds about 0.8 pF to each top plate: the top-plate tracks, the `bot` shields beside them, the top plates' fringe to their own bottom plates, and each switched-out bit's bottom-net wiring (tied to the top plate while out). The schematic carries 50 fF on `a` and `b`.

**Fix.** 24 fixed units where there were 30, and a 10 x 11 array that holds the 110 units exactly. The extracted C1 at tt now reads 4.63, 5.94 and 7.86 pF at codes 3, 13 and 28 (`signoff run signoff/cap_pair.toml -j 2`, ratio bench) against the schematic pair's 4.61, 5.93 and 7.91 pF with 30 fixed units, and the filter trims to code 3 at slow, 12 at tt and 28 at fast (`signoff sim signoff/aaf.toml trim_change`). The schematic alone now sits about 0.8 pF low, so a run without the layout picks higher codes (9 at slow, 27 C, where the drawn pair takes 3); the product is simulated from the layout.
