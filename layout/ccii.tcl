# CCII+ conveyor layout

# run by make layout; writes build/layout/ccii.gds through layout/rows.tcl

# device table: schematic sizes
# name  type  drain gate source  W  L  nf   (W is the total; nf as the schematic's,
# except MLSN and MLSM: two units each for the common centroid)
set devices {
    MB0   pfet    ib    ib    vdd   64    8    8
    MB1   pfet    nb    ib    vdd   16    8    2
    MB3   pfet    ncas  ib    vdd   8     8    1
    MB5   pfet    pcas  pcas  vdd   0.42  6    1
    M7    pfet    g     ib    vdd   16.6  8    2
    M3    pfet    d9    ib    vdd   128   8    16
    M3Z   pfet    n3z   ib    vdd   128   8    16
    MLSP  pfet    d9    vls   vdd   80    2    8
    MLSD  pfet    nlr   vls   vdd   80    2    8
    MI4   pfet    h1    ib    vdd   8.5   2    5
    M17   pfet    p17   p17   s17   6     1.5  1
    M11   pfet    n11   p17   s11   12    1.5  2
    M11Z  pfet    n11z  p17   s11z  12    1.5  2
    M11C  pfet    x     pcas  n11   32    0.5  4
    M11ZC pfet    z     pcas  n11z  32    0.5  4
    M3ZC  pfet    z     pcas  n3z   16    0.5  2
    MB2   nfet    nb    nb    vss   4     2    1
    MB4   nfet    ncas  ncas  vss   0.42  12   1
    MB6   nfet    pcas  nb    vss   2     2    1
    M1C   nfet    y     ncas  n1    4     1    1
    M1    nfet    n1    nb    vss   4.13  2    1
    M10   nlvt    n10   fb    s10   16    1    2
    M10Z  nlvt    n10z  fb    s10z  16    1    2
    M10C  nlvt    x     ncas  n10   16    0.5  2
    M10ZC nlvt    z     ncas  n10z  16    0.5  2
    MLSN  nfet    nls   nls   sln   8     20   2
    MLSM  nfet    fb    nls   slm   8     20   2
    M12   nlvt    h1    fb    s12   4     1    1
    M15   nfet    h1    h1    vss   1     0.35 1
    M16   nfet    p17   h1    vss   2     0.35 1
    M5    nlvt    g     g     y     24    0.5  2
    M9    nlvt    d9    g     x     192   0.5  16
}

# resistors, res_high_po, left of the rows in this order; consecutive ones
# of one size form one array; chain ends at the bottom, next to the devices
# they feed
# name  top  bottom  W  L
set resistors {
    RLS1  rm1  d9    0.35  88.6
    RLD1  rd1  nlr   0.35  88.6
    RLS2  rm1  rm2   0.35  88.6
    RLD2  rd1  rd2   0.35  88.6
    RLS3  rm3  rm2   0.35  88.6
    RLD3  nls  rd2   0.35  88.6
    RLS4  rm3  fb    0.35  88.6
    RLN   vss  sln   0.35  88.6
    RLM   vss  slm   0.35  88.6
    RS10  vss  s10   2.85  50.6
    RS10Z vss  s10z  2.85  50.6
    RS11  vdd  s11   1.41  66
    RS11Z vdd  s11z  1.41  66
    RS17  vdd  s17   0.69  66
    RS12  vss  s12   0.69  48.9
}

# MIM capacitors over the resistor column: top plate (capm) first; the
# first sits at the column's foot and wires down, the second at its head
# and wires up
# name  top  bottom  W  L
set capacitors {
    XCG   g    y     34    34
    XCB   fb   d9    22.2  22.2
}

# rows, bottom to top: single devices or matched pairs {A B},
# or {A B k}: a pair in k equal parts, each part in one row
set rows {
    {DNW {M10 M10Z} M10C M10ZC {MLSN MLSM} M12 M15 M16 MB2 MB4 MB6 M1 M1C}
    {M7 {MLSP MLSD} MI4 M17 {M11 M11Z} M11C M11ZC M3ZC MB0}
    {{M3 M3Z 2} MB1 MB5}
    {{M3 M3Z 2} MB3}
}

# deep n-well devices: bodies at their sources
set dnw_devices {M5 M9}

set ports {y x z ib vls d9 vdd vss}
# follower drain and gate: kept apart in every channel (Miller coupling)
set apart {d9 g}
set probes {g fb}

set block ccii
source layout/rows.tcl
