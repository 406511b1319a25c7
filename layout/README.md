# Layout

One short Magic Tcl script a block, each with its tables (devices, resistors, MIMs, rows, ports) and explicit wires: `ccii.tcl` (the conveyor), `bias.tcl`, `vcm_buf.tcl` (the signal-ground buffer) and `cap_pair.tcl` (C1 and C2 with their trim switches). `rows.tcl` holds the procs that they share: generate each device, pair and resistor array from the kit's generators, place them in rows, wire each row's pins to metal2 tracks in the channels, join a net's tracks by metal3 trunks, label the ports. There is no router. `make layout` runs every script but `rows.tcl` in batch mode, writes `build/layout/BLOCK.gds` and prints each cell's size; `make layout-png` pictures each cell into `doc/BLOCK_layout.png`. Each block is signed off alone by `signoff run signoff/BLOCK.toml`, and `signoff/aaf.toml` simulates the four extractions in the filter. The sections below give each block's structure and matching.

# Conveyor layout

`ccii.tcl` draws the CCII+ conveyor (`circuit/ccii.spice`) in Magic from the sky130A kit's device generators and writes `build/layout/ccii.gds`. It holds the conveyor's tables (devices, resistors, MIMs, rows, ports) and sources `rows.tcl`, the procs that the drawn blocks share: generate each device, pair and resistor array, place them in rows, wire each row's pins to metal2 tracks in the channels and join a net's tracks by metal3 trunks, label the ports. The conveyor was drawn by these procs before they moved into their own file, and its layout is the same (Magic's .mag and the extracted netlist compared line by line); `make layout` runs it in batch mode and `make layout-png` redraws `doc/ccii_layout.png`. The cell is signed off by `signoff run signoff/ccii.toml -j 2` (kind analog: DRC in KLayout and Magic, LVS by netgen, capacitance extraction, and the X-offset row from `benches/ccii_follow.sp`).

## Structure

The cell is 224.6 x 122.3 um (27,439 um², the area figure of `signoff run signoff/ccii.toml`). Four rows of devices stand right of a column of resistors, and the two MIM capacitors lie over that column.

- **Devices.** One table holds every device's type, terminals, total W, L and finger count as in the schematic; the resistor and MIM tables hold their ends and sizes. Each device, pair or resistor array is generated into its own cell and placed by its bounding box.
- **Rows.** The nfets stand in the bottom row and the pfets in the three rows above, abutting with 0.5 um between guard rings. The bottom row holds the follower's deep n-well, M10/M10Z with their cascodes, MLSN/MLSM, the class-AB chain's nfets and the bias nfets. The second row holds M7, MLSP/MLSD, MI4, M17, M11/M11Z with their cascodes, M3ZC and MB0, and the top two rows hold one half of M3/M3Z each with MB1, MB5 and MB3 at their ends. Gates are contacted at the bottom only, so source and drain stripes rise in metal1 to the channel above their row and gate pads fall to the channel below.
- **Column.** The resistors stand left of the rows in arrays of one size, with their ends on metal1: the level-shift chains and the sink pair's source resistors (nine of 0.35 x 88.6 um: four on the d9 side, three on the reference side, RLN and RLM), RS10 and RS10Z (2.85 x 50.6 um), RS11 and RS11Z (1.41 x 66 um), RS17 (0.69 x 66 um) and RS12 (0.69 x 48.9 um). Tops rise to the channel above the top row and bottoms fall to the channel below the bottom row. XCG (34 x 34 um, g over y) lies over the column's foot and is wired down, and XCB (22.2 x 22.2 um, fb over d9) lies over its head and is wired up. Their plates and stubs are metal3 and metal4, clear of the resistors' metal1 ends.
- **Channels.** Every net a row touches has one metal2 track in the channel on that side. Metal3 trunks, placed at the median of the net's pins and clear of the MIM plates, join a net's tracks across channels. Guard rings get one contact each, wired to vdd or vss.
- **Follower.** M5 and M9 (nfet_01v8_lvt, bodies at y and x) sit side by side in two p-well holes of one deep n-well, 1 um inside each hole. A 1.43 um n-well strip splits the holes, and the deep n-well's ring goes to vdd.
- **Labels.** The ports `y x z ib vls d9 vdd vss` and the probed nets `g` and `fb` are labelled on metal2 in the top cell.

## Matching

| Devices | Arrangement |
|---|---|
| MLSP, MLSD | drains ABBA between shared sources, 16 fingers in one diffusion, common centroid |
| MLSN, MLSM | one-finger units A B B A, each in its own diffusion (their sources, RLN and RLM, are apart), common centroid |
| M10, M10Z | one-finger units A B B A, each in its own diffusion (their sources are apart), common centroid |
| M3, M3Z | drains ABBA between shared sources, interdigitated, split over the top two rows |
| M11, M11Z | one-finger units A B B A, each in its own diffusion, interdigitated |
| RS10, RS10Z and RS11, RS11Z | each pair side by side in one array, same size and orientation |
| RLS1..4, RLD1..3, RLN, RLM | alternating in one array, the sink pair's resistors side by side |
| M5, M9 | side by side in two p-well holes of one deep n-well, one orientation |

Every transistor pair with a channel of up to 10 um (`dummy_lmax`) has a shorted dummy (all terminals on its rail) of its own diffusion at each end. MLSN and MLSM (L = 20 um) have none, because an end finger of a 20 um channel sees no edge effect worth the 22 um that each dummy would add to the bottom row.

Finger widths follow the schematic's W/nf, except MLSN and MLSM, which are split into two units of W = 4 um each for the common centroid. A unit of another width falls in another model bin and moves a mirror's ratio. An early cut that drew M3/M3Z, M10/M10Z and M11/M11Z at half the schematic's finger width raised the follower's X offset by about 1.8 mV at every corner (`signoff run signoff/ccii.toml`, extracted layout). The drawn cell's X offset is -0.02 to 4.61 mV over the three corners at -20 and 105 C, worst at fast, 105 C (`signoff run signoff/ccii.toml`, extracted layout, no mismatch).

## Extracted capacitance

Wiring capacitance on the signal nets of the cell as drawn at the half-impedance sizes (XCG 34 x 34 um, XCB 22.2 x 22.2 um), from the capacitance-only extraction of `make layout` then `signoff run signoff/ccii.toml -j 2` (SIGNOFF PASS ccii; extracted layout in build/signoff/ccii/netlists/ccii.spice). Each total counts every wire capacitor on the net, to the rails and to other nets.

| Net | Total | To vdd and vss | Largest coupling |
|---|---|---|---|
| y | 169 fF | 50 fF | 107 fF to g |
| z | 30 fF | 7 fF | 6 fF to n11z, 5 fF to pcas |
| x | 97 fF | 42 fF | 26 fF to d9, 12 fF to g |
| d9 | 187 fF | 75 fF | 46 fF to fb, 26 fF to x, 19 fF to ib |

Before the half-impedance sizes (XCB 0.5 pF, nfet fb gates at L = 2) the same run read y 167, z 29, x 98 and d9 157 fF, with 25 fF from d9 to fb. About 101 fF of the y to g figure lies between the plates of XCG, beside the MIM device itself (about 4.5 % of it), as 22 fF of the earlier d9 to fb figure lay between those of the 0.5 pF XCB. Magic gives the same share when the generator's capacitor cell is extracted alone, so the figure comes with the kit's capacitor and not from the wiring; whether the device model already holds it was not checked. XCB is now about 0.99 pF, and the same share puts about 44 fF of today's 46 fF between its plates (an estimate: the cell was not extracted alone again). XCG's metal3 plate adds 22 fF from y to the substrate, since its bottom plate is y as in the schematic. Junction areas on y, z and d9 match the schematic's ad and as; x has 38.3 um² of drain area against the schematic's 34.8 um² (the same run's netlist).

## Resizing

A change of W, L or finger count is a one-line edit of the device table, and a resistor length or MIM size one of its table. Beyond that:

- A new device needs a line in the table and a place in `rows`. A resistor needs a line in `resistors`; consecutive resistors of one size share an array, and a new size starts a new array.
- Source degeneration: a degenerated device has its source net in the table and its resistor in `resistors`, with the supply end first. A pair whose sources differ is drawn as units A B B A automatically, and a pair's two resistors go next to each other so that they share an array.
- Pairs that share a source need nf = 2 or a multiple of 4 per device (or per part, for a pair split over rows as `{A B k}`).
- Chain ends: list each resistor's top end first. An even number of resistors in a chain keeps both ends at the bottom, next to the devices they feed.
- Nets probed by a bench must be in `probes`, and new ports in `ports`, so that they are labelled.
- A row that grows wider than the others widens the cell: move devices between rows, or split a pair with `{A B k}`. The second row is the widest (182.2 um), then the third (180.3 um), the bottom row (169.8 um) and the top row (164.1 um).
- The column takes two capacitors, one at its foot and one at its head. A third needs a place of its own, since its wiring would cross a neighbour's metal4. A capacitor wider than the resistor arrays widens the column.

# Capacitor-pair layout

`cap_pair.tcl` draws C1 (top plates on `a`) and C2 (on `b`) of `circuit/cap_pair.spice` as one cell and writes `build/layout/cap_pair.gds`. The switch and inverter rows come from `rows.tcl` (`set block cap_pair_sw`, a cell of their own placed at the origin); the unit array above them, its bottom-plate buses and the top-plate spines are drawn by the script itself with explicit wires. `make layout` prints `cap_pair: 199.12 x 221.17 um` (44,039 um², the area figure of `signoff run signoff/cap_pair.toml -j 2 --out build/signoff_cap`; the vdd bus added 1 um to the height), and the log the unit pitch (15.76 x 11.5 um, six tracks a channel). The cell is signed off by `signoff run signoff/cap_pair.toml -j 2` (DRC in KLayout and Magic, LVS, capacitance extraction, the C1/C2 ratio row from `benches/cap_pair_ratio.sp`, and the cut-wire fault).

## Structure

- **Units.** 110 units of the kit's cap_mim_m3_1 at the schematic's 8.10 x 8.10 um (136 fF) in a 10 x 11 array: 24 fixed units and 1 + 2 + 4 + 8 + 16 bit units for each capacitor. Three of each capacitor's fixed units have their bottom plates on `vdd` instead of `bot` (`aV` and `bV` in the map below): A and B carry more capacitance to vss than to vdd, and a part to vdd equal to the part to vss acts on a supply ripple as capacitance returned to `vcm` (the supply-rejection ranking, "Capacitance at the loop nodes"). For the signal `vdd` is ground as `bot` is, so C1 and C2 keep their values. A ring of 46 dummy units of the same cell surrounds it; each dummy's top plate is shorted to its own bottom plate by a metal4 strap and both sit on `bot` (the extraction lists them as `bot bot` capacitors, which LVS drops).
- **Bottom plates.** Each unit's metal3 plate reaches left into the channel beside its column, where a metal2 track for each bottom net of that column runs down to a metal3 bus under the array (one a net, from the switch row up: `na4 ... na0 bot nb0 ... nb4 vdd`). A metal4 drop takes each bus to its net's track in the channel above the switch row; `vdd` has no track there (the top row's rings are on vss), so its drop goes on over the top row to the `vdd` track between the two switch rows.
- **Top plates.** In each gap between rows, a metal4 track on `a` takes the top plates of the row below (a stub up from each unit's top contact) and a track on `b` those of the row above (a stub down); a track on `bot` lies between them. The `a` tracks end on a 2 um metal4 spine on the left, the `b` tracks on one on the right, and the spines go down to the tie switches' source tracks in the switch channel.
- **Switches.** The bottom row holds the tie switches' pfets and the inverters' pfets; the top row, under the array, each bit's weight switches of C1 and C2 as one pair (drains A B B A between shared sources on `bot`, shorted dummies at the ends) between that bit's two tie nfets, smallest bit first, then the inverters' nfets. `rows.tcl` joins the nets of the two rows' channels by its metal3 trunks.
- **Labels.** The ports `a b bot t0 t1 t2 t3 t4 vdd vss` are labelled on metal in the top cell, in the schematic's order.

## Matching

The map below is the array as drawn (`build/layout/cap_pair_map.txt`, written by the script), top row first; `a` is C1, `b` C2, the digit the bit, `F` the fixed part on `bot` and `V` the fixed part on `vdd`. C1 and C2 alternate as a checkerboard of point-symmetric pairs: every unit has its partner of the same capacitor and bit at the point reflected through the array's centre. The bits are dealt to each capacitor's 27 pairs by error diffusion in scan order, so each bit is spread over the whole array, and each bit of C1 lies next to the same bit of C2.

```
b4 a4 bF aF b3 a3 b4 a4 bF aF
a3 b3 a4 b4 aF bF a2 b2 aF bF
bF aF b1 a1 bF aF b4 a4 bF aF
aF bF a4 b4 a3 b3 aF bF a4 b4
b3 a3 bF aV b4 a4 bV aF b2 a2
b4 a4 bV aV a0 b0 aF bV a4 b4
a2 b2 aF bF a4 b4 aV bF a3 b3
b4 a4 bF aF b3 a3 b4 a4 bF aF
aF bF a4 b4 aF bF a1 b1 aF bF
bF aF b2 a2 bF aF b4 a4 b3 a3
aF bF a4 b4 a3 b3 aF bF a4 b4
```

| Part | Units each | C1 sites (column, row from bottom left) | C2 sites | Centroid from the array's centre, C1 / C2 |
|---|---|---|---|---|
| bit 0 | 1 | (4,5) | (5,5) | -7.88 / +7.88 um in x (half a pitch: one unit each, a pair between them) |
| bit 1 | 2 | (6,2) (3,8) | (7,2) (2,8) | 0 / 0 |
| bit 2 | 4 | (3,1) (0,4) (9,6) (6,9) | (2,1) (1,4) (8,6) (7,9) | 0 / 0 |
| bit 3 | 8 | (4,0) (9,1) (5,3) (8,4) (1,6) (4,7) (0,9) (5,10) | (5,0) (8,1) (4,3) (9,4) (0,6) (5,7) (1,9) (4,10) | 0 / 0 |
| bit 4 | 16 | the `a4` sites of the map | the `b4` sites | 0 / 0 |
| fixed | 24 | the `aF` and `aV` sites | the `bF` and `bV` sites | 0 / 0 |
| fixed on vdd | 3 | (3,5) (3,6) (6,4) | (2,5) (7,5) (6,6) | -7.88 / +7.88 um in x, 0 / +3.83 um in y |
| fixed on bot | 21 | the `aF` sites | the `bF` sites | +1.13 / -1.13 um in x, 0 / -0.55 um in y |

The wiring is made as symmetric between C1 and C2 as the units are. In each column's channel the tracks stand with `bot` in the middle, C1's bit nets on one side and C2's mirrored on the other, the sides swapped from one channel to the next, and the buses under the array follow the same order. An earlier order (`bot`, then C1's, then C2's nets) put C1's tracks beside `bot` in every channel and read C1/C2 - 1 = +1.08 % at code 0 at tt (failure note 54); the mirrored order read -0.011 % at code 0, +0.009 % at code 3, -0.16 % at code 13, -0.19 % at code 28 and -0.18 % at code 31 at tt, and -0.21 % at worst (fast, code 28) (`signoff run signoff/cap_pair.toml -j 2`, extracted cell). Where a column holds a unit on `vdd`, its `vdd` track stands beside `bot` on C2's side in even channels and on C1's in odd ones (columns 2, 3, 6 and 7, two of each), and the `vdd` bus lies last, beside `nb4`'s. With the units on `vdd` the row reads -0.115 % at code 0, -0.108 % at code 3, -0.236 % at code 13, -0.173 % at code 28 and -0.182 % at code 31 at tt, and -0.264 % at worst (fast, code 13) (`signoff run signoff/cap_pair.toml -j 2 --out build/signoff_cap`): C1 lost about 0.1 % against C2 at every code, which was not traced further. The `bot` track between each gap's `a` and `b` tracks took the extracted coupling from `a` to `b` from 258 fF to 69 fF on the first, 14 x 9 array (failure note 53); the drawn 10 x 11 array has 61 fF, mostly each top plate beside the other capacitor's track 0.75 um away. A switched-out bit's bottom net is its top plate's net, so what couples C1's bit nets to C2's (and to `b`) couples A to B too: summed over the bits that are out, 190 fF at code 0, 165 fF at code 3, 119 fF at code 13, 76 fF at code 28, 61 fF at code 31, after the switch row was grouped by bit and the buses mirrored (before: 291, 225, 134, 105 and 63 fF).

## Extracted capacitance

From `signoff extract signoff/cap_pair.toml cap_pair` (build/extracted/cap_pair.spice), each total counting every wire capacitor on the net. `a` and `b` carry 0.75 and 0.77 pF besides the units, 0.35 pF of it to `bot` (the tracks beside the shields, the top plates' fringe to their own bottom plates) and 61 fF to each other; a switched-out bit adds its bottom net's wiring besides that to its top plate (bit 4 of C1: 244 fF; of C2: 240 fF; all five bits 657 fF for C1 and 643 fF for C2). Together that is about six units, so the fixed part is 24 units where the schematic alone centred the codes with 30 (failure note 55). `bot` carries 0.35 pF to `vss`, which loads `vcm`.

## Resizing

The device table and the rows follow `rows.tcl`'s rules. The array's size is `NC` x `NR` sites, which must hold 2 x (fixed + 31) units as point-symmetric pairs; `want` gives the pairs of each part, and the error diffusion spreads them. A new bottom net needs a place in the channel order and the bus order.

# Bias layout

`bias.tcl` draws the bias block (`circuit/bias.spice`: beta multiplier, start-up branch, the sinks' reference and filters, cascoded sinks, replica level shifter, level-shift servo and start-up assists) with the same procs: its tables, then `set block bias; source layout/rows.tcl`. `make layout` writes `build/layout/bias.gds`, and `make layout-png` redraws `doc/bias_layout.png`. The cell is signed off by `signoff run signoff/bias.toml -j 2`: 205.2 x 218.1 um (44,744 um², its area figure), DRC clean in KLayout's deck and Magic's full rules, LVS matched (104 devices, 7 ports), and three rows from `benches/bias_sinks.sp` (the bias alone, each sink loaded as a conveyor loads it): `bias_ib3` (CCII3's sink current), `sink_ripple_ib12` and `sink_ripple_ib3` (each sink's current ripple per volt of supply at 1 MHz). The filter's benches simulate this extraction (`[[cell]] bias` in `signoff/aaf.toml`).

## Structure

- **Rows.** Seven rows stand right of the column, nfets in the lower five and pfets in the upper two. The bottom row is the sink array. The second holds the sinks' cascodes, MN1SC, MCD, the start-up window's nfets (MNX, MNY with their cascodes, the inverter's MIN), the filters' bypass switches (MBF, MBY, MBV, MBVY) and MCV. The third is MCF alone (twelve fingers of 20/8 lvt). The fourth holds the start-up branch's MS3 and MS2, the replica's sink pair MNS and MNK, M10R, the servo's tails MT1 and MT2 with its pair M1/M2 between them, and MCN and MON. The fifth holds the assists' nfets (the four sinks on n1, the inverters' nfets and the four pull-downs). The sixth holds MPX, MP1/MP2, MPQ, MPC, MPY, MPF, MPR/MPS, MS1B and MIP, and the top row the servo's loads MLA/MLB, MCA, MOP, MS1 and the assists' pfets.
- **Column.** Seven resistor arrays, left to right: RS (0.35 x 34.7 um); the replica's two chains, RLS1..4 and RSD1..4 alternating (0.35 x 88.6 um); RS10R (1.41 x 34.85 um); the reference divider RD1..13 with the servo's degeneration RDG1..3 and the cascode gate's filter RG and RG2 (eighteen of 0.35 x 100 um); RC (0.35 x 37.5 um); RF (0.35 x 75 um); RV (0.35 x 15 um). Each chain zigzags (top, bottom, top ...) so that an inner node stays in one channel.
- **Capacitors.** XCF (37 x 37 um, vref over vss) lies over the column's foot and is wired down; XCV (34 x 34 um, cv over vdd) over its head, wired up. MCF and MCV, the filters' capacitors, are lvt and regular nfet gates in the rows.
- **Labels.** The ports `ib1 ib2 ib3 ibuf vls vdd vss` and the nets that benches probe, `n1`, `p` (`benches/startup.sp`), `d_r` (`measure/stability.py`), `kq` and `x3` (`benches/bias_sinks.sp`), on metal2 in the top cell.

## Matching

| Devices | Arrangement |
|---|---|
| MN1, MN2, MN1S, MO1..MO4 | one array of one-finger units, W = 2, L = 4 um for the multiplier's MN1 and MN2 (1:4), W = 4, L = 4 um for the sinks' reference MN1S (four units) and the sinks: SD MO4 MN2 MO2 MO3 MN1S MO1 MN2 MO3 MN1S MN1 **MO3** SD MN1S MO3 MN2 MO1 MN1S MO3 MO2 MN2 MO4 SD. MO3's odd unit at the centre, between MN1 and a dummy of a sink unit's size, every other device in mirrored pairs about it; the sinks copy MN1S, so MN1 is one place off the centre. SD are shorted dummies |
| MP1, MP2 | A S B S A in one diffusion, dummies at the ends; MPQ and MPC, which copy them, beside them in the same row |
| MPR, MPS | drains ABBA between shared sources, 16 fingers in one diffusion, as the conveyor's MLSP/MLSD; their chains RLS and RSD alternate in one array |
| M1, M2 | one-finger units A B B A (W = 0.5, L = 4 um; the schematic draws each as W = 1, nf = 2), each in its own diffusion, common centroid |
| MLA, MLB | one-finger units A B B A |
| RD1..RD13 | one array, one size and orientation, so the 10/13 tap's ratio holds |

The sinks copy MN1S, not MN1: MPQ feeds MN1S four times MP1's current, and MN1S's cascode holds its drain where the sinks' cascodes hold theirs (about 0.15 V at slow, -20 C), so the copy holds with the sinks in triode. The sink units are drawn as separate one-finger devices, which LVS merges back into the schematic's MN1S, MN2 and MO1..MO4; at slow, -20 C the drawn ib3 reads 9.35 uA against 9.63 uA on the schematic (`signoff sim signoff/bias.toml sinks --corner slow`, with and without `--schematic`).

The wiring sets the sinks' supply ripple. Drawn, MP2's VSG follows 1 V of supply ripple by about 38 mV at 1 MHz (slow, -20 C) against 10 mV with every wiring capacitor removed from the extraction, because p's wire (MN2's four drains in the bottom row, a trunk to the pfets in the sixth) carries about 100 fF to nets that do not follow vdd, 143 fF in all (failure note 44). What MPQ and MPC copy of it reaches the sinks through RF into MCF and RG into MCV, and what the wiring couples into n1f is divided by MCF's 16 pF; the drawn ib3 ripple is 0.069 per volt at slow, -20 C (failure notes 58 and 61).

In the filter with every leaf drawn, this bias starts within 3.69 us at slow, 3.47 us at tt and 3.67 us at fast (the worst of -20 and 105 C), draws 55.3 uA of the filter's 348.4 uA at tt, and with the pair's balance of A and B the supply-rejection rows read 26.8 and 25.1 dB at 1 MHz and 18.8 and 16.2 dB at 9.9 MHz at slow, -20 and 105 C (`signoff run signoff/aaf.toml -j 5` on commit 505ac71). With the previous bias and no balance they read 21.9, 20.9, 18.1 and 15.7 dB; the bias alone moved them by under 0.2 dB (`signoff sim signoff/aaf.toml psrr --corner slow -j 2` on its branch), though CCII1's d9 carries 3 dB less of the ripple, so the rows are set by the other paths (doc/psrr_ranking.md).

# Signal-ground buffer layout

`vcm_buf.tcl` draws the signal-ground buffer (`circuit/vcm_buf.spice`: the vdd/2 divider and its tap filter, the two-stage Miller follower, its compensation and its split load) with the same tables and `rows.tcl` procs as the conveyor, and writes `build/layout/vcm_buf.gds`. It is signed off by `signoff run signoff/vcm_buf.toml -j 2`: DRC in KLayout and Magic, LVS, capacitance extraction, the row `vcm_error` from `benches/vcm_buf_follow.sp` and the planted fault `vcm_buf_cut_wire`. `signoff/aaf.toml` simulates the filter with this extraction through its `[[cell]]` key.

## Structure

The cell is 140.5 x 168.7 um (23,686 um², the area figure of `signoff run signoff/vcm_buf.toml`). The column is as tall as the divider's 150 um resistors, and five MIMs take most of the area. With the Miller capacitor in a row of its own above the load pair, the cell was 114.5 x 168.7 um (19,300 um²), but its picture was 1179 px tall at 800 px wide. Folding the divider into sixteen 75 um resistors would halve the column and the cell's height; it was not tried.

- **Column.** One array of the divider's eight 0.35 x 150 um resistors, with RZ (0.35 x 10 um) beside it. RZ's x end is at its foot, so x stays in the three lower channels and only xz rises to the top. XCFL (31 x 31 um, inp over vss) lies over the column's foot and is wired down. XCFU (31 x 31 um, vdd over inp) lies over its head and is wired up.
- **Rows.** The nfets are in the bottom row: the lvt pair M1/M2, then MT, MB2 and M7. The pfets are above them: MB0, MB1, the mirror M3/M4 and M6. Then comes one row of capacitors: the load pair XCLL and XCLU (31 x 31 um each) and the Miller capacitor XCC (22 x 22 um). Each capacitor in a row is wired down to the channel below its row.
- **Trunks.** A metal3 trunk keeps clear of a row's capacitor only where it crosses that row. The trunks to the top channel therefore run right of the capacitor row, and the cell's top right is empty.
- **Labels.** The ports `inp inn out ib vdd vss` are on metal2. No bench probes a net inside the buffer: `grep xbuf. benches measure` finds none.

## Matching

| Devices | Arrangement |
|---|---|
| M1, M2 | one-finger units A B B A, each in its own diffusion (their gates differ), with a shorted dummy at each end: common centroid |
| M3, M4 | drains A B A about shared sources (two fingers each, in M6's 4 um finger), with a shorted dummy at each end |
| MB2, MT, M7 | side by side in one row, all in 2/1 um unit fingers (1, 2 and 13 of them) |
| RU1..4, RL1..4 | one array, upper and lower halves in the order A B B A A B B A around one centroid; each joint at one end |

MB0 and MB1 (one finger each) stand side by side. M3/M4 went from one finger to two and M6 from 13 fingers to 26, all of 4 um. The mirror can then be drawn as a pair and keeps M6's finger, whose 13:1 ratio sets no systematic offset.

## Extracted capacitance

A MIM's bottom plate carries about 85 fF to the substrate and to the top plate beside the device (`build/signoff/vcm_buf/netlists/vcm_buf.spice`). On a node inside the Miller loop it costs speed. A trial coupling capacitor with its bottom plate on x added about 8 ns to the kick's recovery at slow; its top plate on x took back 3 ns of that (doc/failures/49). Here XCC's bottom plate is on `out` and the load pair's plates are on the rails and `out`.

## rows.tcl: capacitors in a row

`rows.tcl` places at most two capacitors over the column. A capacitor named in `rows` now stands in that row like a device and is wired down to the channel below it; the column keeps the others. A row's capacitor keeps trunks out only for the nets that cross its row. With no capacitor in `rows`, as in the conveyor, nothing changes: `build/layout/ccii.mag` matches the earlier file line by line apart from its timestamp, and `signoff run signoff/ccii.toml -j 2` still passes.
