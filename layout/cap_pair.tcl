# Trimmed capacitor pair layout (C1 on a, C2 on b; circuit/cap_pair.spice)

# run by make layout; writes build/layout/cap_pair.gds. The switch and
# inverter rows come from layout/rows.tcl as their own cell (cap_pair_sw);
# the unit array above them is drawn here: 10 x 11 units of C1 and C2
# interleaved, each bit in point-symmetric pairs, inside a ring of dummies.

# ---- switch and inverter rows (rows.tcl tables)
# name  type  drain gate source  W  L  nf   (as the schematic)
set devices {
    SA0  nlvt  na0  t0   bot  8    0.35  2
    SB0  nlvt  nb0  t0   bot  8    0.35  2
    SA1  nlvt  na1  t1   bot  16   0.35  4
    SB1  nlvt  nb1  t1   bot  16   0.35  4
    SA2  nlvt  na2  t2   bot  32   0.35  8
    SB2  nlvt  nb2  t2   bot  32   0.35  8
    SA3  nlvt  na3  t3   bot  64   0.35  16
    SB3  nlvt  nb3  t3   bot  64   0.35  16
    SA4  nlvt  na4  t4   bot  128  0.35  32
    SB4  nlvt  nb4  t4   bot  128  0.35  32
    TA0  nlvt  na0  t0b  a    1    0.15  1
    TB0  nlvt  nb0  t0b  b    1    0.15  1
    TA1  nlvt  na1  t1b  a    1    0.15  1
    TB1  nlvt  nb1  t1b  b    1    0.15  1
    TA2  nlvt  na2  t2b  a    1    0.15  1
    TB2  nlvt  nb2  t2b  b    1    0.15  1
    TA3  nlvt  na3  t3b  a    2    0.15  1
    TB3  nlvt  nb3  t3b  b    2    0.15  1
    TA4  nlvt  na4  t4b  a    4    0.15  1
    TB4  nlvt  nb4  t4b  b    4    0.15  1
    IN0  nfet  t0b  t0   vss  0.42 0.15  1
    IN1  nfet  t1b  t1   vss  0.42 0.15  1
    IN2  nfet  t2b  t2   vss  0.42 0.15  1
    IN3  nfet  t3b  t3   vss  0.42 0.15  1
    IN4  nfet  t4b  t4   vss  0.42 0.15  1
    IP0  pfet  t0b  t0   vdd  0.84 0.15  1
    IP1  pfet  t1b  t1   vdd  0.84 0.15  1
    IP2  pfet  t2b  t2   vdd  0.84 0.15  1
    IP3  pfet  t3b  t3   vdd  0.84 0.15  1
    IP4  pfet  t4b  t4   vdd  0.84 0.15  1
    PA0  pfet  na0  t0   a    1    0.15  1
    PB0  pfet  nb0  t0   b    1    0.15  1
    PA1  pfet  na1  t1   a    1    0.15  1
    PB1  pfet  nb1  t1   b    1    0.15  1
    PA2  pfet  na2  t2   a    1    0.15  1
    PB2  pfet  nb2  t2   b    1    0.15  1
    PA3  pfet  na3  t3   a    2    0.15  1
    PB3  pfet  nb3  t3   b    2    0.15  1
    PA4  pfet  na4  t4   a    4    0.15  1
    PB4  pfet  nb4  t4   b    4    0.15  1
}
set resistors {}
# bottom row: the tie switches' pfets, smallest bit first, and the
# inverters' pfets; top row, under the array: each bit's weight switches
# of C1 and C2 as one pair (shared source bot) between its two tie nfets,
# smallest bit first, then the inverters' nfets. A bit's nets stay within
# its group, so the bit nets of C1 and C2 share short tracks only: when
# bits are out these nets are a and b, and what couples them couples A to
# B (failure note 53)
set rows {
    {PA0 PB0 PA1 PB1 PA2 PB2 PA3 PB3 PA4 PB4 IP0 IP1 IP2 IP3 IP4}
    {TA0 {SA0 SB0} TB0 TA1 {SA1 SB1} TB1 TA2 {SA2 SB2} TB2 TA3 {SA3 SB3} TB3 TA4 {SA4 SB4} TB4 IN0 IN1 IN2 IN3 IN4}
}
set ports {}
set probes {}
set block cap_pair_sw
# rows.tcl ends in quit: hold it off until the array is drawn
rename quit rows_quit
proc quit {args} {}
source layout/rows.tcl
rename quit {}
rename rows_quit quit
set swtop [expr {[lindex $chan_y end] + [lindex $chan_h end]}]
set swch [expr {[llength $rows]}]

# ---- the unit array
# unit: the kit's cap_mim_m3_1, 8.10 x 8.10 um (136 fF), as the schematic;
# its metal3 plate spans x -996..996 and y -850..850 (internal units, 200
# per um), the top plate's metal4 x -917..625, the bottom plate's via3
# column and metal4 x 896..992
gen ${block}_unit sky130_fd_pr__cap_mim_m3_1 {w 8.10 l 8.10}
set cap_cell ${block}_unit
set ux0 -996
set ux1 996
set uy 850
set capx -146
set m4top 625
set m4col 896

# 10 x 11 sites hold the 110 units exactly
set NC 10
set NR 11
# map: each inner site (c r) to {cap bit}: cap a or b, bit 0..4 or F
# (fixed) or D (dummy); the ring around it holds dummies
set map [dict create]
proc mirror {c r} { global NC NR; return [list [expr {$NC - 1 - $c}] [expr {$NR - 1 - $r}]] }
# point-symmetric pairs: the lower half stands for both
set reps {a {} b {}}
set cr [expr {($NR - 1) / 2}]
for {set r 0} {$r <= $cr} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        if {$r == $cr && $c >= $NC / 2} continue
        if {$r == $cr && $c == $NC / 2 - 1} {
            # centre pair: the LSB of each capacitor
            dict set map "$c $r" {a 0}
            dict set map [mirror $c $r] {b 0}
            continue
        }
        # C1 and C2 alternate as a checkerboard of pairs
        dict lappend reps [expr {($c + $r) % 2 ? "b" : "a"}] [list $c $r]
    }
}
# each capacitor's 27 pairs in scan order get the bits by error diffusion,
# so every bit is spread over the array (12 fixed, 8, 4, 2, 1 pairs)
set want {F 12 4 8 3 4 2 2 1 1}
foreach cap {a b} {
    set got [dict create F 0 4 0 3 0 2 0 1 0]
    set n [llength [dict get $reps $cap]]
    if {$n != 27} { error "cap $cap has $n pairs" }
    set i 0
    foreach p [dict get $reps $cap] {
        incr i
        set best ""
        set bestv -1e9
        dict for {bit cnt} $want {
            set v [expr {$cnt * $i / 27.0 - [dict get $got $bit]}]
            if {$v > $bestv + 1e-9} { set bestv $v; set best $bit }
        }
        dict incr got $best
        dict set map $p [list $cap $best]
        dict set map [mirror {*}$p] [list $cap $best]
    }
}
# three fixed units of each capacitor take their bottom plates to vdd (V):
# A and B carry more capacitance to vss than to vdd (slow's excess at code
# 3 is about 0.35-0.40 pF, three units); a part to vdd equal to the part
# to vss acts on a supply ripple as capacitance returned to vcm. Each
# takes a point-symmetric pair beside the centre and one unit more: C1's
# (3,6) (6,4) and (3,5), C2's (2,5) (7,5) and (6,6): C1's centroid sits
# half a column pitch left of the centre, C2's half a pitch right and a
# third of a row up, the six together a sixth of a row up (three is odd:
# one unit each has no partner of its own capacitor through the centre)
foreach {site cap} {{3 6} a {6 4} a {3 5} a {2 5} b {7 5} b {6 6} b} {
    if {[dict get $map $site] ne [list $cap F]} { error "site $site is [dict get $map $site]" }
    dict set map $site [list $cap V]
}
proc net_of {site} {
    lassign $site cap bit
    if {$bit eq "F" || $bit eq "D"} { return bot }
    if {$bit eq "V"} { return vdd }
    return n$cap$bit
}

# every unit site with ring: columns -1..NC, rows -1..NR
proc site {c r} {
    global map NC NR
    if {$c < 0 || $r < 0 || $c >= $NC || $r >= $NR} { return {D D} }
    return [dict get $map "$c $r"]
}
# bottom-plate tracks in the channel left of each column
set colnets [dict create]
set ntr 0
for {set c -1} {$c <= $NC} {incr c} {
    set nets {}
    for {set r -1} {$r <= $NR} {incr r} {
        set n [net_of [site $c $r]]
        if {[lsearch $nets $n] < 0} { lappend nets $n }
    }
    # bot in the middle, C1's bit nets on one side and C2's mirrored on
    # the other, the sides swapped from one channel to the next: each bit
    # net of C1 has the same neighbours as C2's over the array
    # vdd, where a column has a returned unit, beside bot on C2's side in
    # even channels and on C1's in odd ones (columns 2, 3, 6 and 7: twice
    # each)
    if {$c % 2} {
        set order [lreverse {na4 na3 na2 na1 na0 vdd bot nb0 nb1 nb2 nb3 nb4}]
    } else {
        set order {na4 na3 na2 na1 na0 bot vdd nb0 nb1 nb2 nb3 nb4}
    }
    set nets [lmap n $order { expr {[lsearch $nets $n] >= 0 ? $n : [continue]} }]
    dict set colnets $c $nets
    set ntr [expr {max($ntr, [llength $nets])}]
}
# one channel width everywhere, so every unit sees the same neighbours
set tpitch 160
set tw 80
set chw [expr {2 * 100 + $ntr * $tpitch}]
set px [expr {$ux1 - $ux0 + $chw}]
# row pitch: a track on metal4 for the row's top plates on a, above the
# row, and one for the next row's on b, each 0.5 um wide, with a track on
# bot between them, 0.4 um from each: without it the two run side by side
# over the whole row and couple a to b by about 0.26 pF (extracted)
set py 2300
set atr {920 1020}
set str {1100 1200}
set btr {1280 1380}

# array origin: the bottom bus field sits over the switch rows
# buses from the switch rows up in the channels' order: C1's bits, bot,
# C2's bits mirrored, so no bus of C1 runs beside one of C2; vdd's bus
# last, its drop going down to the vdd track between the switch rows
set nets_all {na4 na3 na2 na1 na0 bot nb0 nb1 nb2 nb3 nb4 vdd}
set bus_pitch 200
set bus_w 100
set bus_y0 [expr {$swtop + 400}]
set array_y0 [expr {$bus_y0 + [llength $nets_all] * $bus_pitch + 400 + $uy}]
set spine_w 400
set xa [expr {-1200}]
set array_x0 [expr {$xa + $spine_w / 2 + 600 + $chw - $ux0}]
proc ucx {c} { global array_x0 px; return [expr {$array_x0 + ($c + 1) * $px}] }
proc ucy {r} { global array_y0 py; return [expr {$array_y0 + ($r + 1) * $py}] }
proc track_x {c net} {
    global colnets ux0 chw tpitch
    set k [lsearch [dict get $colnets $c] $net]
    return [expr {[ucx $c] + $ux0 - $chw + 100 + $tpitch / 2 + $k * $tpitch}]
}

# a cap_pair.mag left in build/layout by an earlier run would be loaded
# and drawn over (failure note 69): start from an empty cell
file delete -force cap_pair.mag
load cap_pair
proc rect {layer a b c e} { box values $a $b $c $e; paint $layer }
box values 0 0 0 0
getcell $block child 0 0 parent 0 0

set coltrack [dict create]
set arows [dict create]
set brows [dict create]
for {set c -1} {$c <= $NC} {incr c} {
    for {set r -1} {$r <= $NR} {incr r} {
        set x [ucx $c]
        set y [ucy $r]
        box values 0 0 0 0
        getcell $cap_cell child 0 0 parent $x $y
        set s [site $c $r]
        set net [net_of $s]
        # bottom plate: metal3 stub to its track in the channel on the left
        set tx [track_x $c $net]
        rect m3 [expr {$tx - 60}] [expr {$y - 60}] [expr {$x + $ux0 + 10}] [expr {$y + 60}]
        via via2 $tx $y
        dict lappend coltrack "$c $net" $y
        lassign $s cap bit
        if {$cap eq "D"} {
            # dummy: top plate shorted to the bottom plate's metal4 column
            rect m4 [expr {$x + $m4top - 100}] [expr {$y - 300}] [expr {$x + $m4col + 50}] [expr {$y + 300}]
        } elseif {$cap eq "a"} {
            rect m4 [expr {$x + $capx - 100}] [expr {$y + 600}] [expr {$x + $capx + 100}] [expr {$y + [lindex $atr 1]}]
            dict set arows $r 1
        } else {
            set yb [expr {$y - $py + [lindex $btr 0]}]
            rect m4 [expr {$x + $capx - 100}] $yb [expr {$x + $capx + 100}] [expr {$y - 600}]
            dict set brows $r 1
        }
    }
}
# top-plate tracks and their spines: a on the left, b on the right
set xl [expr {[ucx -1] + $ux0}]
set xr [expr {[ucx $NC] + $ux1}]
set xb [expr {$xr + 600 + $spine_w / 2}]
set ay {}
foreach r [dict keys $arows] {
    set y [ucy $r]
    rect m4 [expr {$xa - $spine_w / 2}] [expr {$y + [lindex $atr 0]}] [expr {[ucx [expr {$NC - 1}]] + $ux1}] [expr {$y + [lindex $atr 1]}]
    lappend ay [expr {$y + [lindex $atr 1]}]
}
foreach r [dict keys $brows] {
    set y [expr {[ucy $r] - $py}]
    rect m4 [expr {[ucx 0] + $ux0}] [expr {$y + [lindex $btr 0]}] [expr {$xb + $spine_w / 2}] [expr {$y + [lindex $btr 1]}]
}
# bot shields between a and b, from the ring's left dummy of the row above
# to its right dummy of the row below, through their bottom-plate metal4
foreach r [dict keys $arows] {
    if {![dict exists $brows [expr {$r + 1}]]} continue
    set y [ucy $r]
    set x0 [expr {[ucx -1] + $m4col}]
    set x1 [expr {[ucx $NC] + $m4col}]
    rect m4 $x0 [expr {$y + [lindex $str 0]}] [expr {$x1 + 96}] [expr {$y + [lindex $str 1]}]
    rect m4 $x0 [expr {$y + [lindex $str 0]}] [expr {$x0 + 96}] [expr {$y + $py - 600}]
    rect m4 $x1 [expr {$y + 600}] [expr {$x1 + 96}] [expr {$y + [lindex $str 1]}]
}
set ytop [expr {[ucy $NR] - $py + [lindex $btr 1]}]
foreach r [dict keys $arows] { set ytop [expr {max($ytop, [ucy $r] + [lindex $atr 1])}] }

# bottom buses on metal3 under the array, one a net
set busy [dict create]
set k 0
foreach n $nets_all {
    dict set busy $n [expr {$bus_y0 + $k * $bus_pitch + $bus_w / 2}]
    incr k
}
# column tracks on metal2 down to their bus
set busx [dict create]
dict for {key ys} $coltrack {
    lassign $key c n
    set tx [track_x $c $n]
    set by [dict get $busy $n]
    rect m2 [expr {$tx - $tw / 2}] [expr {$by - 60}] [expr {$tx + $tw / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 60}]
    via via2 $tx $by
    dict lappend busx $n $tx
}

# drops on metal4 from each bus to the switch rows' track of its net,
# clear of the rows' metal3 trunks and of each other
set trunks_x [dict values $trunk_x]
set used {}
foreach n $nets_all {
    # vdd has no track above the top row (nfets, rings on vss): the one
    # between the rows
    set ch [expr {$n eq "vdd" ? $swch - 1 : $swch}]
    set ty [track_y $n up $ch]
    lassign [dict get $track_span "$n up $ch"] s0 s1
    set want [expr {($s0 + $s1) / 2}]
    for {set d 0} {$d < 4000} {incr d 10} {
        set ok 0
        foreach x [list [expr {$want + $d}] [expr {$want - $d}]] {
            set ok 1
            foreach t [concat $trunks_x $used] { if {abs($x - $t) < 300} { set ok 0 } }
            if {$ok} break
        }
        if {$ok} break
    }
    lappend used $x
    set by [dict get $busy $n]
    set xs [dict get $busx $n]
    lappend xs $x
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 60}] [expr {$by - $bus_w / 2}] [expr {[tcl::mathfunc::max {*}$xs] + 60}] [expr {$by + $bus_w / 2}]
    via via3 $x $by
    rect m4 [expr {$x - 60}] [expr {$ty - 60}] [expr {$x + 60}] [expr {$by + 60}]
    via via3 $x $ty
    rect m3 [expr {$x - 60}] [expr {$ty - 60}] [expr {$x + 60}] [expr {$ty + 60}]
    via via2 $x $ty
    rect m2 [expr {min($x, $s0) - 40}] [expr {$ty - $tw / 2}] [expr {max($x, $s1) + 40}] [expr {$ty + $tw / 2}]
}
# spines down to the switch rows' a and b tracks (tie switches' sources)
foreach n {a b} xs [list $xa $xb] {
    set ty [track_y $n up $swch]
    lassign [dict get $track_span "$n up $swch"] s0 s1
    rect m4 [expr {$xs - $spine_w / 2}] [expr {$ty - 60}] [expr {$xs + $spine_w / 2}] $ytop
    via via3 $xs $ty
    rect m3 [expr {$xs - 60}] [expr {$ty - 60}] [expr {$xs + 60}] [expr {$ty + 60}]
    via via2 $xs $ty
    rect m2 [expr {min($xs, $s0) - 40}] [expr {$ty - $tw / 2}] [expr {max($xs, $s1) + 40}] [expr {$ty + $tw / 2}]
}

# ports, in the schematic's order, on metal in this cell
proc port_label {net layer x y idx} {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    paint $layer
    label $net c $layer
    port make $idx
}
set idx 1
port_label a metal4 $xa [expr {$ytop - 200}] $idx; incr idx
port_label b metal4 $xb [expr {$ytop - 200}] $idx; incr idx
port_label bot metal3 [lindex [dict get $busx bot] 0] [dict get $busy bot] $idx; incr idx
foreach n {t0 t1 t2 t3 t4 vdd vss} {
    set k [lsearch -inline -glob [dict keys $track_span] "$n *"]
    lassign $k - dir ch
    lassign [dict get $track_span $k] s0 s1
    port_label $n metal2 $s1 [track_y $n $dir $ch] $idx
    incr idx
}

# the unit map, for the matching table
set f [open cap_pair_map.txt w]
for {set r [expr {$NR - 1}]} {$r >= 0} {incr r -1} {
    set line {}
    for {set c 0} {$c < $NC} {incr c} { lappend line [join [site $c $r] ""] }
    puts $f [join $line " "]
}
close $f

puts "cap_pair unit pitch [magic::i2u $px] x [magic::i2u $py] um, $ntr tracks a channel"
select top cell
set bb [box values]
puts [format "cap_pair: %.2f x %.2f um" [magic::i2u [expr {[lindex $bb 2] - [lindex $bb 0]}]] [magic::i2u [expr {[lindex $bb 3] - [lindex $bb 1]}]]]
save cap_pair
gds write cap_pair.gds
quit -noprompt
