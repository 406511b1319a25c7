# Shared row-and-channel procs for the drawn blocks

# sourced by each block's script (layout/ccii.tcl, ...) after its tables:
# block (the block's name), devices, resistors, capacitors, rows,
# dnw_devices, ports, apart, probes; writes build/layout/$block.gds.
# A block may set any of the pitches below before sourcing this file.

# optional tables, and the wiring pitches in internal units (200 per um)
foreach {name val} {
    apart {} probes {} dnw_devices {} capacitors {}
    track_w 80 track_pitch 160 trunk_w 80 trunk_pitch 200 channel_margin 160
    dnw_margin 200 dnw_space 1100 row_gap 100 stub_max 200 column_gap 600
    cap_stub_w 200 dummy_lmax 10
} {
    if {![info exists $name]} { set $name $val }
}

# ---------------------------------------------------------------------------

snap internal
set here [file normalize [pwd]]
file mkdir build/layout
cd build/layout
proc um {v} { return [expr {int(round($v * 200.0))}] }

foreach {name type d g s W L nf} $devices {
    dict set dev $name [dict create type $type d $d g $g s $s W $W L $L nf $nf]
}

# read back a generated cell
proc mag_rects {cell} {
    set f [open $cell.mag]
    set sect ""
    set r [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> sect]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict lappend r $sect [list $a $b $c $e]
        }
        if {[regexp {FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c e]} {
            dict set r bbox [list $a $b $c $e]
        }
    }
    close $f
    return $r
}

proc gen {cell proc params} {
    load $cell
    box values 0 0 0 0
    set p [dict merge [sky130::${proc}_defaults] $params]
    sky130::${proc}_draw $p
    save $cell
    return [mag_rects $cell]
}

proc grow {r dx dy} {
    lassign $r a b c e
    return [list [expr {$a - $dx}] [expr {$b - $dy}] [expr {$c + $dx}] [expr {$e + $dy}]]
}

# a MOS row cell: stripes and gate pads from its contacts
proc gen_mos {cell type w l nf} {
    set gproc [dict get {pfet sky130_fd_pr__pfet_01v8 nfet sky130_fd_pr__nfet_01v8 nlvt sky130_fd_pr__nfet_01v8_lvt} $type]
    set r [gen $cell $gproc [list w $w l $l nf $nf topc 0 botc 1]]
    set stripes {}
    set pads {}
    foreach c [dict get $r viali] {
        lassign $c a b cc e
        if {$e - $b > $cc - $a} {
            lappend stripes [grow $c 6 12]
        } else {
            lappend pads [grow $c 12 6]
        }
    }
    set stripes [lsort -integer -index 0 $stripes]
    set pads [lsort -integer -index 0 $pads]
    if {[llength $stripes] != $nf + 1 || [llength $pads] != $nf} {
        error "$cell: [llength $stripes] stripes, [llength $pads] pads for nf $nf"
    }
    set ring {}
    foreach k {psubdiffcont nsubdiffcont} {
        if {[dict exists $r $k]} {
            foreach c [dict get $r $k] {
                lassign $c a b cc e
                if {$e - $b > $cc - $a && ($ring eq "" || $a < [lindex $ring 0])} { set ring $c }
            }
        }
    }
    return [dict create bbox [dict get $r bbox] stripes $stripes pads $pads ring $ring]
}

# pins: {net layer rect dir}; dir up goes to the channel above
set cells [dict create]

proc add_group {gname cell info snets gnets ringnet} {
    global cells
    set pins {}
    foreach s [dict get $info stripes] n $snets { lappend pins [list $n m1 $s up] }
    foreach p [dict get $info pads] n $gnets { lappend pins [list $n m1 $p down] }
    dict set cells $gname [dict create cell $cell bbox [dict get $info bbox] pins $pins \
        ring [dict get $info ring] ringnet $ringnet extra {}]
}

proc body_of {type} { return [expr {$type eq "pfet" ? "vdd" : "vss"}] }

# single device: source and drain stripes alternate
proc make_single {name {ring ""}} {
    global dev
    foreach k {type d g s W L nf} { set $k [dict get $dev $name $k] }
    set w [expr {double($W) / $nf}]
    set info [gen_mos ${::block}_$name $type $w $L $nf]
    set sn {}
    for {set i 0} {$i <= $nf} {incr i} { lappend sn [expr {$i % 2 ? $d : $s}] }
    set gn [lrepeat $nf $g]
    if {$ring eq ""} { set ring [body_of $type] }
    add_group $name ${::block}_$name $info $sn $gn $ring
}

# matched pair, fingers as in the schematic; sharing gate and source:
# drains ABBA with the source outside (nf a multiple of 4) or A S B S A
# (nf 2); else units A B B A; a shorted dummy of its own diffusion at each
# end, except on channels longer than dummy_lmax, whose end fingers see no
# edge effect worth a dummy's width
set expand [dict create]
proc make_pair {a b {parts 1}} {
    global dev expand dummy_lmax
    set da [dict get $dev $a]
    set db [dict get $dev $b]
    foreach k {type W L nf} {
        if {[dict get $da $k] ne [dict get $db $k]} { error "$a $b differ in $k" }
    }
    foreach k {type g s L nf} { set $k [dict get $da $k] }
    set w [expr {double([dict get $da W]) / $nf}]
    set nf [expr {$nf / $parts}]
    set A [dict get $da d]
    set B [dict get $db d]
    set rail [body_of $type]
    set ends {}
    if {$L <= $dummy_lmax} {
        set info [gen_mos ${::block}_${a}_${b}_dummy $type $w $L 1]
        add_group "$a $b dummy" ${::block}_${a}_${b}_dummy $info [list $rail $rail] [list $rail] $rail
        set ends [list "$a $b dummy"]
    }
    if {[dict get $da s] ne [dict get $db s] || [dict get $da g] ne [dict get $db g]} {
        # no shared source: units of half the fingers in their own diffusion, A B B A
        set nu [expr {$nf % 2 ? $nf : $nf / 2}]
        foreach x [list $a $b] dx [list $da $db] {
            set sn {}
            for {set i 0} {$i <= $nu} {incr i} { lappend sn [expr {$i % 2 ? [dict get $dx d] : [dict get $dx s]}] }
            set info [gen_mos ${::block}_${x}_unit $type $w $L $nu]
            add_group "$x unit" ${::block}_${x}_unit $info $sn [lrepeat $nu [dict get $dx g]] $rail
        }
        set order [expr {$nf % 2 ? [list "$a unit" "$b unit"] : [list "$a unit" "$b unit" "$b unit" "$a unit"]}]
        dict set expand "$a $b" [concat $ends $order $ends]
        return
    }
    if {$nf % 4 == 0} {
        set sn [list $s]
        for {set k 0} {$k < $nf} {incr k} {
            lappend sn [expr {($k % 4 == 0 || $k % 4 == 3) ? $A : $B}] $s
        }
    } elseif {$nf == 2} {
        set sn [list $A $s $B $s $A]
    } else {
        error "$a $b: nf must be 2 or a multiple of 4"
    }
    set nfc [expr {[llength $sn] - 1}]
    set info [gen_mos ${::block}_${a}_$b $type $w $L $nfc]
    add_group "$a $b" ${::block}_${a}_$b $info $sn [lrepeat $nfc $g] $rail
    dict set expand "$a $b" [concat $ends [list "$a $b"] $ends]
}

# generate the devices
foreach row $rows {
    foreach item $row {
        if {$item eq "DNW" || [lsearch $capacitors $item] >= 0} continue
        if {[llength $item] > 1} {
            if {![dict exists $expand [lrange $item 0 1]]} { make_pair {*}$item }
        } else {
            make_single $item
        }
    }
}
foreach name $dnw_devices { make_single $name [dict get $dev $name s] }

# resistor arrays: consecutive resistors of one size share an array
set resarrays {}
set cur {}
foreach {name top bot w l} $resistors {
    if {$cur ne "" && ([lindex $cur 3] != $w || [lindex $cur 4] != $l)} {
        lappend resarrays $cur
        set cur {}
    }
    lappend cur $name $top $bot $w $l
}
if {$cur ne ""} { lappend resarrays $cur }
set resgroups {}
set k 0
foreach arr $resarrays {
    set rw [lindex $arr 3]
    set rl [lindex $arr 4]
    set suffix [string map {. p} [format %.2f $rw]]
    set r [gen ${::block}_res$k sky130_fd_pr__res_high_po_$suffix [list w $rw l $rl nx [expr {[llength $arr] / 5}]]]
    set tops {}
    set bots {}
    foreach c [dict get $r viali] {
        if {[lindex $c 1] > 0} { lappend tops [grow $c 6 12] } else { lappend bots [grow $c 6 12] }
    }
    set tops [lsort -integer -index 0 $tops]
    set bots [lsort -integer -index 0 $bots]
    set pins {}
    foreach {name top bot w l} $arr t $tops bt $bots {
        lappend pins [list $top m1 $t up] [list $bot m1 $bt down]
    }
    set ring {}
    foreach c [dict get $r psubdiffcont] {
        lassign $c a b cc e
        if {$e - $b > $cc - $a && ($ring eq "" || $a < [lindex $ring 0])} { set ring $c }
    }
    dict set cells RES$k [dict create cell ${::block}_res$k bbox [dict get $r bbox] pins $pins ring $ring ringnet vss extra {}]
    lappend resgroups RES$k
    incr k
}

# capacitors, top plate on metal4 over the plate, bottom plate by the via3 column;
# one named in rows stands in that row and wires down to the channel below it,
# the others lie over the column
set capnames [lmap {n t b w l} $capacitors {set n}]
set rowcaps {}
foreach row $rows { foreach item $row { if {[lsearch -exact $capnames $item] >= 0} { lappend rowcaps $item } } }
set colcaps {}
foreach cn $capnames { if {[lsearch -exact $rowcaps $cn] < 0} { lappend colcaps $cn } }
if {[llength $colcaps] > 2} { error "two capacitors at most over the column" }
set capdir down
foreach {name top bot w l} $capacitors {
    set r [gen ${::block}_$name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    set plate [lindex [dict get $r mimcapcontact] 0]
    set bvia [lindex [dict get $r via3] 0]
    # the generator's box leaves out the bottom plate's via column;
    # 2 um above and below the plate keep the channel's vias clear of it
    set bb [dict get $r bbox]
    foreach c [dict get $r metal3] {
        lassign $c x0 y0 x1 y1
        set bb [list [expr {min([lindex $bb 0], $x0 - 200)}] [expr {min([lindex $bb 1], $y0 - 400)}] [expr {max([lindex $bb 2], $x1 + 200)}] [expr {max([lindex $bb 3], $y1 + 400)}]]
    }
    set dir [expr {[lsearch -exact $rowcaps $name] >= 0 ? "down" : $capdir}]
    dict set cells $name [dict create cell ${::block}_$name bbox $bb \
        pins [list [list $top m4 $plate $dir] [list $bot m4 [grow $bvia 16 16] $dir]] ring {} ringnet {} extra {}]
    if {[lsearch -exact $rowcaps $name] < 0} { set capdir up }
}

# ---------------------------------------------------------------------------
# placement

load $block
proc place {gname x y} {
    global cells
    set c [dict get $cells $gname]
    box values 0 0 0 0
    getcell [dict get $c cell] child 0 0 parent $x $y
    dict set cells $gname at [list $x $y]
}
proc shift {r x y} {
    lassign $r a b c e
    return [list [expr {$a + $x}] [expr {$b + $y}] [expr {$c + $x}] [expr {$e + $y}]]
}
proc bw {gname} { global cells; lassign [dict get $cells $gname bbox] a b c e; return [expr {$c - $a}] }
proc bh {gname} { global cells; lassign [dict get $cells $gname bbox] a b c e; return [expr {$e - $b}] }

# rows: groups abut so their guard rings merge; x relative to the row start
set rowitems {}
set rowh {}
set roww {}
foreach row $rows {
    set items {}
    set x 0
    set h 0
    foreach item $row {
        if {$item eq "DNW"} {
            # one deep n-well, two p-well holes, devices side by side
            set hole 206
            set x [expr {$x + $dnw_space}]
            set dx0 [expr {$x + 80}]
            set cx [expr {$dx0 + $hole + $dnw_margin}]
            set parts {}
            set hmax 0
            foreach name $dnw_devices {
                lappend parts [list $name $cx]
                set cx [expr {$cx + [bw $name] + $dnw_margin}]
                set hmax [expr {max($hmax, [bh $name])}]
                if {$name ne [lindex $dnw_devices end]} {
                    lappend parts [list SPLIT $cx]
                    set cx [expr {$cx + 286 + $dnw_margin}]
                }
            }
            set dx1 [expr {$cx + $hole}]
            set dh [expr {$hmax + 2 * ($hole + $dnw_margin)}]
            lappend items [list DNW $dx0 $dx1 $dh $parts]
            set x [expr {$dx1 + 80 + $dnw_space}]
            set h [expr {max($h, $dh + 160)}]
            continue
        }
        set gs [expr {[llength $item] > 1 ? [dict get $expand [lrange $item 0 1]] : [list $item]}]
        foreach g $gs {
            lappend items [list $g $x]
            set x [expr {$x + [bw $g] + $row_gap}]
            set h [expr {max($h, [bh $g])}]
        }
    }
    lappend rowitems $items
    lappend rowh $h
    lappend roww $x
}

# pins of a row with relative positions, for the channel census
proc group_pins {gname} {
    global cells
    set c [dict get $cells $gname]
    set pins [dict get $c pins]
    if {[dict get $c ring] ne ""} {
        lappend pins [list [dict get $c ringnet] ring [dict get $c ring] up]
    }
    return $pins
}

# channel census: channel i lies below row i; the last is above the top row
set nrows [llength $rows]
set chan_up {}
set chan_dn {}
for {set i 0} {$i <= $nrows} {incr i} { lappend chan_up {}; lappend chan_dn {} }
proc addnet {listvar i net} {
    upvar $listvar l
    set cur [lindex $l $i]
    if {[lsearch -exact $cur $net] < 0} { lappend cur $net }
    lset l $i $cur
}
set ri 0
foreach items $rowitems {
    foreach it $items {
        set names [expr {[lindex $it 0] eq "DNW" ? [lmap p [lindex $it 4] {lindex $p 0}] : [list [lindex $it 0]]}]
        foreach g $names {
            if {$g eq "SPLIT"} continue
            foreach p [group_pins $g] {
                if {[lindex $p 3] eq "down"} { addnet chan_dn $ri [lindex $p 0] } else { addnet chan_up [expr {$ri + 1}] [lindex $p 0] }
            }
        }
        if {[lindex $it 0] eq "DNW"} { addnet chan_up [expr {$ri + 1}] vdd }
    }
    incr ri
}
# the resistor column left of the rows: tops rise, bottoms fall
foreach rg $resgroups {
    foreach p [dict get $cells $rg pins] {
        if {[lindex $p 3] eq "up"} { addnet chan_up $nrows [lindex $p 0] } else { addnet chan_dn 0 [lindex $p 0] }
    }
}
foreach cn $colcaps {
    foreach p [dict get $cells $cn pins] {
        if {[lindex $p 3] eq "up"} { addnet chan_up $nrows [lindex $p 0] } else { addnet chan_dn 0 [lindex $p 0] }
    }
}
addnet chan_up $nrows vss

# channel heights and track heights (relative to the channel bottom);
# the first net of apart takes the lowest track, the second the highest
proc spread {nets} {
    global apart
    lassign $apart lo hi
    set mid [lsearch -all -inline -not -regexp $nets "^($lo|$hi)\$"]
    set out {}
    if {[lsearch -exact $nets $lo] >= 0} { lappend out $lo }
    set out [concat $out $mid]
    if {[lsearch -exact $nets $hi] >= 0} { lappend out $hi }
    return $out
}
set chan_h {}
set track_rel {}
for {set i 0} {$i <= $nrows} {incr i} {
    lset chan_up $i [spread [lindex $chan_up $i]]
    lset chan_dn $i [spread [lindex $chan_dn $i]]
    set y $channel_margin
    set t [dict create]
    foreach n [lindex $chan_up $i] { dict set t up,$n [expr {$y + $track_w / 2}]; incr y $track_pitch }
    incr y $track_pitch
    foreach n [lindex $chan_dn $i] { dict set t dn,$n [expr {$y + $track_w / 2}]; incr y $track_pitch }
    incr y $channel_margin
    # deep n-well to the pfets' n-well, 4.5 um
    if {$i == 1 && [llength $dnw_devices] > 0} { set y [expr {max($y, 1200)}] }
    lappend chan_h $y
    lappend track_rel $t
}

# trunks: nets in more than one channel
set netchans [dict create]
for {set i 0} {$i <= $nrows} {incr i} {
    foreach n [concat [lindex $chan_up $i] [lindex $chan_dn $i]] {
        if {![dict exists $netchans $n] || [lsearch [dict get $netchans $n] $i] < 0} { dict lappend netchans $n $i }
    }
}
set trunks {}
dict for {n chs} $netchans { if {[llength $chs] > 1} { lappend trunks $n } }
set x0 400

# vertical positions
set y 0
set chan_y {}
set row_y {}
for {set i 0} {$i < $nrows} {incr i} {
    lappend chan_y $y
    set y [expr {$y + [lindex $chan_h $i]}]
    lappend row_y $y
    set y [expr {$y + [lindex $rowh $i]}]
}
set col_y [lindex $chan_h 0]
set col_x $x0
set xr $col_x
set coltop $col_y
foreach rg $resgroups {
    set xr [expr {$xr + [bw $rg] + $column_gap}]
    set coltop [expr {max($coltop, $col_y + [bh $rg])}]
}
set caph 0
foreach cn $colcaps {
    set xr [expr {max($xr, $col_x + [bw $cn] + $column_gap)}]
    incr caph [bh $cn]
}
set coltop [expr {max($coltop, $col_y + $caph)}]
lappend chan_y [expr {max($y, $coltop)}]

# place rows
set allpins {}
proc collect {gname chup chdn} {
    global cells allpins
    lassign [dict get $cells $gname at] x y
    foreach p [group_pins $gname] {
        lassign $p n layer r dir
        lappend allpins [list $n $layer [shift $r $x $y] $dir [expr {$dir eq "up" ? $chup : $chdn}]]
    }
}
set ri 0
foreach items $rowitems {
    set yb [lindex $row_y $ri]
    foreach it $items {
        if {[lindex $it 0] eq "DNW"} {
            lassign $it - dx0 dx1 dh parts
            set ax [expr {$xr + $dx0}]
            set bx [expr {$xr + $dx1}]
            set by [expr {$yb + 80}]
            box values $ax $by $bx [expr {$by + $dh}]
            sky130::deep_nwell_draw
            foreach part $parts {
                lassign $part name cx
                if {$name eq "SPLIT"} {
                    box values [expr {$xr + $cx}] [expr {$by - 80}] [expr {$xr + $cx + 286}] [expr {$by + $dh + 80}]
                    paint nwell
                    continue
                }
                lassign [dict get $cells $name bbox] a b c e
                place $name [expr {$xr + $cx - $a}] [expr {$by + 206 + $dnw_margin - $b}]
                collect $name [expr {$ri + 1}] $ri
            }
            # n-well ring to vdd at its left side
            set rx [expr {$ax - 6}]
            set ry [expr {$by + $dh - 300}]
            lappend allpins [list vdd ring [list [expr {$rx - 17}] [expr {$ry - 17}] [expr {$rx + 17}] [expr {$ry + 17}]] up [expr {$ri + 1}]]
            continue
        }
        lassign $it g x
        lassign [dict get $cells $g bbox] a b c e
        place $g [expr {$xr + $x - $a}] [expr {$yb - $b}]
        collect $g [expr {$ri + 1}] $ri
    }
    incr ri
}
# the column
set cx $col_x
foreach rg $resgroups {
    lassign [dict get $cells $rg bbox] a b c e
    place $rg [expr {$cx - $a}] [expr {$col_y - $b}]
    collect $rg $nrows 0
    set cx [expr {$cx + [bw $rg] + $column_gap}]
}
# capacitors over the column: the first at its foot (wired down), the
# second at its head (wired up); none, one or two
foreach cn $colcaps {
    set cy [expr {$cn eq [lindex $colcaps 0] ? $col_y : $coltop - [bh $cn]}]
    lassign [dict get $cells $cn bbox] a b c e
    place $cn [expr {$col_x - $a}] [expr {$cy - $b}]
    collect $cn $nrows 0
}

# trunks run over the rows at the median of their net's pins, one pitch
# apart, clear of the capacitors' metal3 (a row's capacitor only for the
# trunks that cross its row)
set keepout {}
foreach cn $capnames {
    lassign [dict get $cells $cn at] x y
    lassign [dict get $cells $cn bbox] a b c e
    set crow -1
    for {set i 0} {$i < $nrows} {incr i} { if {[lsearch -exact [lindex $rows $i] $cn] >= 0} { set crow $i } }
    lappend keepout [list [expr {$x + $a - 400}] [expr {$x + $c + 400}] $crow]
}
set trunk_x [dict create]
set taken {}
foreach n [lsort -command {apply {{a b} {
        global netchans
        expr {[llength [dict get $netchans $b]] - [llength [dict get $netchans $a]]}}}} $trunks] {
    set xs {}
    foreach p $allpins {
        if {[lindex $p 0] eq $n} { lassign [lindex $p 2] a b c e; lappend xs [expr {($a + $c) / 2}] }
    }
    set xs [lsort -integer $xs]
    set want [expr {int(round([lindex $xs [expr {[llength $xs] / 2}]] / double($trunk_pitch)))}]
    for {set d 0} {$d < 2000} {incr d} {
        foreach k [list [expr {$want + $d}] [expr {$want - $d}]] {
            set x [expr {$k * $trunk_pitch}]
            if {$k < 1 || [lsearch $taken $k] >= 0} continue
            set ok 1
            set chs [lsort -integer [dict get $netchans $n]]
            foreach r $keepout {
                lassign $r ka kb crow
                if {$crow >= 0 && ([lindex $chs 0] > $crow || [lindex $chs end] <= $crow)} continue
                if {$x > $ka && $x < $kb} { set ok 0 }
            }
            if {$ok} break
        }
        if {$ok && [lsearch $taken $k] < 0 && $k >= 1} break
    }
    lappend taken $k
    dict set trunk_x $n [expr {$k * $trunk_pitch}]
}

# ---------------------------------------------------------------------------
# wiring

proc rect {layer a b c e} { box values $a $b $c $e; paint $layer }
proc via {kind x y} {
    set h [dict get {via1 26 via2 28 via3 32 mcon 17} $kind]
    box values [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    if {$kind eq "mcon"} { sky130::mcon_draw vert } else { sky130::${kind}_draw }
}

# track extents
set track_span [dict create]
proc track_y {net dir ch} {
    global chan_y track_rel
    set key [expr {$dir eq "up" ? "up" : "dn"}],$net
    return [expr {[lindex $chan_y $ch] + [dict get [lindex $track_rel $ch] $key]}]
}
proc extend {net dir ch x} {
    global track_span
    set k "$net $dir $ch"
    if {[dict exists $track_span $k]} {
        lassign [dict get $track_span $k] a b
        dict set track_span $k [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set track_span $k [list $x $x]
    }
}

foreach p $allpins {
    lassign $p net layer r dir ch
    lassign $r a b c e
    set ty [track_y $net $dir $ch]
    set cx [expr {($a + $c) / 2}]
    switch $layer {
        m1 {
            # stubs stay narrow: wide metal1 needs more space
            set hw [expr {min(($c - $a) / 2, $stub_max / 2)}]
            set sa [expr {$cx - $hw}]
            set sc [expr {$cx + $hw}]
            if {$dir eq "up"} { rect m1 $sa $b $sc [expr {$ty + 30}] } else { rect m1 $sa [expr {$ty - 30}] $sc $e }
            via via1 $cx $ty
        }
        ring {
            set cy [expr {($b + $e) / 2}]
            if {$e - $b > 400} { set cy [expr {$e - 200}] }
            via mcon $cx $cy
            rect m1 [expr {$cx - 23}] $cy [expr {$cx + 23}] [expr {$ty + 30}]
            via via1 $cx $ty
        }
        m4 {
            set cx [expr {$a + $cap_stub_w / 2 + 40}]
            if {$dir eq "up"} {
                rect m4 [expr {$cx - $cap_stub_w / 2}] [expr {($b + $e) / 2}] [expr {$cx + $cap_stub_w / 2}] [expr {$ty + 60}]
            } else {
                rect m4 [expr {$cx - $cap_stub_w / 2}] [expr {$ty - 60}] [expr {$cx + $cap_stub_w / 2}] [expr {($b + $e) / 2}]
            }
            via via3 $cx $ty
            via via2 $cx $ty
            rect m3 [expr {$cx - 60}] [expr {$ty - 60}] [expr {$cx + 60}] [expr {$ty + 60}]
        }
    }
    extend $net $dir $ch $cx
}

# tracks, trunks and their vias
set trunk_span [dict create]
dict for {k span} $track_span {
    lassign $k net dir ch
    lassign $span a b
    set ty [track_y $net $dir $ch]
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        set a [expr {min($a, $tx)}]
        set b [expr {max($b, $tx)}]
        via via2 $tx $ty
        if {[dict exists $trunk_span $net]} {
            lassign [dict get $trunk_span $net] lo hi
            dict set trunk_span $net [list [expr {min($lo, $ty)}] [expr {max($hi, $ty)}]]
        } else {
            dict set trunk_span $net [list $ty $ty]
        }
    }
    rect m2 [expr {$a - 40}] [expr {$ty - $track_w / 2}] [expr {$b + 40}] [expr {$ty + $track_w / 2}]
}
dict for {net span} $trunk_span {
    lassign $span lo hi
    set tx [dict get $trunk_x $net]
    rect m3 [expr {$tx - $trunk_w / 2}] [expr {$lo - 60}] [expr {$tx + $trunk_w / 2}] [expr {$hi + 60}]
}

# port and probe labels on the first track of each net
set idx 1
foreach net [concat $ports $probes] {
    set k [lsearch -inline -glob [dict keys $track_span] "$net *"]
    lassign $k - dir ch
    lassign [dict get $track_span $k] a b
    set ty [track_y $net $dir $ch]
    box values [expr {$b - 20}] [expr {$ty - 20}] [expr {$b + 20}] [expr {$ty + 20}]
    label $net c metal2
    if {[lsearch $ports $net] >= 0} {
        port make $idx
        incr idx
    }
}

select top cell
set bb [box values]
puts "$block: [format %.2f [magic::i2u [expr {[lindex $bb 2] - [lindex $bb 0]}]]] x [format %.2f [magic::i2u [expr {[lindex $bb 3] - [lindex $bb 1]}]]] um"
save $block
gds write $block.gds
quit -noprompt
