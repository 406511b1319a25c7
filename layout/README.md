# Conveyor layout

`ccii.tcl` draws the CCII+ conveyor (`circuit/ccii.spice`) in Magic from the sky130A kit's device generators and writes `build/layout/ccii.gds`; `make layout` runs it in batch mode and `make layout-png` redraws `doc/ccii_layout.png`. The cell is signed off by `signoff run signoff/ccii.toml -j 2` (kind analog: DRC in KLayout and Magic, LVS by netgen, capacitance extraction, and the X-offset row from `benches/ccii_follow.sp`).

## Structure

- **Devices.** One table holds every device's type, terminals, total W, L and finger count as in the schematic; the resistor and MIM tables hold their ends and sizes. Each device, pair or resistor array is generated into its own cell and placed by its bounding box.
- **Rows.** Devices stand in rows (nfets at the bottom, then pfets), abutting with 0.5 um between guard rings. Gates are contacted at the bottom only, so source and drain stripes rise in metal1 to the channel above their row and gate pads fall to the channel below.
- **Channels.** Every net a row touches has one metal2 track in the channel on that side. Metal3 trunks, placed at the median of the net's pins and clear of the MIM plates, join a net's tracks across channels. Guard rings get one contact each, wired to vdd or vss.
- **Matching.** MLSP/MLSD and M3/M3Z: drains ABBA between shared sources. MLSN/MLSM, M10/M10Z and M11/M11Z: A S B S A, common centroid. M3/M3Z are split over two rows, ABBA in each. Every pair has a shorted dummy (all terminals on its rail) of its own diffusion at each end. The level-shift resistors alternate RLS and RLD in one array.
- **Follower.** M5 and M9 (nfet_01v8_lvt, bodies at y and x) sit side by side in two p-well holes of one deep n-well, 1 um inside each hole. A 1.43 um n-well strip splits the holes, and the deep n-well's ring goes to vdd.
- **Labels.** The ports `y x z ib vls d9 vdd vss` and the probed nets `g` and `fb` are labelled on metal2 in the top cell.

Finger widths follow the schematic's W/nf, except MLSN and MLSM, which are split into two units of W = 4 um each. A unit of another width falls in another model bin and moves a mirror's ratio. An early cut that drew M3/M3Z, M10/M10Z and M11/M11Z at half the schematic's finger width raised the follower's X offset by about 1.8 mV at every corner (`signoff run signoff/ccii.toml`, extracted layout).

## Resizing

A change of W, L or finger count is a one-line edit of the device table, and a resistor length or MIM size one of its table. Beyond that:

- A new device needs a line in the table and a place in `rows`. A resistor needs a line in `resistors`; consecutive resistors of one size share an array, and a new size starts a new array.
- Source degeneration (M10, M10Z, M12, M11, M11Z, M17): give the device its new source net in the table and add the resistor with its ends. A pair whose sources differ is drawn as units A B B A automatically.
- Pairs that share a source need nf = 2 or a multiple of 4 per device (or per part, for a pair split over rows as `{A B k}`).
- Chain ends: list each resistor's top end first. An even number of resistors in a chain keeps both ends at the bottom, next to the devices they feed.
- Nets probed by a bench must be in `probes`, and new ports in `ports`, so that they are labelled.
- A row that grows wider than the others widens the cell: move devices between rows, or split a pair with `{A B k}`.
