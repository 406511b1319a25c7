# rows.tcl stopped on a block without capacitors

**Seen.** The first `make layout` with `layout/cap_pair.tcl` stopped in `rows.tcl` with `key "" not known in dictionary`.

**Cause.** The step that places the column's capacitors took the height of the last one before its loop, and the loop ran over two positions even with none listed.

**Fix.** That step runs only when the block lists capacitors. The conveyor's cell is unchanged: its `.mag` from `make layout` is the same line for line (timestamps aside) as the one from the previous `rows.tcl`.

**Later.** The guard still left one capacitor over the column to fail the same way (a second loop pass with no name). The step now places each listed column capacitor by its place in the list, the first at the column's foot and the second at its head, so none, one or two work. The four cells' GDS from `make layout` compare identical before and after in KLayout's LayoutDiff.
