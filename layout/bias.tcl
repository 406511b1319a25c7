# Bias block layout: beta multiplier, sinks, replica level shifter,
# level-shift servo and start-up assists

# run by make layout; writes build/layout/bias.gds through layout/rows.tcl

# device table: schematic sizes
# name  type  drain gate source  W  L  nf   (W is the total; the sink
# array's devices and the multiplier's MN2 are drawn as one-finger
# units, named DEVICE_k, which LVS merges back in parallel; SD* are
# shorted dummies)
set devices {
    SD1    nfet    vss   vss   vss   2     4    1
    SD2    nfet    vss   vss   vss   2     4    1
    SD3    nfet    vss   vss   vss   4     4    1
    MN1    nfet    n1    n1    vss   2     4    1
    MN2_1  nfet    p     n1    ns    2     4    1
    MN2_2  nfet    p     n1    ns    2     4    1
    MN2_3  nfet    p     n1    ns    2     4    1
    MN2_4  nfet    p     n1    ns    2     4    1
    MN1S_1 nfet    xs    n1s   vss   4     4    1
    MN1S_2 nfet    xs    n1s   vss   4     4    1
    MN1S_3 nfet    xs    n1s   vss   4     4    1
    MN1S_4 nfet    xs    n1s   vss   4     4    1
    MO1_1  nfet    x1    n1f   vss   4     4    1
    MO1_2  nfet    x1    n1f   vss   4     4    1
    MO2_1  nfet    x2    n1f   vss   4     4    1
    MO2_2  nfet    x2    n1f   vss   4     4    1
    MO3_1  nfet    x3    n1f   vss   4     4    1
    MO3_2  nfet    x3    n1f   vss   4     4    1
    MO3_3  nfet    x3    n1f   vss   4     4    1
    MO3_4  nfet    x3    n1f   vss   4     4    1
    MO3_5  nfet    x3    n1f   vss   4     4    1
    MO4_1  nfet    x4    n1f   vss   4     4    1
    MO4_2  nfet    x4    n1f   vss   4     4    1
    MO1C   nfet    ib1   vcnf  x1    4     1    2
    MO2C   nfet    ib2   vcnf  x2    4     1    2
    MO3C   nfet    ib3   vcnf  x3    10    1    5
    MO4C   nfet    ibuf  vcnf  x4    4     1    2
    MN1SC  nfet    n1s   vcnf  xs    8     1    4
    MCD    nfet    vcn   vcn   xc    4     1    2
    MCV    nfet    vss   vcnf  vss   80    8    8
    MCF    nlvt    vss   n1f   vss   240   8    12
    MNXC   nfet    kq    vcnf  xx    2     1    1
    MNX    nfet    xx    n1f   vss   4     4    1
    MNYC   nfet    ky    vcnf  xy    2     1    1
    MNY    nfet    xy    n1f   vss   4     4    1
    MIN    nfet    kyb   ky    vss   0.42  1    1
    MIP    pfet    kyb   ky    vdd   0.42  1    1
    MBF    nlvt    n1s   kq    n1f   4     0.5  1
    MBY    nlvt    n1s   kyb   n1f   4     0.5  1
    MBV    nlvt    vcn   kq    vcnf  4     0.5  1
    MBVY   nlvt    vcn   kyb   vcnf  4     0.5  1
    MP1    pfet    n1    p     vdd   10    2    2
    MP2    pfet    p     p     vdd   10    2    2
    MPQ    pfet    n1s   p     vdd   40    2    8
    MPC    pfet    vcn   p     vdd   20    2    4
    MPX    pfet    kq    p     vdd   9     2    2
    MPY    pfet    ky    p     vdd   11    2    2
    MS1    pfet    s     vss   sm    0.42  20   1
    MS1B   pfet    sm    vss   vdd   0.42  20   1
    MS2    nfet    s     n1    vss   2     4    1
    MS3    nfet    p     s     vss   1     1    1
    MPR    pfet    d_r   vls   vdd   80    2    8
    MPS    pfet    dp    vls   vdd   80    2    8
    MNS    nfet    ds    ds    vss   8     4    1
    MNK    nfet    fb_r  ds    vss   8     4    1
    M10R   nlvt    fb_r  fb_r  s10r  8     1    2
    MPF    pfet    fb_r  p     vdd   48    2    8
    MT1    nfet    ta    n1    vss   2     4    1
    MT2    nfet    tb    n1    vss   2     4    1
    M1     nfet    oa    vref  ta    1     4    2
    M2     nfet    ob    d_r   tb    1     4    2
    MLA    pfet    oa    oa    vdd   20    1    2
    MLB    pfet    ob    ob    vdd   20    1    2
    MOP    pfet    vls   ob    vdd   40    1    4
    MCA    pfet    oc    oa    vdd   20    1    2
    MCN    nfet    oc    oc    vss   2     4    1
    MON    nfet    vls   oc    vss   4     4    2
    MAS1   pfet    k1    ib1   vdd   8     8    1
    MAS2   pfet    k2    ib2   vdd   8     8    1
    MAS3   pfet    k3    ib3   vdd   8     8    1
    MASV   pfet    kv    vls   vdd   20    2    2
    MAR1   nfet    k1    n1    vss   0.42  14   1
    MAR2   nfet    k2    n1    vss   0.42  14   1
    MAR3   nfet    k3    n1    vss   0.42  14   1
    MARV   nfet    kv    n1    vss   0.42  14   1
    MAP1   pfet    a1    k1    vdd   0.42  1    1
    MAP2   pfet    a2    k2    vdd   0.42  1    1
    MAP3   pfet    a3    k3    vdd   0.42  1    1
    MAPV   pfet    av    kv    vdd   0.42  1    1
    MAN1   nfet    a1    k1    vss   0.42  1    1
    MAN2   nfet    a2    k2    vss   0.42  1    1
    MAN3   nfet    a3    k3    vss   0.42  1    1
    MANV   nfet    av    kv    vss   0.42  1    1
    MA1    nfet    ib1   a1    vss   1     1    1
    MA2    nfet    ib2   a2    vss   1     1    1
    MA3    nfet    ib3   a3    vss   1     1    1
    MAV    nfet    vls   av    vss   1     1    1
}

# resistors, res_high_po, left of the rows in this order; consecutive ones
# of one size form one array; chains zigzag so that each inner node stays
# in one channel
# name  top  bottom  W  L
set resistors {
    RS     vss    ns     0.35  34.7
    RLS1   rm1_r  d_r    0.35  88.6
    RSD1   rsd1   dp     0.35  88.6
    RLS2   rm1_r  rm2_r  0.35  88.6
    RSD2   rsd1   rsd2   0.35  88.6
    RLS3   rm3_r  rm2_r  0.35  88.6
    RSD3   rsd3   rsd2   0.35  88.6
    RLS4   rm3_r  fb_r   0.35  88.6
    RSD4   rsd3   ds     0.35  88.6
    RS10R  vss    s10r   1.41  34.85
    RD1    vdd    r1     0.35  100
    RD2    r2     r1     0.35  100
    RD3    r2     vref   0.35  100
    RD4    r4     vref   0.35  100
    RD5    r4     r5     0.35  100
    RD6    r6     r5     0.35  100
    RD7    r6     r7     0.35  100
    RD8    r8     r7     0.35  100
    RD9    r8     r9     0.35  100
    RD10   r10    r9     0.35  100
    RD11   r10    r11    0.35  100
    RD12   r12    r11    0.35  100
    RD13   r12    vss    0.35  100
    RDG1   g1     ta     0.35  100
    RDG2   g1     g2     0.35  100
    RDG3   tb     g2     0.35  100
    RG     rg     vcn    0.35  100
    RG2    rg     vcnf   0.35  100
    RC     xc     vss    0.35  37.5
    RF     n1f    n1s    0.35  75
    RV     cv     vls    0.35  15
}

# MIM capacitors over the resistor column: top plate (capm) first; the
# first sits at the column's foot and wires down, the second at its head
# and wires up
# name  top  bottom  W  L
set capacitors {
    XCF    vref  vss   37    37
    XCV    cv    vdd   34    34
}

# rows, bottom to top: single devices or matched pairs {A B}
# bottom: the sink array, MO3's odd unit at its middle between MN1 and
# a dummy of a sink unit's size (SD3), every other device (MN2, the sinks' reference MN1S, the
# sinks) in mirrored pairs, a dummy at each end; above it the cascodes
# and the window's nfets, MCF, the start-up and servo nfets, the
# assists' nfets, then the pfets
set rows {
    {SD1 MO4_2 MN2_4 MO2_2 MO3_4 MN1S_4 MO1_2 MN2_3 MO3_3 MN1S_3 MN1 MO3_5 SD3 MN1S_1 MO3_1 MN2_1 MO1_1 MN1S_2 MO3_2 MO2_1 MN2_2 MO4_1 SD2}
    {MO1C MO3C MO2C MO4C MN1SC MCD MNXC MNX MNYC MNY MIN MBF MBY MBV MBVY MCV}
    {MCF}
    {MS3 MS2 MNS MNK M10R MT1 {M1 M2} MT2 MCN MON}
    {MAR1 MAR2 MAR3 MARV MAN1 MAN2 MAN3 MANV MA1 MA2 MA3 MAV}
    {MPX {MP1 MP2} MPQ MPC MPY MPF {MPR MPS} MS1B MIP}
    {{MLA MLB} MCA MOP MS1 MAS1 MAS2 MAS3 MASV MAP1 MAP2 MAP3 MAPV}
}

set ports {ib1 ib2 ib3 ibuf vls vdd vss}
set probes {n1 p d_r kq x3}

set block bias
source layout/rows.tcl
