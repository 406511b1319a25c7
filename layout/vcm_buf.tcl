# Signal-ground buffer layout: vdd/2 divider and two-stage Miller follower

# run by make layout; writes build/layout/vcm_buf.gds through layout/rows.tcl

# device table: schematic sizes
# name  type  drain gate source  W  L  nf   (W is the total)
set devices {
    MB0   pfet    ib    ib    vdd   4     1    1
    MB1   pfet    bn    ib    vdd   4     1    1
    M3    pfet    y     y     vdd   8     0.5  2
    M4    pfet    x     y     vdd   8     0.5  2
    M6    pfet    out   x     vdd   104   0.5  26
    MB2   nfet    bn    bn    vss   2     1    1
    MT    nfet    t     bn    vss   4     1    2
    M7    nfet    out   bn    vss   26    1    13
    M1    nlvt    x     inp   t     20    0.5  2
    M2    nlvt    y     inn   t     20    0.5  2
}

# resistors, res_high_po, left of the rows in this order; the divider's
# halves interleaved in one array, upper and lower A B B A twice, so both
# halves share one centroid; each joint at one end, so only vdd, vss and
# inp leave the column; RZ's x end at its foot, so x stays in the lower
# channels and only xz rises to XCC
# name  top  bottom  W  L
set resistors {
    RU1   vdd   ru1   0.35  150
    RL1   vss   rl1   0.35  150
    RL2   rl2   rl1   0.35  150
    RU2   ru2   ru1   0.35  150
    RU3   ru2   ru3   0.35  150
    RL3   rl2   rl3   0.35  150
    RL4   inp   rl3   0.35  150
    RU4   inp   ru3   0.35  150
    RZ    xz    x     0.35  10
}

# MIM capacitors: top plate (capm) first. The tap filter lies over the
# column (XCFL at its foot, wired down; XCFU at its head, wired up); the
# load pair and the Miller capacitor stand in a row above the devices
# name  top  bottom  W  L
set capacitors {
    XCFL  inp   vss   31    31
    XCFU  vdd   inp   31    31
    XCLL  out   vss   31    31
    XCLU  vdd   out   31    31
    XCC   xz    out   22    22
}

# rows, bottom to top: the nfets with the lvt pair A B B A between dummies
# and the bias sinks MB2, MT and M7 side by side in 2/1 unit fingers; the
# pfets with the mirror M3/M4 as A B A around shared sources; then the
# load pair and the Miller capacitor in one row
set rows {
    {{M1 M2} MT MB2 M7}
    {MB0 MB1 {M3 M4} M6}
    {XCLL XCLU XCC}
}

set ports {inp inn out ib vdd vss}
# the second stage's input and output: kept apart in every channel (Miller coupling)
set apart {x out}
set probes {}

set block vcm_buf
source layout/rows.tcl
