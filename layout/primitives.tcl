# drawing primitives of the layout scripts: a kit generator placed in a row, and the straight
# wires, cuts, ties and labels between them. Each script sources this after naming its cell.

set tracks {}
set trunks {}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc track {net y x1 x2} {
    global tracks
    if {$x2 - $x1 < 0.5} {
        set mid [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$mid - 0.25}]
        set x2 [expr {$mid + 0.25}]
    }
    rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    lappend tracks [list $net $y $x1 $x2]
}

# mos row piece: a generator instance whose diffusion starts at x and whose centre is
# at y, so that a pmos's well overhangs its neighbour's; sources on the
# even strips, drains on the odd ones, gates joined on both metal1 bars; the drain track sits over
# the upper half of the fingers, the source track over the lower half, the gate track on the top bar
proc fet {name type w l nf x y drain gate source} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set pitch [expr {$l + 0.38}]
    set width [expr {$nf * $pitch + 0.3}]
    set centre [expr {$x + $width / 2.0}]
    move to [expr {$centre - ($x2 - $x1) / 2.0}]um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear

    set first [expr {$centre - $nf * $pitch / 2.0}]
    set last [expr {$centre + $nf * $pitch / 2.0}]
    set dy [expr {$w / 4.0 > 0.35 ? $w / 4.0 : 0.35}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        if {$k % 2} {
            cut via1 $sx [expr {$y + $dy}]
        } else {
            cut via1 $sx [expr {$y - $dy}]
        }
    }
    # the top gate bar is only 0.16 um tall at the shortest length: widen it for the vias
    set gy [expr {$y + $w / 2.0 + 0.22}]
    rect metal1 [expr {$first + 0.5 * $pitch - 0.16}] [expr {$gy - 0.105}] \
        [expr {$first + ($nf - 0.5) * $pitch + 0.16}] [expr {$gy + 0.105}]
    for {set k 0} {$k < $nf} {incr k 2} {
        cut via1 [expr {$first + ($k + 0.5) * $pitch}] $gy
    }
    set d [list [expr {$y + $dy}] [expr {$first + $pitch - 0.15}] \
        [expr {$first + (($nf % 2) ? $nf : $nf - 1) * $pitch + 0.15}]]
    set s [list [expr {$y - $dy}] [expr {$first - 0.15}] \
        [expr {$first + (($nf % 2) ? $nf - 1 : $nf) * $pitch + 0.15}]]
    set g [list $gy [expr {$first + 0.5 * $pitch - 0.15}] [expr {$first + ($nf - 0.5) * $pitch + 0.15}]]
    track $drain {*}$d
    track $source {*}$s
    track $gate {*}$g
    return [dict create left $x right [expr {$x + $width}] drain $d source $s gate $g]
}

# one track over two pieces of a row that share a net
proc bridge {net a b key} {
    lassign [dict get $a $key] y ax1 ax2
    lassign [dict get $b $key] - bx1 bx2
    track $net $y [expr {min($ax1, $bx1)}] [expr {max($ax2, $bx2)}]
}

# well or substrate tie: a contact strip under a metal2 track of its net
proc tie {kind net x1 x2 y} {
    rect [string map {cont {}} $kind] $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    rect $kind [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.02}] [expr {$y - 0.13}] [expr {$x2 - 0.02}] [expr {$y + 0.13}]
    for {set x [expr {$x1 + 0.3}]} {$x < $x2 - 0.25} {set x [expr {$x + 1.0}]} {
        cut via1 $x $y
    }
    track $net $y [expr {$x1 + 0.05}] [expr {$x2 - 0.05}]
}

# metal3 trunk with a via2 on every track of its net that it crosses
proc trunk {net x y1 y2 {width 0.3}} {
    global tracks trunks
    foreach other $trunks {
        lassign $other n ox oy1 oy2 ow
        if {$n ne $net && abs($ox - $x) < ($ow + $width) / 2.0 + 0.21 && $oy1 < $y2 + 0.21 && $y1 < $oy2 + 0.21} {
            error "trunk $net at $x meets trunk $n at $ox"
        }
    }
    set half [expr {$width / 2.0}]
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach t $tracks {
        lassign $t n ty tx1 tx2
        if {$n eq $net && $ty > $y1 && $ty < $y2 && $x - 0.1 >= $tx1 && $x + 0.1 <= $tx2} {
            cut via2 $x $ty
        }
    }
    lappend trunks [list $net $x $y1 $y2 $width]
}

# metal4 strap with a via3 on every trunk of its net that it crosses
proc strap {net y x1 x2 {width 0.3}} {
    global trunks
    set half [expr {$width / 2.0}]
    rect metal4 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    foreach t $trunks {
        lassign $t n tx ty1 ty2
        if {$n eq $net && $tx > $x1 && $tx < $x2 && $y - 0.1 >= $ty1 && $y + 0.1 <= $ty2} {
            cut via3 $tx $y
        }
    }
}

proc name {net layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
}

proc pin {net layer x y} {
    name $net $layer $x $y
    port make
}
