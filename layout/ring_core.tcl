# ring core: three latched differential stages over their load capacitors, with the band legs and
# their switches above them in the vdd well. Every device comes from the kit's generators. Wires use
# metal2 tracks along the rows, metal3 trunks across them and metal4 straps along the block, with
# metal5 and topmetal1 at the capacitors. layout/write.tcl sources this from build/layout/ring_core.

cellname rename (UNNAMED) ring_core
snap internal
units microns

source ../../../layout/primitives.tcl

# one row of a stage: the pair's halves outside, the latch's halves at the tile's axis
proc stage_row {tag type l pair latch xc y on op ip in source} {
    set pitch [expr {$l + 0.38}]
    set pair_width [expr {$pair * $pitch + 0.3}]
    set latch_width [expr {$latch * $pitch + 0.3}]
    set la [fet ${tag}la $type 2 $l $latch [expr {$xc - 0.35 - $latch_width}] $y $on $op $source]
    set a [fet ${tag}a $type 2 $l $pair [expr {$xc - 0.35 - $latch_width - 0.6 - $pair_width}] $y $on $ip $source]
    set lb [fet ${tag}lb $type 2 $l $latch [expr {$xc + 0.35}] $y $op $on $source]
    set b [fet ${tag}b $type 2 $l $pair [expr {$xc + 0.35 + $latch_width + 0.6}] $y $op $in $source]
    bridge $on $a $la drain
    bridge $source $a $la source
    bridge $op $b $lb drain
    bridge $source $b $lb source
}

# ring

set tile 24.5
set left 1.0
set width [expr {3 * $tile + 2 * $left}]
set stages {
    {outp outn n1 p1}
    {p1 n1 n2 p2}
    {p2 n2 outp outn}
}

set capy 6.6
# side of the load capacitors (28 fF): each stage node also carries about 88 fF of drawn wiring, and
# this side puts every lock point that the band search picks between 0.5 and 0.7 V
set capside 4.1
set islandy 13.6
set ny {17.4 20.6}
set py {27.0 30.2}
set ringtop 31.7

tie psubdiffcont vss 0.5 [expr {$width - 0.5}] 15.5
tie psubdiffcont vss 0.5 [expr {$width - 0.5}] 23.0
rect nwell 0.2 24.0 [expr {$width - 0.2}] 33.4
tie nsubdiffcont vr 0.5 [expr {$width - 0.5}] 24.8
tie nsubdiffcont vr 0.5 [expr {$width - 0.5}] 32.6

set k 0
foreach stage $stages {
    lassign $stage ip in on op
    set xc [expr {$left + ($k + 0.5) * $tile}]
    incr k

    # each half of the pair beside its half of the latch, mirrored about the tile's axis
    foreach y $ny row {a b} {
        stage_row n$k$row sg13_lv_nmos 0.26 8 2 $xc $y $on $op $ip $in vss
    }
    foreach y $py row {a b} {
        stage_row p$k$row sg13_lv_pmos 0.13 16 4 $xc $y $on $op $ip $in vr
    }

    # trunks, mirrored: latch gate, output, supplies, input, output, supplies
    foreach side {-1 1} out [list $on $op] cross [list $op $on] input [list $ip $in] {
        trunk $cross [expr {$xc + $side * 1.1}] [expr {[lindex $ny 0] - 1.5}] $ringtop
        trunk $out [expr {$xc + $side * 2.0}] [expr {[lindex $ny 0] - 1.5}] $ringtop
        trunk $input [expr {$xc + $side * 4.0}] [expr {[lindex $ny 0] - 1.5}] $ringtop
        trunk $out [expr {$xc + $side * 5.0}] [expr {$islandy - 0.5}] $ringtop
        foreach dx {3.0 6.0} {
            trunk vss [expr {$xc + $side * $dx}] [expr {$capy - 0.6}] 23.3
        }
    }

    # load capacitors under the tile, each reached from its output trunk through topmetal1
    foreach side {-1 1} out [list $on $op] {
        set plate [expr {$capside / 2.0 + 0.6}]
        set cx [expr {$xc + $side * ($plate + 0.6)}]
        box 0 0 0 0
        magic::gencell sg13g2::cap_cmim cl${k}[expr {$side < 0 ? "a" : "b"}] w $capside l $capside doports 0
        select cell cl${k}[expr {$side < 0 ? "a" : "b"}]
        move to [expr {$cx - $plate}]um [expr {$capy - $plate}]um
        select clear
        set ix [expr {$xc + $side * 5.0}]
        cut via3 $ix $islandy
        cut via4 $ix $islandy
        rect metal4 [expr {$ix - 0.3}] [expr {$islandy - 0.3}] [expr {$ix + 0.3}] [expr {$islandy + 0.3}]
        rect metal5 [expr {$ix - 0.9}] [expr {$islandy - 0.9}] [expr {$ix + 0.9}] [expr {$islandy + 0.9}]
        rect via5 [expr {$ix - 0.31}] [expr {$islandy - 0.31}] [expr {$ix + 0.31}] [expr {$islandy + 0.31}]
        rect metal6 [expr {$ix - 0.9}] $capy [expr {$ix + 0.9}] [expr {$islandy + 0.9}]
    }

    # the bottom plates join across the gap between them, where vias may sit
    rect metal5 [expr {$xc - 0.8}] [expr {$capy - 2.0}] [expr {$xc + 0.8}] [expr {$capy + 2.0}]
    cut via4 $xc [expr {$capy - 0.3}]
    cut via4 $xc [expr {$capy + 0.3}]
}

# supply and ground of the ring, and its outputs on equal straps along the three tiles
strap vss $capy 0.5 [expr {$width - 0.5}] 1.0
foreach net {n1 p1 n2 p2 outp outn} y {16.5 17.1 17.7 18.3 18.9 19.5} {
    strap $net $y 0.5 [expr {$width - 0.5}]
}

# rhigh: wide and short, its two heads on metal2 bars from the generator
proc resistor {name w x y top bottom} {
    box 0 0 0 0
    magic::gencell sg13g2::rhigh $name w $w l 0.5 bar 0 guard 1 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to ${x}um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
    set centre [expr {$x + ($x2 - $x1) / 2.0}]
    lappend ::tracks [list $top [expr {$y + 0.49}] [expr {$centre - $w / 2.0 + 0.2}] [expr {$centre + $w / 2.0 - 0.2}]]
    lappend ::tracks [list $bottom [expr {$y - 0.49}] [expr {$centre - $w / 2.0 + 0.2}] [expr {$centre + $w / 2.0 - 0.2}]]
}

# band switches' inverters, the ring's supply capacitor and the leg resistors, between the wells

set top 95.4
tie psubdiffcont vss 0.5 [expr {$width - 0.5}] 35.0
tie psubdiffcont vss 0.5 [expr {$width - 0.5}] 44.0

set inverters {}
foreach band {2 1 0} x {1.0 3.66 6.32} {
    set n [fet mi${band}n sg13_lv_nmos 2 0.5 2 $x 37.6 b${band}n band${band} vss]
    set p [fet mi${band}p sg13_lv_pmos 2 0.5 2 $x 47.8 b${band}n band${band} vdd]
    lassign [dict get $n gate] gy gx1
    track band${band} $gy [expr {$gx1 - 0.6}] $gx1
    lassign [dict get $p gate] gy gx1
    track band${band} $gy [expr {$gx1 - 0.6}] $gx1
    lappend inverters [expr {$x + 1.03}]
}
fet mcv sg13_lv_nmos 2 1 20 9.0 37.6 vss vr vss
resistor rf4 32 37.5 37.6 vdd g4
resistor rf2 16 41.0 41.6 vdd g2
resistor rf1 8 60.0 41.6 vdd g1

# legs and switches in the vdd well, one row of pieces per line
rect nwell 0.2 44.8 [expr {$width - 0.2}] 94.4
foreach y {45.6 65.6 76.0 86.4 93.6} {
    tie nsubdiffcont vdd 0.5 [expr {$width - 0.5}] $y
}

# the inverters' sources join their neighbours' source tracks
track vss 37.1 1.0 9.5
track vdd 47.3 1.0 9.5

fet mf0a sg13_lv_pmos 2 1 47 9.0 47.8 vr iband vdd
set x 1.0
foreach name {mt4 ms4 mt2 ms2 mt1 ms1} w {2 2.08 2 2.08 2 2.08} nf {32 40 16 20 8 10} \
        gate {b2n b2n b1n b1n b0n b0n} source {y4 x4 y2 x2 y1 x1} {
    set piece [fet $name sg13_lv_pmos $w 0.13 $nf $x 51.0 vr $gate $source]
    set x [expr {[dict get $piece right] + 0.6}]
}
foreach y {55.7 61.9} row {a b} {
    set x 1.0
    foreach name {mf4 mf2 mf1} nf {44 22 11} drain {x4 x2 x1} source {g4 g2 g1} {
        set piece [fet $name$row sg13_lv_pmos 5 0.5 $nf $x $y $drain iband $source]
        set x [expr {[dict get $piece right] + 0.6}]
    }
}
fet mc2 sg13_lv_pmos 2 1 40 1.0 67.6 y2 ictl vdd
fet mf0b sg13_lv_pmos 2 1 9 57.1 67.6 vr iband vdd
fet mf0c sg13_lv_pmos 2 1 47 1.0 70.8 vr iband vdd
foreach y {74.0 78.0} row {a b} {
    fet mc4$row sg13_lv_pmos 2 1 40 1.0 $y y4 ictl vdd
    fet mc1$row sg13_lv_pmos 2 1 10 57.1 $y y1 ictl vdd
}
foreach y {81.2 84.4 88.4 91.6} row {a b c d} {
    fet mc$row sg13_lv_pmos 2 1 50 1.0 $y vr ictl vdd
}

# trunks between the wells and up the vdd well
trunk vss 3.0 [expr {$capy - 0.6}] 35.3
foreach x {25.5 50.0 74.9} {
    trunk vss $x [expr {$capy - 0.6}] 44.3
}
foreach x {7.25 10.25} {
    trunk vr $x 24.5 $ringtop
}
foreach x {16.25 19.25 31.75 34.75 40.75 43.75 56.25 59.25 62.0 65.25 68.25} {
    trunk vr $x 24.5 92.4
}
foreach xd $inverters band {2 1 0} {
    trunk band$band [expr {$xd - 0.88}] 38.5 $top
    trunk b${band}n $xd 37.7 [dict get {2 52.6 1 49.9 0 50.5} $band]
    trunk vss [expr {$xd + 0.88}] 34.7 38.0
    trunk vdd [expr {$xd + 0.88}] 45.3 48.0
}
foreach x {13.0 28.0 37.0 71.0} {
    trunk vdd $x 45.3 93.9
}
foreach x {22.0 53.0 66.0} {
    trunk vdd $x 40.5 93.9
}
trunk vdd 46.0 37.5 93.9
trunk ictl 25.0 67.0 $top
trunk ictl 50.5 67.0 93.0
trunk ictl 67.5 73.0 93.0
trunk iband 36.0 48.5 $top
trunk iband 58.0 48.5 93.0
trunk iband 64.0 48.5 93.0
trunk y4 14.0 50.0 79.0
trunk y2 42.2 50.0 68.5
trunk y1 60.2 50.0 79.0
trunk x4 24.0 50.0 63.6
trunk x2 51.5 50.0 63.6
trunk x1 66.7 50.0 63.6
trunk g4 39.2 36.8 62.5
trunk g2 48.0 40.5 62.5
trunk g1 63.0 40.5 62.5
trunk b2n 20.5 48.7 52.6
trunk b1n 45.0 49.3 52.6
trunk b1n 55.0 49.3 52.6
trunk b0n 61.0 49.9 52.6
trunk b0n 67.5 49.9 52.6
foreach net {b2n b1n b0n} y {49.0 49.6 50.2} {
    strap $net $y 1.5 68.0
}

# supply straps over the ties, and the ring's supply along its well
foreach y {15.5 23.0 35.0 44.0} {
    strap vss $y 0.5 [expr {$width - 0.5}] 0.8
}
foreach y {45.6 65.6 76.0 86.4 93.6} {
    strap vdd $y 0.5 [expr {$width - 0.5}] 0.8
}
foreach y {24.8 32.6} {
    strap vr $y 0.5 [expr {$width - 0.5}] 0.8
}

# inner nets by name, for probes in the extracted netlist
name vr metal4 1.0 24.8
foreach net {n1 p1 n2 p2} y {16.5 17.1 17.7 18.3} {
    name $net metal4 1.0 $y
}
foreach net {y4 y2 y1 x4 x2 x1} x {14.0 42.2 60.2 24.0 51.5 66.7} {
    name $net metal3 $x 57.0
}
foreach net {g4 g2 g1} x {39.2 48.0 63.0} {
    name $net metal3 $x 44.8
}
foreach net {b2n b1n b0n} y {49.0 49.6 50.2} {
    name $net metal4 1.6 $y
}

# ports
pin vss metal4 1.0 $capy
pin vdd metal4 1.0 93.6
pin outp metal4 [expr {$width - 1.0}] 18.9
pin outn metal4 [expr {$width - 1.0}] 19.5
pin ictl metal3 25.0 [expr {$top - 0.2}]
pin iband metal3 36.0 [expr {$top - 0.2}]
foreach xd $inverters band {2 1 0} {
    pin band$band metal3 [expr {$xd - 0.88}] [expr {$top - 0.2}]
}
select top cell
