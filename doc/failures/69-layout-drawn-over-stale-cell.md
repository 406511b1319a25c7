# Capacitor-pair layout drawn over the previous one shorted bot to vdd

**Seen.** Running `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc` on a copy of `layout/cap_pair.tcl` with a different set of units on vdd, without `make layout` first, gave a cell that extraction refused: `cap_pair can't be extracted: the ports bot and vdd are shorted` (`signoff sim signoff/aaf.toml psrr --corner slow -j 2 --out build/psrr_n2_slow`).

**Cause.** The script works in `build/layout`, and its `load cap_pair` read the `cap_pair.mag` that the previous run had saved there, so the new units' bottom-plate stubs to `bot` were painted over the old ones to `vdd`. `make layout` empties `build/layout` first and never showed it.

**Fix.** `layout/cap_pair.tcl` deletes `cap_pair.mag` before it loads the cell, so every run draws from an empty cell, with or without `make layout`.
