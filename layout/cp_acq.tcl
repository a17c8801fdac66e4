# CP_h: the sink array at the bottom, the servo's nmos loads and the nmos switches above it, the
# pmos switches, the servo's pmos loads and the source array over them, and along the top the
# compensation resistor beside the two pmos pairs in their own wells. Wires use metal2 tracks along
# the rows, metal3 trunks across them and metal4 straps along the block; nets that join the lower
# and upper halves of the servo and the buffer run in a column of trunks at the east edge.
# layout/write.tcl sources this from build/layout/cp_acq.

cellname rename (UNNAMED) cp_acq
snap internal
units microns

source ../../../layout/primitives.tcl

# a device whose diffusion starts at (x, base), gate contact on top only; every strip is carried
# down in metal1 past the diffusion to the drain track (upper) or the source track (lower), or the
# other way round with flip. Unlike fet, this keeps the vias clear of the gate bar at any width.
proc piece {name type w l nf x base drain gate source {flip 0}} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf conn_gates 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3}]
    set under [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.18}]
    move to [expr {$x + $width / 2.0 - ($x2 - $x1) / 2.0}]um [expr {$base - $under}]um
    select clear

    set upper [expr {$base - 0.4}]
    set lower [expr {$base - 0.95}]
    set yd [expr {$flip ? $lower : $upper}]
    set ys [expr {$flip ? $upper : $lower}]
    set first [expr {$x + 0.15}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        set level [expr {$k % 2 ? $yd : $ys}]
        rect metal1 [expr {$sx - 0.13}] [expr {$level - 0.15}] [expr {$sx + 0.13}] [expr {$base + 0.2}]
        cut via1 $sx $level
    }
    set gy [expr {$base + $w + 0.22}]
    rect metal1 [expr {$first + 0.5 * $pitch - 0.16}] [expr {$gy - 0.105}] \
        [expr {$first + ($nf - 0.5) * $pitch + 0.16}] [expr {$gy + 0.105}]
    for {set k 0} {$k < $nf} {incr k 2} {
        cut via1 [expr {$first + ($k + 0.5) * $pitch}] $gy
    }
    set last [expr {$nf % 2 ? $nf : $nf - 1}]
    set d [list $yd [expr {$first + $pitch - 0.15}] [expr {$first + $last * $pitch + 0.15}]]
    set s [list $ys [expr {$first - 0.15}] [expr {$first + ($nf - $nf % 2) * $pitch + 0.15}]]
    set g [list $gy [expr {$first + 0.5 * $pitch - 0.15}] [expr {$first + ($nf - 0.5) * $pitch + 0.15}]]
    track $drain {*}$d
    track $source {*}$s
    track $gate {*}$g
    return [dict create left $x right [expr {$x + $width}] drain $d source $s gate $g \
        xd [expr {$first + $pitch}] xs $first xg [expr {$first + 0.5 * $pitch}]]
}

# dummy: its three tracks across the whole piece, so that one trunk shorts them to the rail
proc dummy {name type w l nf x base rail} {
    set p [piece $name $type $w $l $nf $x $base $rail $rail $rail]
    foreach key {drain source gate} {
        track $rail [lindex [dict get $p $key] 0] $x [dict get $p right]
    }
    return $p
}

# trunk between two levels, with room for a via at each end
proc span {net x ya yb} {
    set y1 [expr {min($ya, $yb) - 0.2}]
    trunk $net $x $y1 [expr {max(max($ya, $yb) + 0.2, $y1 + 0.5)}]
}

# gate track carried into the gap left of a piece, for a trunk there
proc gate_left {p net} {
    lassign [dict get $p gate] gy gx1
    track $net $gy [expr {[dict get $p left] - 0.7}] $gx1
    return [expr {[dict get $p left] - 0.45}]
}

# source track carried into the gap right of a piece
proc source_right {p net} {
    lassign [dict get $p source] sy - sx2
    track $net $sy $sx2 [expr {[dict get $p right] + 0.7}]
    return [expr {[dict get $p right] + 0.45}]
}

proc gate_of {p} { lindex [dict get $p gate] 0 }
proc drain_of {p} { lindex [dict get $p drain] 0 }
proc source_of {p} { lindex [dict get $p source] 0 }

# straps wait for the end, when every trunk that they cross is down
set straps {}
proc later {net y x1 x2} {
    lappend ::straps [list $net $y $x1 $x2]
}

set width 108.6
set column {vbp sea seb sec sdc bdp vidle vcp vrep vcz sda sdb bdn vbpt}
proc east {net} {
    expr {99.6 + 0.6 * [lsearch $::column $net]}
}

# a row of servo loads: single-finger mirrors side by side in pairs between dummies, then the
# buffer's mirror (its diode and its output) between dummies of its own
proc load_row {kind type l pitch base rail loads pairs buffer} {
    set x 1.0
    set dummies [list [dummy ${kind}load_d0 $type 1.0 $l 1 $x $base $rail]]
    set pieces {}
    foreach load $loads {
        set x [expr {$x + $pitch}]
        lassign $load name drain gate
        lappend pieces [piece M$name $type 1.0 $l 1 $x $base $drain $gate $rail]
    }
    lappend dummies [dummy ${kind}load_d1 $type 1.0 $l 1 [expr {$x + $pitch}] $base $rail]
    foreach k {0 2 4} net $pairs {
        set a [lindex $pieces $k]
        set b [lindex $pieces [expr {$k + 1}]]
        track $net [gate_of $a] [dict get $a left] [dict get $b right]
    }
    lassign $buffer x w bl step diode first second
    lappend dummies [dummy ${kind}buf_d0 $type $w $bl 1 $x $base $rail]
    lappend pieces [piece M$first $type $w $bl 1 [expr {$x + $step}] $base $diode $diode $rail]
    lappend pieces [piece M$second $type $w $bl 1 [expr {$x + 2 * $step}] $base vidle $diode $rail]
    lappend dummies [dummy ${kind}buf_d1 $type $w $bl 1 [expr {$x + 3 * $step}] $base $rail]
    lappend loads [list $first $diode $diode] [list $second vidle $diode]
    track $diode [gate_of [lindex $pieces 6]] [dict get [lindex $pieces 6] left] \
        [dict get [lindex $pieces 7] right]
    track $rail [expr {$base - 0.95}] 1.0 [dict get [lindex $dummies end] right]
    return [list $pieces $dummies $loads]
}

# each load's drain to its slot, a diode's also to its gate
proc wire_slots {pieces loads slots} {
    foreach p $pieces load $loads {
        lassign $load name drain gate
        if {$drain eq $gate} {
            span $drain [dict get $p xd] [drain_of $p] [gate_of $p]
        }
        span $drain [dict get $p xd] [drain_of $p] [dict get $slots $drain]
    }
    foreach {net slot} $slots {
        later $net $slot 3.5 [expr {[east $net] + 0.3}]
    }
}

# ties and wells

set step 5.88
set pitch 3.48
set sink_east [expr {1.0 + 14 * $step + 6.08}]
set source_east [expr {1.0 + 22 * $pitch + 3.68}]
foreach y {2.0 8.6 15.2 21.8} {
    tie psubdiffcont vss 0.6 [expr {$sink_east + 0.4}] $y
}
tie psubdiffcont vss 0.6 98.0 26.25
rect nwell 0.6 31.6 68.0 38.2
tie nsubdiffcont vdd 1.0 67.6 37.3
rect nwell 0.6 37.2 56.0 42.0
foreach y {41.8 48.4 55.0} {
    tie nsubdiffcont vdd 0.6 [expr {$source_east + 0.4}] $y
}
rect nwell 0.2 41.2 [expr {$source_east + 0.8}] 55.6

# sink array: common centroid, every device point-symmetric about the middle and the odd ones
# beside it, a dummy column at each end. Odd rows sit 0.6 um east, so that the drain trunks of a
# row pair never share an x.

set sinks {
    {rn xdn xun btn rn net rn xdn xun rn btn rn xdn}
    {rn xun xdn rn rn ref net btn xun xdn rn rn xun}
    {btn rn xdn xun rn tbn ref net rn btn xdn xun rn}
    {rn xun xdn btn rn net sel stn rn xun xdn rn btn}
    {xun rn rn xdn xun btn net ref rn rn xdn xun rn}
    {xdn rn btn rn xun xdn rn net rn btn xun xdn rn}
}
set sink_drain {rn nrd xun nud xdn ndd btn bsn net nnd ref ibias sel nref4 tbn vbpt stn ssn}
set sink_nets {ibias nref4 vbpt ssn nnd nud ndd nrd bsn}
set sink_slots {}
for {set r 0} {$r < 6} {incr r} {
    set pair [expr {$r / 2}]
    set tie_y [expr {2.0 + 6.6 * $pair}]
    set base [expr {$tie_y + 1.55 + 3.0 * ($r % 2)}]
    set shift [expr {0.6 * ($r % 2)}]
    set row [lindex $sinks $r]
    for {set c 0} {$c < 15} {incr c} {
        set x [expr {1.0 + $shift + $c * $step}]
        if {$c == 0 || $c == 14} {
            dummy sink${r}d$c sg13_lv_nmos 1.2 4.8 1 $x $base vss
            continue
        }
        set net [dict get $sink_drain [lindex $row [expr {$c - 1}]]]
        set p [piece sink${r}u$c sg13_lv_nmos 1.2 4.8 1 $x $base $net ibias vss]
        set slot [expr {$tie_y + 0.6 + 0.6 * [lsearch $sink_nets $net]}]
        span $net [dict get $p xd] [drain_of $p] $slot
        dict set sink_slots $pair $net $slot
    }
    track vss [expr {$base - 0.95}] [expr {1.0 + $shift}] [expr {1.0 + $shift + 14 * $step + 5.48}]
    track ibias [expr {$base + 1.42}] [expr {1.0 + $shift + $step + 2.49}] \
        [expr {1.0 + $shift + 13 * $step + 2.99}]
}
foreach x [list 4.0 [expr {1.0 + 14 * $step + 3.0}]] {
    trunk vss $x 0.4 22.0
}
dict for {pair nets} $sink_slots {
    dict for {net slot} $nets {
        set to $sink_east
        if {$net eq "vbpt"} { set to [expr {[east vbpt] + 0.3}] }
        if {$net eq "bsn"} { set to 91.2 }
        later $net $slot 0.6 $to
    }
}

# servo's nmos loads: l = 8 um, one finger each, so each mirror is a side-by-side pair; the row is
# mirrored about its middle (sea's mirror against seb's) with a dummy at each end. The buffer's
# nmos mirror beside it, side by side between dummies.

set load_base 23.4
set loads {
    {sle sea sea} {soe vbp sea} {slc sdc sdc} {soc vbp sdc} {sof sec seb} {slf seb seb}
}
lassign [load_row n sg13_lv_nmos 8.0 9.08 $load_base vss $loads {sea sdc seb} {74.0 2.0 2.0 3.08 bdp bl3 bl4}] \
    load_pieces load_dummies loads

span vss 3.0 21.8 [gate_of [lindex $load_dummies 0]]
foreach p [lrange $load_dummies 1 end] {
    span vss [dict get $p xg] 21.8 26.25
}
set load_slots {sea 21.6 seb 22.2 sec 22.8 sdc 23.4 vbp 24.0 bdp 24.6 vidle 25.2}
wire_slots $load_pieces $loads $load_slots

# logic: each pmos straight above its nmos, gates on one trunk

set nmos_base 27.8
set pmos_base 33.6
set logic {
    {Minsn Minsp nsel nselb nselb vss 0.5 1.0 1 0}
    {Mselsw {} nselb ibias {} nref4 1.0 {} 1 0}
    {Mgun1 Mgup1 up upbi upbi gux 1.5 1.5 2 0}
    {Mgun2 Mgup2 en gux upbi vss 1.5 1.5 2 1}
    {Mguin Mguip upbi upi upi vss 1.0 2.0 2 0}
    {Mgdn1 Mgdp1 dn dnbi dnbi gdx 1.5 1.5 2 0}
    {Mgdn2 Mgdp2 en gdx dnbi vss 1.5 1.5 2 1}
    {Mgdin Mgdip dnbi dni dni vss 1.0 2.0 2 0}
}
set x 2.0
set logic_pieces {}
foreach gate $logic {
    lassign $gate nmos pmos input nmos_drain pmos_drain nmos_source nmos_w pmos_w fingers flip
    set n [piece $nmos sg13_lv_nmos $nmos_w 0.13 $fingers $x $nmos_base $nmos_drain $input $nmos_source $flip]
    set gx [gate_left $n $input]
    set p {}
    if {$pmos ne ""} {
        set p [piece $pmos sg13_lv_pmos $pmos_w 0.13 $fingers $x $pmos_base $pmos_drain $input vdd]
        gate_left $p $input
        span $input $gx [gate_of $n] [gate_of $p]
        span vdd [source_right $p vdd] [source_of $p] 37.3
    } else {
        span $input $gx [gate_of $n] 30.6
    }
    if {$nmos_source eq "vss" && $flip} {
        lassign [dict get $n source] sy - sx2
        track vss $sy $sx2 [expr {[dict get $n right] + 0.7}]
        span vss [expr {[dict get $n right] + 0.45}] $sy 26.25
    } elseif {$nmos_source eq "vss"} {
        span vss [source_right $n vss] [source_of $n] 26.25
    }
    lappend logic_pieces [dict create n $n p $p gx $gx]
    set x [expr {[dict get $n right] + 1.6}]
}
proc logic_piece {k key} {
    dict get [lindex $::logic_pieces $k] $key
}

# nand stacks
foreach k {2 5} net {gux gdx} {
    set a [logic_piece $k n]
    track $net [source_of $a] [dict get $a left] [lindex [dict get [logic_piece [expr {$k + 1}] n] drain] 2]
}

# outputs
foreach k {0 2 4 5 7} net {nselb upbi upi dnbi dni} {
    set n [logic_piece $k n]
    span $net [dict get $n xd] [drain_of $n] [expr {$pmos_base - 0.4}]
}
foreach k {3 6} net {upbi dnbi} slot {31.4 32.6} {
    set p [logic_piece $k p]
    span $net [dict get $p xd] [drain_of $p] $slot
}

# select switch and inputs from the south edge
set select_switch [logic_piece 1 n]
span ibias [dict get $select_switch xd] 0.2 [drain_of $select_switch]
span nref4 [source_right $select_switch nref4] [source_of $select_switch] 9.8
span nsel 1.55 0.2 [gate_of [logic_piece 0 p]]
span en [logic_piece 3 gx] 0.2 36.2
span en [logic_piece 6 gx] 29.0 36.2
later nselb 30.0 2.4 [expr {[logic_piece 1 gx] + 0.3}]
later up 35.0 0.0 [expr {[logic_piece 2 gx] + 0.3}]
later dn 34.0 0.0 [expr {[logic_piece 5 gx] + 0.3}]
later en 36.2 [expr {[logic_piece 3 gx] - 0.3}] [expr {[logic_piece 6 gx] + 0.3}]

# steering pair: common centroid, each switch in two half-width fingers, dummy A B B A dummy, the
# pair's source trunk between the two Bs
proc steer {tag type half x base rail source a b} {
    lassign $a a_name a_drain a_gate
    lassign $b b_name b_drain b_gate
    set pieces {}
    set d0 [dummy ${tag}d0 $type $half 0.13 1 $x $base $rail]
    foreach name [list ${a_name}_a ${b_name}_a ${b_name}_b ${a_name}_b] \
            drain [list $a_drain $b_drain $b_drain $a_drain] \
            gate [list $a_gate $b_gate $b_gate $a_gate] dx {1.81 3.62 6.03 7.84} {
        lappend pieces [piece $name $type $half 0.13 1 [expr {$x + $dx}] $base $drain $gate $source]
    }
    set d1 [dummy ${tag}d1 $type $half 0.13 1 [expr {$x + 9.65}] $base $rail]
    track $source [source_of $d0] [expr {$x + 1.66}] [expr {$x + 8.75}]
    return [list $d0 $pieces $d1]
}

# steering pairs, the pmos ones placed so that their source trunks pass between the source
# array's drain trunks

set nmos_slots {vcp 26.4 vidle 27.0 vcz 27.6 vrep 28.2 dni 28.8 dnbi 29.4 upbi 30.0 upi 30.6}
set pmos_slots {upbi 31.4 upi 32.0 dnbi 32.6 dni 33.2 vcp 33.8 vidle 34.4 vcz 35.0 vrep 35.6}
set nmos_pairs {
    {ndd 0.7 {Msdd vcp dni} {Msddi vidle dnbi}}
    {nnd 0.3 {Msnd vcp dni} {Msndi vidle dnbi}}
    {nud 0.7 {Msun vcz upi} {Msuni vidle upbi}}
}
set pmos_pairs {
    {npd 0.6 {Msnu vcp upbi} {Msnui vidle upi}}
    {pud 1.4 {Msuu vcp upbi} {Msuui vidle upi}}
    {pdd 1.4 {Msdp vcz dnbi} {Msdpi vidle dni}}
}
set pump_sources {}
foreach nmos_pair $nmos_pairs pmos_pair $pmos_pairs nmos_x {24.0 35.46 46.92} pmos_x {24.6 36.06 49.0} {
    lassign $nmos_pair source half a b
    lassign [steer n$source sg13_lv_nmos $half $nmos_x $nmos_base vss $source $a $b] d0 pieces d1
    foreach d [list $d0 $d1] {
        span vss [expr {[dict get $d left] + 0.405}] 26.25 [gate_of $d]
    }
    foreach p $pieces spec [list $a $b $b $a] {
        lassign $spec - drain gate
        span $drain [dict get $p xd] [drain_of $p] [dict get $nmos_slots $drain]
        span $gate [gate_left $p $gate] [gate_of $p] [dict get $nmos_slots $gate]
    }
    span $source [expr {$nmos_x + 4.93}] [source_of $d0] [dict get [dict get $sink_slots 2] $source]

    lassign $pmos_pair source half a b
    lassign [steer p$source sg13_lv_pmos $half $pmos_x $pmos_base vdd $source $a $b] d0 pieces d1
    foreach d [list $d0 $d1] {
        span vdd [expr {[dict get $d left] + 0.405}] [source_of $d] 37.3
    }
    foreach p $pieces spec [list $a $b $b $a] {
        lassign $spec - drain gate
        span $drain [dict get $p xd] [drain_of $p] [dict get $pmos_slots $drain]
        span $gate [gate_left $p $gate] [gate_of $p] [dict get $pmos_slots $gate]
    }
    lappend pump_sources [list $source [expr {$pmos_x + 4.93}] [source_of $d0]]
}

# replica switches between dummies. The nmos gate goes up to vdd on the left and the pmos gate
# down to vss on the right, so the pmos sits 2 um east to keep the two trunks apart.

set replica_x 58.38
set msrn [piece Msrn sg13_lv_nmos 1.4 0.13 2 [expr {$replica_x + 1.81}] $nmos_base vrep vdd nrd]
span vdd [gate_left $msrn vdd] [gate_of $msrn] 37.3
lassign [dict get $msrn source] sy - sx2
track nrd $sy $sx2 [expr {[dict get $msrn right] + 1.0}]
span nrd [expr {[dict get $msrn right] + 0.8}] $sy [dict get [dict get $sink_slots 2] nrd]
span vrep [dict get $msrn xd] [drain_of $msrn] [dict get $nmos_slots vrep]
foreach name {nrep_d0 nrep_d1} dx {0.0 4.73} {
    set d [dummy $name sg13_lv_nmos 1.4 0.13 1 [expr {$replica_x + $dx}] $nmos_base vss]
    span vss [expr {[dict get $d left] + 0.405}] 26.25 [gate_of $d]
}

set replica_x [expr {$replica_x + 2.0}]
set msrp [piece Msrp sg13_lv_pmos 2.8 0.13 2 [expr {$replica_x + 1.81}] $pmos_base vrep vss prd]
lassign [dict get $msrp source] sy sx1
track prd $sy [expr {[dict get $msrp left] - 0.7}] $sx1
lappend pump_sources [list prd [expr {[dict get $msrp left] - 0.45}] $sy]
lassign [dict get $msrp gate] gy - gx2
track vss $gy $gx2 [expr {[dict get $msrp right] + 1.0}]
span vss [expr {[dict get $msrp right] + 0.8}] 26.25 $gy
span vrep [dict get $msrp xd] [drain_of $msrp] [dict get $pmos_slots vrep]
foreach name {prep_d0 prep_d1} dx {0.0 4.73} {
    set d [dummy $name sg13_lv_pmos 2.8 0.13 1 [expr {$replica_x + $dx}] $pmos_base vdd]
    span vdd [expr {[dict get $d left] + 0.405}] [source_of $d] 37.3
}

# input pair: common centroid, dummy A B B A dummy, one finger a piece
proc quad {tag type w l x base rail source a b} {
    lassign $a a_name a_drain a_gate
    lassign $b b_name b_drain b_gate
    set pitch [expr {$l + 1.08}]
    set d0 [dummy ${tag}d0 $type $w $l 1 $x $base $rail]
    set pieces {}
    set k 1
    foreach name [list ${a_name}_a ${b_name}_a ${b_name}_b ${a_name}_b] \
            drain [list $a_drain $b_drain $b_drain $a_drain] \
            gate [list $a_gate $b_gate $b_gate $a_gate] {
        set shift [expr {$k > 2 ? 0.6 : 0.0}]
        lappend pieces [piece $name $type $w $l 1 [expr {$x + $k * $pitch + $shift}] $base $drain $gate $source]
        incr k
    }
    set d1 [dummy ${tag}d1 $type $w $l 1 [expr {$x + 5 * $pitch + 0.6}] $base $rail]
    set first [lindex $pieces 0]
    track $source [source_of $first] [dict get $first left] [dict get [lindex $pieces 3] right]
    return [list $d0 $pieces $d1 [expr {[dict get [lindex $pieces 1] xd] + 0.6}]]
}

# servo's and buffer's nmos pairs

set nmos_east_slots {sda 28.8 sdb 29.4 bdn 30.0}
set slots [dict merge $nmos_slots $nmos_east_slots]
foreach x {65.0 84.3} specs {{{Msn1 sda vrep} {Msn2 sdb vcp}} {{Mbn1 bdn vcp} {Mbn2 vidle vidle}}} \
        l {2.0 1.0} source {ssn bsn} pair {1 2} {
    lassign $specs a b
    lassign [quad n$source sg13_lv_nmos 2.0 $l $x $nmos_base vss $source $a $b] d0 pieces d1 sx
    foreach d [list $d0 $d1] {
        span vss [dict get $d xg] 26.25 [gate_of $d]
    }
    foreach p $pieces spec [list $a $b $b $a] {
        lassign $spec - drain gate
        if {$drain eq $gate} {
            span $drain [dict get $p xd] [drain_of $p] [gate_of $p]
        }
        span $drain [dict get $p xd] [drain_of $p] [dict get $slots $drain]
        span $gate [dict get $p xg] [gate_of $p] [dict get $slots $gate]
    }
    span $source $sx [source_of $d0] [dict get [dict get $sink_slots $pair] $source]
}

# straps of the switch rows
set starts {vcp 24.0 vidle 24.0 vcz 46.0 vrep 60.0 dni 21.8 dnbi 16.0 upbi 7.2 upi 13.0}
foreach {net slot} $nmos_slots {
    set to [expr {[east $net] + 0.3}]
    if {$net in {dni dnbi upbi upi}} { set to 58.0 }
    if {$net in {vcp vcz}} { set to [expr {$width - 0.2}] }
    later $net $slot [dict get $starts $net] $to
}
foreach {net slot} $nmos_east_slots {
    later $net $slot 64.0 [expr {[east $net] + 0.3}]
}
dict set starts vrep 3.1
foreach {net slot} $pmos_slots {
    set to [expr {[east $net] + 0.3}]
    if {$net in {dni dnbi upbi upi}} { set to 58.0 }
    later $net $slot [dict get $starts $net] $to
}

# sink array risers, ibias's through every row's gate track
foreach net {ibias nnd nud ndd nrd bsn} c {1 2 3 4 5 6} {
    set ys {}
    dict for {pair nets} $sink_slots {
        if {[dict exists $nets $net]} { lappend ys [dict get $nets $net] }
    }
    if {$net eq "ibias"} { lappend ys 21.2 }
    span $net [expr {1.0 + $c * $step + 3.2}] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# servo's pmos loads, l = 4 um, side-by-side mirrors in a row mirrored like the nmos loads; the
# buffer's pmos mirror side by side between dummies

set pmos_load_base 38.9
set pmos_loads {
    {sla sda sda} {soa vbp sda} {slg sec sec} {sog vbp sec} {sob sdc sdb} {slb sdb sdb}
}
lassign [load_row p sg13_lv_pmos 4.0 5.08 $pmos_load_base vdd $pmos_loads {sda sec sdb} {43.0 2.0 1.0 2.08 bdn bl1 bl2}] \
    load_pieces load_dummies pmos_loads
foreach p $load_dummies {
    span vdd [dict get $p xg] 37.3 41.8
}
set load_slots {sda 37.5 sdb 38.1 vbp 38.7 sdc 39.3 sec 39.9 bdn 40.5 vidle 41.1}
wire_slots $load_pieces $pmos_loads $load_slots

# source array: the three vbp rows common centroid about the middle row's centre, which holds a
# dummy; the vbpt row interdigitated, its diode and the servo's tail at the middle; a dummy at
# each end of every row

set sources {
    {rp xdp xup rp net rp xdp xup rp rp xdp xup rp rp xdp xup net rp rp xdp xup}
    {rp xup xdp rp net rp xup xdp rp rp dum rp rp xdp xup rp net rp xdp xup rp}
    {xup xdp rp rp net xup xdp rp rp xup xdp rp rp xup xdp rp net rp xup xdp rp}
    {btp btp btp btp btp tbp stp btp btp btp btp btp}
}
set source_drain {rp prd xup pud xdp pdd net npd btp bsp tbp vbpt stp ssp}
set source_nets {npd pud pdd prd vbpt ssp bsp}
set source_slots {}
for {set r 0} {$r < 4} {incr r} {
    set pair [expr {$r / 2}]
    set tie_y [expr {41.8 + 6.6 * $pair}]
    set base [expr {$tie_y + 1.55 + 3.0 * ($r % 2)}]
    set shift [expr {0.6 * ($r % 2)}]
    set row [lindex $sources $r]
    set gate [expr {$r < 3 ? "vbp" : "vbpt"}]
    set count [expr {[llength $row] + 2}]
    set runs {}
    set run {}
    set diodes {}
    for {set c 0} {$c < $count} {incr c} {
        set x [expr {1.0 + $shift + $c * $pitch}]
        set kind [lindex $row [expr {$c - 1}]]
        if {$c == 0 || $c == $count - 1 || $kind eq "dum"} {
            set p [dummy src${r}d$c sg13_lv_pmos 1.2 2.4 1 $x $base vdd]
            span vdd [expr {$x + 1.8}] [source_of $p] [gate_of $p]
            if {$run ne ""} {
                lappend runs $run
                set run {}
            }
            continue
        }
        set net [dict get $source_drain $kind]
        set p [piece src${r}u$c sg13_lv_pmos 1.2 2.4 1 $x $base $net $gate vdd]
        set slot [expr {$tie_y + 0.6 + 0.6 * [lsearch $source_nets $net]}]
        if {$net eq "vbpt"} {
            lappend diodes [list [dict get $p xd] [drain_of $p] [gate_of $p]]
        }
        span $net [dict get $p xd] [drain_of $p] $slot
        dict set source_slots $pair $net $slot
        if {$run eq ""} {
            set run [list [expr {$x + 1.29}]]
        }
        set run [list [lindex $run 0] [expr {$x + 1.79}]]
    }
    foreach run $runs {
        track $gate [expr {$base + 1.42}] {*}$run
    }
    foreach diode $diodes {
        span vbpt {*}$diode
    }
    track vdd [expr {$base - 0.95}] [expr {1.0 + $shift}] [expr {1.0 + $shift + ($count - 1) * $pitch + 3.08}]
}
dict for {pair nets} $source_slots {
    dict for {net slot} $nets {
        set to $source_east
        if {$net eq "vbpt"} { set to [expr {[east vbpt] + 0.3}] }
        if {$net eq "bsp"} { set to 91.6 }
        later $net $slot 0.6 $to
    }
}

# pump sources up from the switches
foreach entry $pump_sources {
    lassign $entry net x y
    span $net $x $y [dict get [dict get $source_slots 1] $net]
}

# vbp on either side of the middle dummy
foreach c {2 19} {
    span vbp [expr {1.0 + $c * $pitch + 1.2}] 38.7 52.0
}

# servo's pmos pair and buffer's, each in a well of its own tied to its tail. Their dummies are
# shorted to that tail, not to vdd, whose diffusion would forward-bias the well.

set top_slots {vcp 55.8 vrep 56.4 sea 57.0 seb 57.6 bdp 58.2 vidle 58.8 ssp 59.4 bsp 60.0 vbp 60.6}
foreach x {62.81 85.1} specs {{{Msp1 sea vrep} {Msp2 seb vcp}} {{Mbp1 bdp vcp} {Mbp2 vidle vidle}}} \
        l {2.0 1.0} source {ssp bsp} {
    lassign $specs a b
    lassign [quad p$source sg13_lv_pmos 2.0 $l $x 58.8 $source $source $a $b] d0 pieces d1 sx
    set x1 [expr {[dict get $d0 left] - 0.8}]
    set x2 [expr {[dict get $d1 right] + 0.8}]
    rect nwell $x1 57.3 $x2 62.2
    tie nsubdiffcont $source [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] 61.8
    foreach d [list $d0 $d1] {
        span $source [dict get $d xg] [source_of $d] 61.8
    }
    foreach p $pieces spec [list $a $b $b $a] {
        lassign $spec - drain gate
        if {$drain eq $gate} {
            span $drain [dict get $p xd] [drain_of $p] [gate_of $p]
        }
        span $drain [dict get $p xd] [drain_of $p] [dict get $top_slots $drain]
        span $gate [dict get $p xg] [gate_of $p] [dict get $top_slots $gate]
    }
    span $source $sx [dict get [dict get $source_slots 1] $source] 61.8
    later $source [dict get $top_slots $source] $x1 $x2
}
foreach net {vcp vrep sea seb bdp vidle} {
    later $net [dict get $top_slots $net] 62.0 [expr {[east $net] + 0.3}]
}

# compensation resistor, lying east to west: ncomp at the west head, vbp at the east
box 0 0 0 0
magic::gencell sg13g2::rppd Rsc w 1 l 58 bar 0 doports 0
select cell Rsc
rotate 90
move to 0.6um 57.4um
select clear
set head_y [expr {57.4 + 1.52}]
track vbp $head_y [expr {0.6 + 59.69 - 0.2}] [expr {0.6 + 59.69 + 0.8}]
span vbp [expr {0.6 + 59.69 + 0.55}] $head_y [dict get $top_slots vbp]
later vbp [dict get $top_slots vbp] 60.4 [expr {[east vbp] + 0.3}]

# capacitors over the rows
proc mim {name side x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $side l $side doports 0
    select cell $name
    move to ${x}um ${y}um
    select clear
}
proc stack {x y {pad 1}} {
    cut via4 $x $y
    if {$pad} {
        rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# miller capacitor over the pmos half: top plate to the resistor through topmetal1, bottom plate
# to the vrep strap on a tab. Via4 must stay 0.81 um from the MIM (MIM.i), hence the tab.
mim Csc 30 3.8 31.2
track ncomp $head_y 1.4 2.6
cut via2 1.8 $head_y
rect metal3 1.5 [expr {$head_y - 0.3}] 2.1 [expr {$head_y + 0.3}]
cut via3 1.8 $head_y
stack 1.8 $head_y
rect metal6 0.9 [expr {$head_y - 0.9}] 6.0 [expr {$head_y + 0.9}]
rect metal5 2.8 35.0 4.4 36.2
cut via4 3.4 35.6

# buffer's capacitor over the sink array: bottom plate on the vss rail, top plate to the vidle
# strap; no metal4 pad there, as it would crowd the vcz strap
mim Cbuf 18 40.0 1.6
rect metal5 48.0 0.3 50.0 2.0
cut via4 49.0 0.8
stack 49.5 27.0 0
rect metal6 48.6 19.0 50.4 27.9

# east column
foreach net $column {
    set ys {}
    foreach entry $straps {
        lassign $entry other y x1 x2
        if {$other eq $net && $x2 >= [east $net]} {
            lappend ys $y
        }
    }
    span $net [east $net] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# supplies
foreach x [list 2.8 [expr {1.0 + 22 * $pitch + 1.8}]] {
    trunk vdd $x 41.6 55.2
}
later vss 0.8 0.4 [expr {$width - 0.4}]
foreach entry $straps {
    lassign $entry net y x1 x2
    strap $net $y $x1 $x2 [expr {$net eq "vss" ? 0.8 : 0.3}]
}
strap vdd 54.9 0.4 [expr {$source_east + 0.4}] 0.6

# ports
pin vss metal4 1.0 0.8
pin vdd metal4 1.0 54.9
pin up metal4 0.3 35.0
pin dn metal4 0.3 34.0
pin vcp metal4 [expr {$width - 0.3}] 26.4
pin vcz metal4 [expr {$width - 0.3}] 27.6
pin nsel metal3 1.55 0.1
pin ibias metal3 [dict get $select_switch xd] 0.1
pin en metal3 [logic_piece 3 gx] 0.1
select top cell
