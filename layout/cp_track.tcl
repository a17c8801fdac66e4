cellname rename (UNNAMED) cp_track
snap internal
units microns

source ../../../layout/primitives.tcl

set buses {}
set ports {}
set band ""
set rail ""
set wants {}
set levels {}

# a track or pad (x1 equal to x2) that the band's wiring must reach
proc want {net y x1 x2 {from west}} {
    global band wants
    if {$band ne ""} {
        lappend wants [list $band $net $y $x1 $x2 $from]
    }
}

# one generator instance whose strips take the listed nets from west to east, each strip with a via
# on the centre line. A net that holds every even (or odd) strip gets a track below (or above), and
# any other strip a pad on the centre line, drawn out to the x that lanes gives for it.
proc device {name type w l x y gate strips {lanes {}}} {
    set nf [expr {[llength $strips] - 1}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf conn_gates 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    set width [expr {$nf * $pitch + 0.3}]
    set centre [expr {$x + $width / 2.0}]
    move to [expr {$centre - ($x2 - $x1) / 2.0}]um [expr {$y + max($w, 0.3) / 2.0 + 0.37 - ($y2 - $y1)}]um
    select clear
    set first [expr {$centre - $nf * $pitch / 2.0}]
    set last [expr {$centre + $nf * $pitch / 2.0}]

    set even {}
    set odd {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$k % 2} {
            lappend odd [lindex $strips $k]
        } else {
            lappend even [lindex $strips $k]
        }
    }
    set even [lsort -unique $even]
    set odd [lsort -unique $odd]
    set result [dict create left $x right [expr {$x + $width}] first $first last $last pads {}]
    set k 0
    foreach net $strips {
        set sx [expr {$first + $k * $pitch}]
        cut via1 $sx $y
        rect metal1 [expr {$sx - 0.15}] [expr {$y - 0.105}] [expr {$sx + 0.15}] [expr {$y + 0.105}]
        rect metal1 [expr {$sx - 0.13}] [expr {$y - 0.25}] [expr {$sx + 0.13}] [expr {$y + 0.105}]
        if {$k % 2 == 0 && [llength $even] == 1} {
            rect metal2 [expr {$sx - 0.1}] [expr {$y - 0.55}] [expr {$sx + 0.1}] [expr {$y + 0.15}]
        } elseif {$k % 2 == 1 && [llength $odd] == 1} {
            rect metal2 [expr {$sx - 0.1}] [expr {$y - 0.15}] [expr {$sx + 0.1}] [expr {$y + 0.55}]
        } elseif {[lindex $lanes $k] ne ""} {
            set lx [lindex $lanes $k]
            track $net $y [expr {min($sx, $lx) - 0.2}] [expr {max($sx, $lx) + 0.2}]
            dict lappend result pads [list $net $lx]
            want $net $y $lx $lx
        } else {
            track $net $y [expr {$sx - 0.3}] [expr {$sx + 0.3}]
            dict lappend result pads [list $net $sx]
            want $net $y $sx $sx
        }
        incr k
    }
    set lastodd [expr {$first + (($nf % 2) ? $nf : $nf - 1) * $pitch}]
    set reach [expr {$nf > 2 || $::band eq "" ? 0.15 : 0.45}]
    set lasteven [expr {$first + (($nf % 2) ? $nf - 1 : $nf) * $pitch}]
    if {[llength $even] == 1} {
        track $even [expr {$y - 0.55}] [expr {$first - $reach}] [expr {$lasteven + 0.15}]
        want $even [expr {$y - 0.55}] [expr {$first - $reach}] [expr {$lasteven + 0.15}]
        dict set result low [list $even [expr {$y - 0.55}]]
    }
    if {[llength $odd] == 1 && $nf > 0} {
        track $odd [expr {$y + 0.55}] [expr {$first + $pitch - 0.15}] [expr {$lastodd + $reach}]
        want $odd [expr {$y + 0.55}] [expr {$first + $pitch - 0.15}] [expr {$lastodd + $reach}] east
        dict set result high [list $odd [expr {$y + 0.55}]]
    }

    # gate on its own bar when that clears the drain track, else from the bar's west end
    set bar [expr {$y + max($w, 0.3) / 2.0 + 0.14}]
    set gy [expr {$bar + 0.105}]
    if {$gy >= $y + 1.06} {
        rect metal1 $first [expr {$gy - 0.105}] $last [expr {$gy + 0.105}]
        for {set k 0} {$k < $nf} {incr k 2} {
            cut via1 [expr {$first + ($k + 0.5) * $pitch}] $gy
        }
        set gx1 [expr {$first + 0.5 * $pitch - 0.15 - ($reach - 0.15)}]
        set gx2 [expr {$last - 0.5 * $pitch + 0.15 + ($reach - 0.15)}]
        track $gate $gy $gx1 $gx2
        want $gate $gy $gx1 $gx2
    } else {
        set gx [expr {$first - 0.45}]
        rect metal1 [expr {$gx - 0.15}] $bar [expr {$first + 0.5 * $pitch}] [expr {$bar + 0.21}]
        cut via1 $gx $gy
        set gy [expr {$y + 1.06}]
        rect metal2 [expr {$gx - 0.1}] [expr {$bar - 0.045}] [expr {$gx + 0.1}] $gy
        track $gate $gy [expr {$gx - 0.1}] [expr {$last + 0.15}]
        want $gate $gy [expr {$gx - 0.1}] [expr {$last + 0.15}]
    }
    dict set result gate [list $gate $gy]
    return $result
}

# metal4 strap that records itself for the risers
proc bus {net y x1 x2} {
    global buses
    strap $net $y $x1 $x2 0.22
    name $net metal4 [expr {$x1 + 0.1}] $y
    lappend buses [list $net $y $x1 $x2]
}

# a net that leaves its band climbs one metal5 riser in the east strip, and its straps run out to it
set risers {}
proc post {net} {
    global risers
    if {![dict exists $risers $net]} {
        dict set risers $net [expr {158.0 - 0.55 * [dict size $risers]}]
    }
    return [dict get $risers $net]
}

proc feeder {net y x1 x2} {
    set r [post $net]
    bus $net $y [expr {min($x1, $r) - 0.3}] [expr {max($x2, $r) + 0.3}]
}

# a free column on a track for its trunk, clear of every other net's trunk over the span
proc column {net y x1 x2 y1 y2 from} {
    global trunks
    set west [expr {ceil(($x1 + 0.1) * 200 + 1e-6) / 200.0}]
    set east [expr {floor(($x2 - 0.1) * 200 - 1e-6) / 200.0}]
    set blocked {}
    foreach other $trunks {
        lassign $other n ox oy1 oy2 ow
        if {$oy1 < $y2 + 0.22 && $y1 < $oy2 + 0.22} {
            set d [expr {($ow + 0.3) / 2.0 + 0.215}]
            lappend blocked [list [expr {$ox - $d}] [expr {$ox + $d}] $n $ox]
        }
    }
    set tries [list $west $east]
    foreach span $blocked {
        if {[lindex $span 2] eq $net} {
            lappend tries [lindex $span 3]
        }
    }
    foreach span $blocked {
        lappend tries [expr {ceil([lindex $span 1] * 200 + 1e-6) / 200.0}]
        lappend tries [expr {floor([lindex $span 0] * 200 - 1e-6) / 200.0}]
    }
    set tries [lsort -real -unique $tries]
    if {$from ne "west"} {
        set tries [lreverse $tries]
    }
    foreach x $tries {
        if {$x < $west - 1e-9 || $x > $east + 1e-9} continue
        set free 1
        foreach span $blocked {
            if {[lindex $span 2] eq $net && [lindex $span 3] == $x} continue
            if {$x > [lindex $span 0] && $x < [lindex $span 1]} {
                set free 0
                break
            }
        }
        if {$free} {
            return $x
        }
    }
    error "no column for $net on its track at $y from $x1 to $x2"
}

# every connection of a band climbs a straight trunk to its net's strap over the band, pads first.
# Straps take heights in the order of their nets' mean height, to keep the trunks short.
proc settle {levels} {
    global wants risers ports
    set bands {}
    foreach w $wants {
        lassign $w b net
        dict set bands $net $b 1
    }
    set level {}
    set reach {}
    set sums {}
    foreach w $wants {
        lassign $w b net y
        if {![dict exists $ports $net]} {
            set ys [expr {[dict exists $sums $b $net] ? [dict get $sums $b $net] : {}}]
            dict set sums $b $net [concat $ys $y]
        }
    }
    dict for {b nets} $sums {
        set mean [lmap {net ys} $nets {list $net [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]}]
        set free [dict get $levels $b]
        if {[llength $mean] > [llength $free]} {
            error "band $b needs [llength $mean] straps and has room for [llength $free]"
        }
        foreach pair [lsort -real -index 1 $mean] ly $free {
            if {$pair ne ""} {
                dict set level $b [lindex $pair 0] $ly
            }
        }
    }
    foreach net [dict keys $ports] {
        foreach w $wants {
            if {[lindex $w 1] eq $net} {
                dict set level [lindex $w 0] $net [dict get $ports $net]
            }
        }
    }
    set order [lsort -real -index 0 [lmap w $wants {list [expr {[lindex $w 4] - [lindex $w 3]}] $w}]]
    foreach pass {pads tracks} {
        foreach w [lmap pair $order {lindex $pair 1}] {
            lassign $w b net y x1 x2 from
            if {($pass eq "pads") != ($x1 == $x2)} continue
            set ly [dict get $level $b $net]
            set y1 [expr {min($y, $ly) - 0.25}]
            set y2 [expr {max($y, $ly) + 0.25}]
            set x [expr {$x1 == $x2 ? $x1 : [column $net $y $x1 $x2 $y1 $y2 $from]}]
            trunk $net $x $y1 $y2
            set xs [expr {[dict exists $reach $b $net] ? [dict get $reach $b $net] : {}}]
            dict set reach $b $net [concat $xs $x]
        }
    }
    set east 0
    dict for {b nets} $reach {
        dict for {net xs} $nets {
            if {[dict exists $ports $net]} {
                set east [tcl::mathfunc::max $east {*}$xs]
            }
        }
    }
    dict for {b nets} $reach {
        dict for {net xs} $nets {
            set ly [dict get $level $b $net]
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {[dict exists $ports $net]} {
                set more [expr {[dict exists $::trims $net] ? [dict get $::trims $net] : 0}]
                bus $net $ly 0 [expr {$east + 0.3 + $more}]
            } elseif {[dict size [dict get $bands $net]] > 1 || [dict exists $risers $net]} {
                feeder $net $ly $x1 $x2
            } else {
                bus $net $ly [expr {$x1 - 0.4}] [expr {$x2 + 0.4}]
            }
        }
    }
}

# the heights open to a band's straps, 0.45 um apart, clear of the ports' straps
proc zone {b y1 y2} {
    global levels ports
    set ys {}
    set keep [dict values $ports]
    for {set y $y1} {$y <= $y2 + 1e-6} {set y [expr {$y + 0.45}]} {
        set clear 1
        foreach port $keep {
            if {abs($port - $y) < 0.47} {
                set clear 0
            }
        }
        if {$clear} {
            lappend ys $y
        }
    }
    dict set levels $b $ys
}

# a row of pieces from west to east, each {dummy type w l net} or {name type w l gate strips}
set dummies 0
proc lay {x y items {gap 0.8}} {
    global dummies
    foreach item $items {
        if {[lindex $item 0] eq "dummy"} {
            lassign $item - type w l net
            set piece [dummy md[incr dummies] $type $w $l [expr {$x + 0.4}] $y $net]
        } else {
            lassign $item name type w l gate strips
            set piece [device $name $type $w $l $x $y $gate $strips]
        }
        set x [expr {[dict get $piece right] + $gap}]
    }
    return $x
}

# how many nets a band's straps will carry, with those of rows still to come
proc tally {b extra} {
    global wants ports
    set nets {}
    foreach w $wants {
        if {[lindex $w 0] eq $b} {
            dict set nets [lindex $w 1] 1
        }
    }
    foreach net $extra {
        dict set nets $net 1
    }
    foreach net [dict keys $ports] {
        dict unset nets $net
    }
    return [dict size $nets]
}

# an nwell over a row of pmos pieces, tied along its top
proc well {net x1 x2 y {half 1.2}} {
    set tie [expr {$y + max($half + 0.9, 2.1)}]
    rect nwell [expr {$x1 - 0.6}] [expr {$y - $half - 0.4}] [expr {$x2 + 0.6}] [expr {$tie + 0.45}]
    tie nsubdiffcont $net [expr {$x1 - 0.2}] [expr {$x2 + 0.2}] $tie
    want $net $tie [expr {$x1 - 0.15}] [expr {$x2 + 0.15}]
}

# a polysilicon resistor turned along x, centred on y, its heads' metal2 pads wired as pads
proc resistor {name l x y a b} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w 1 l $l bar 0 guard 0 doports 0
    select cell $name
    rotate 90
    lassign [box values] x1 y1 x2 y2
    move to ${x}um [expr {$y - ($y2 - $y1) / 2.0}]um
    select clear
    set centre [expr {$x + ($x2 - $x1) / 2.0}]
    set reach [expr {$l / 2.0 + 0.24}]
    foreach net [list $a $b] side {-1 1} {
        set hx [expr {$centre + $side * $reach}]
        lappend ::tracks [list $net $y [expr {$hx - 0.185}] [expr {$hx + 0.185}]]
        want $net $y $hx $hx
    }
}

# a steering pair's pmos halves, each piece in a well on its own outer terminal, the output switch
# split about the idle one (ABBA) or beside it for a single finger, with dummies at the pair's ends
proc steer {x y tag out source gout gidle w ng} {
    set a [list m${tag}p sg13_lv_pmos $w 0.13 $gout]
    set b [list m${tag}q sg13_lv_pmos $w 0.13 $gidle]
    if {$ng == 1} {
        set wells [list $out [list [list dummy sg13_lv_pmos 0.3 0.13 $out] [concat $a [list [list $source $out]]]] \
            vbuf [list [concat $b [list [list $source vbuf]]] [list dummy sg13_lv_pmos 0.3 0.13 vbuf]]]
    } else {
        set half [list $out $source $out]
        set wells [list \
            $out [list [list dummy sg13_lv_pmos 0.3 0.13 $out] [concat [lreplace $a 0 0 m${tag}pa] [list $half]]] \
            vbuf [list [concat $b [list [list vbuf $source vbuf $source vbuf]]]] \
            $out [list [concat [lreplace $a 0 0 m${tag}pb] [list $half]] [list dummy sg13_lv_pmos 0.3 0.13 $out]]]
    }
    foreach {net items} $wells {
        set start $x
        set x [lay $x $y $items 1.0]
        well $net $start [expr {$x - 1.0}] $y
        set x [expr {$x - 1.0 + 3.0}]
    }
    return $x
}

# metal5 riser with a via4 on every strap of its net that it crosses
proc riser {net x y1 y2} {
    global buses
    rect metal5 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
    foreach b $buses {
        lassign $b n by bx1 bx2
        if {$n eq $net && $by - 0.1 >= $y1 && $by + 0.1 <= $y2 && $x - 0.1 >= $bx1 && $x + 0.1 <= $bx2} {
            cut via4 $x $by
        }
    }
}

# dummy with its strips and gate on the rail under one metal2 plate, dropped to the row's tie
proc dummy {name type w l x y net} {
    global band rail
    set keep $band
    set band ""
    set piece [device $name $type $w $l $x $y $net [list $net $net]]
    set band $keep
    set x1 [expr {[dict get $piece first] - 0.55}]
    set x2 [expr {[dict get $piece last] + 0.15}]
    set y1 [expr {$y - 0.7}]
    set y2 [expr {max($y + 1.21, [lindex [dict get $piece gate] 1] + 0.15)}]
    if {$band ne "" && $rail ne ""} {
        set y1 [expr {min($y1, $rail)}]
        set y2 [expr {max($y2, $rail)}]
    }
    rect metal2 $x1 $y1 $x2 $y2
    lappend ::tracks [list $net $y $x1 $x2]
    if {$band eq "" || $rail eq ""} {
        want $net $y $x1 $x2
    }
    return $piece
}

# sink mirror on ibias, eight rows of 12 um fingers, interdigitated and common-centroid about the
# array's middle, with a dummy at both ends of every row. Each drain strip gives two fingers to one
# output, one at a row's end.

set p 12.38
set nleft 3.0
set nfirst [expr {$nleft + $p + 0.3 + 0.8 + 0.15}]
set side {nrd 1.5 nud -1.5 ndd 1.5 nnd -1.5 bsn -1.5 ssn -1.5 ibias 3.0 nref4 1.5 vbpt -1.5}
set sinks {
    {- nrd - nud - nrd - ndd - nrd -}
    {- nrd - nud - nnd - ndd - nrd -}
    {- nrd - nud - nrd - ndd - nrd -}
    {nref4 - nud - bsn - ssn - ndd - vbpt}
    {ibias - ndd - ibias - bsn - nud -}
    {- nrd - ndd - nrd - nud - nrd -}
    {- nrd - ndd - nnd - nud - nrd -}
    {- nrd - ndd - nrd - nud - nrd -}
}
set sinky {2.0 4.4 7.8 10.2 13.6 16.0 19.4 21.8}
set sinklanes {}
set k 0
foreach row $sinks y $sinky {
    incr k
    set strips [lmap net $row {expr {$net eq "-" ? "vss" : $net}}]
    set lanes {}
    set c 0
    foreach net $row {
        if {$net eq "-"} {
            lappend lanes ""
        } elseif {$c == 4 && $net eq "ibias"} {
            lappend lanes [expr {$nfirst + $c * $p + 1.5}]
        } elseif {$c == 6 && $net eq "bsn"} {
            lappend lanes [expr {$nfirst + $c * $p + 1.5}]
        } else {
            lappend lanes [expr {$nfirst + $c * $p + [dict get $side $net]}]
        }
        incr c
    }
    dummy mnd${k}a sg13_lv_nmos 1.2 12 $nleft $y vss
    set row [device mn$k sg13_lv_nmos 1.2 12 [expr {$nfirst - 0.15}] $y ibias $strips $lanes]
    foreach pad [dict get $row pads] {
        dict set sinklanes [lindex $pad 1] [lindex $pad 0]
    }
    dummy mnd${k}b sg13_lv_nmos 1.2 12 [expr {[dict get $row right] + 0.8}] $y vss
}
set nright [expr {$nfirst + 10 * $p + 0.15 + 0.8 + $p + 0.3}]
foreach y {0.6 6.1 12.0 17.7 23.5} {
    tie psubdiffcont vss [expr {$nleft - 0.5}] [expr {$nright + 0.5}] $y
}

# sink lanes, a metal3 line for each output at each pad column and the rail's between columns
dict for {x net} $sinklanes {
    trunk $net $x 1.3 23.3
}
foreach c {0 2 4 6 8} {
    trunk vss [expr {$nfirst + $c * $p + 6.19}] 0.4 23.7
}
foreach x [list [expr {$nleft + 0.15 + 6.19}] [expr {$nright - 6.19 - 0.15}] [expr {$nright - $p - 6.19 - 0.15}]] {
    trunk vss $x 0.4 23.7
}

# source mirror in the vdd well, rows of 4 um fingers with two on each drain strip. The two long
# rows are interdigitated and common-centroid between them, with net up's source in their middle
# column. The short row holds the tail group on vbpt, common-centroid about ssp. Every row has a
# dummy at both ends.

set q 4.38
set pleft 0.6
set pfirst [expr {$pleft + $q + 0.3 + 0.8 + 0.15}]
set pright [expr {$pfirst + 34 * $q + 0.15 + 0.8 + $q + 0.3}]
rect nwell [expr {$pleft - 0.6}] 24.0 [expr {$pright + 0.6}] 34.3
foreach y {24.6 28.0 33.8} {
    tie nsubdiffcont vdd [expr {$pleft - 0.3}] [expr {$pright + 0.3}] $y
}
set sourcelanes {}
foreach y {29.7 32.1} k {1 2} pattern {{prd pud pdd prd prd pdd pud prd npd prd pud pdd prd prd pdd pud prd}
        {prd pdd pud prd prd pud pdd prd npd prd pdd pud prd prd pud pdd prd}} {
    set strips {vdd}
    set lanes {{}}
    set c 1
    foreach net $pattern {
        lappend strips $net vdd
        lappend lanes [expr {$pfirst + $c * $q + ($net eq "pud" ? -1.2 : 1.2)}] {}
        incr c 2
    }
    dummy mpd${k}a sg13_lv_pmos 0.8 4 $pleft $y vdd
    set row [device mp$k sg13_lv_pmos 0.8 4 [expr {$pfirst - 0.15}] $y vbp $strips $lanes]
    dummy mpd${k}b sg13_lv_pmos 0.8 4 [expr {[dict get $row right] + 0.8}] $y vdd
    foreach pad [dict get $row pads] {
        dict set sourcelanes [lindex $pad 1] [lindex $pad 0]
    }
}
dict for {x net} $sourcelanes {
    trunk $net $x 28.9 33.4
}
foreach x [list [expr {$pleft + 0.15 + 2.19}] {*}[lmap c {0 8 18 26 34} {expr {$pfirst + $c * $q + 2.19}}]] {
    trunk vdd $x 28.2 34.0
}
foreach c {4 12 22 30} {
    trunk vbp [expr {$pfirst + $c * $q + 2.19}] 28.9 33.4
}

set x $pleft
dummy mpd3a sg13_lv_pmos 0.8 4 $x 26.3 vdd
set x [expr {$x + $q + 0.3 + 0.8}]
set strips {vbpt}
set lanes [list [expr {$x + 0.15 + 1.2}]]
foreach net {vbuf vbuf vbuf vbuf bsp ssp bsp vbuf vbuf vbuf vbuf} {
    lappend strips vdd $net
    lappend lanes {} [expr {$x + 0.15 + ([llength $strips] - 1) * $q + 1.2}]
}
lappend strips vdd
set tail [device mtail sg13_lv_pmos 0.8 4 $x 26.3 vbpt $strips $lanes]
set x [expr {[dict get $tail right] + 0.8}]
dummy mpd3c sg13_lv_pmos 0.8 4 $x 26.3 vdd
foreach pad [dict get $tail pads] {
    lassign $pad net x
    trunk $net $x 24.1 27.9
}
foreach x [list [expr {$pleft + 0.15 + 2.19}] [expr {[dict get $tail first] + 6.57}] [expr {[dict get $tail last] + 2.19}]] {
    trunk vdd $x 24.1 27.9
}

# straps over the arrays
foreach net {nrd nud ndd nnd bsn ssn nref4 vbpt ibias vss} y {2.6 4.1 5.3 8.6 9.5 11.0 14.6 15.5 17.0 20.2} {
    feeder $net $y [expr {$nleft - 0.3}] $nright
}
foreach net {vbpt vbuf bsp ssp vdd} y {25.4 25.95 26.5 27.05 27.6} {
    feeder $net $y [expr {$pleft - 0.3}] $pright
}
foreach net {prd pud pdd vdd vbp npd} y {29.2 29.8 30.4 31.0 31.6 32.2} {
    feeder $net $y [expr {$pleft - 0.3}] $pright
}

# buffer and servo sinks, the servo's input pair, the ratio select and the replica switches' nmos
# halves. Each mirror pair shares its source strip between its two drains, with dummies between
# the pairs, and the input pairs are ABBA.
set band a
foreach y {34.95 41.0 48.8 51.9} {
    tie psubdiffcont vss 2.5 157.5 $y
    want vss $y 2.55 157.45
}
set rail 34.95
set x [lay 3.0 38.0 {
    {dummy sg13_lv_nmos 4 8 vss}
    {mbfo sg13_lv_nmos 4 8 bf2 {bf2 vss bx}}
    {dummy sg13_lv_nmos 4 8 vss}
    {mblo3 sg13_lv_nmos 4 8 be1 {be1 vss bd2}}
    {dummy sg13_lv_nmos 4 8 vss}
    {mblo4 sg13_lv_nmos 4 8 be2 {be2 vss bd1}}
    {dummy sg13_lv_nmos 4 8 vss}
}]
set x [lay [expr {$x + 0.7}] 38.0 {
    {dummy sg13_lv_nmos 2 2 vss}
    {msn1a sg13_lv_nmos 2 2 vrep {sda ssn}}
    {msn2 sg13_lv_nmos 2 2 vcp {ssn sdb ssn}}
    {msn1b sg13_lv_nmos 2 2 vrep {ssn sda}}
    {dummy sg13_lv_nmos 2 2 vss}
}]
lay [expr {$x + 0.7}] 38.0 {
    {mselsw sg13_lv_nmos 1 0.13 nselb {ibias nref4}}
    {minsn sg13_lv_nmos 0.5 0.13 nsel {nselb vss}}
    {mienn sg13_lv_nmos 0.5 0.13 en {enb vss}}
} 1.6
set rail 41.0
set x [lay 3.0 44.8 {
    {dummy sg13_lv_nmos 2 8 vss}
    {mbcs sg13_lv_nmos 2 8 bx {vss vbuf vss vbuf vss vbuf vss vbuf vss}}
    {dummy sg13_lv_nmos 2 8 vss}
}]
lay [expr {$x + 0.7}] 44.8 {
    {dummy sg13_lv_nmos 6 3 vss}
    {mbn1a sg13_lv_nmos 6 3 vbuf {bsn bd1 bsn}}
    {mbn2a sg13_lv_nmos 6 3 vcp {bsn bd2 bsn bd2 bsn}}
    {mbn1b sg13_lv_nmos 6 3 vbuf {bsn bd1 bsn bd1 bsn}}
    {mbn2b sg13_lv_nmos 6 3 vcp {bsn bd2 bsn bd2 bsn}}
    {mbn1c sg13_lv_nmos 6 3 vbuf {bsn bd1 bsn}}
    {dummy sg13_lv_nmos 6 3 vss}
}
set rail 48.8
set x [lay 3.0 50.1 {
    {dummy sg13_lv_nmos 1 8 vss}
    {mslo sg13_lv_nmos 1 8 sdc {sdc vss vbp}}
    {dummy sg13_lv_nmos 1 8 vss}
    {mleo sg13_lv_nmos 1 8 sea {sea vss vbp}}
    {dummy sg13_lv_nmos 1 8 vss}
    {mlfo sg13_lv_nmos 1 8 seb {seb vss sec}}
    {dummy sg13_lv_nmos 1 8 vss}
}]
lay [expr {$x + 2.0}] 50.1 {
    {dummy sg13_lv_nmos 0.3 0.13 vss}
    {mtrpn sg13_lv_nmos 0.3 0.13 vdd {vrep prd vrep prd vrep prd vrep prd vrep}}
    {mtrnn sg13_lv_nmos 0.15 0.13 vdd {vrep nrd vrep nrd vrep nrd vrep nrd vrep}}
    {dummy sg13_lv_nmos 0.3 0.13 vss}
} 1.0
zone a 35.3 51.5

# enable gates, then the steering switches' nmos halves, a pair of four-finger switches ABBA and a
# pair of single fingers side by side, with a dummy between pairs and at both ends
set band b
set y 53.8
set rail 51.9
set x [lay 3.0 $y {
    {mgun0 sg13_lv_nmos 2.8 0.13 up {upbi gux0}}
    {mgun1 sg13_lv_nmos 2.8 0.13 en {gux0 vss}}
    {mgvn0 sg13_lv_nmos 2.0 0.13 upb {upi vss}}
    {mgvn1 sg13_lv_nmos 2.0 0.13 enb {upi vss}}
    {mgdn0 sg13_lv_nmos 2.8 0.13 dn {dnbi gdx0}}
    {mgdn1 sg13_lv_nmos 2.8 0.13 en {gdx0 vss}}
    {mgwn0 sg13_lv_nmos 2.0 0.13 dnb {dni vss}}
    {mgwn1 sg13_lv_nmos 2.0 0.13 enb {dni vss}}
} 4.0]
set x [lay $x $y {{dummy sg13_lv_nmos 0.3 0.13 vss}} 1.0]
foreach unit {
    {tnu vcp npd upi upbi 0.3 1} {tnd vcp nnd dni dnbi 0.15 1}
    {knu vcp knu upbi upi 0.48 1} {knd vcp knd dnbi dni 0.15 1}
    {tuu vcp pud upi upbi 0.3 4} {tdd vcp ndd dni dnbi 0.15 4}
    {kuu vcp kuu upbi upi 0.48 4} {kdd vcp kdd dnbi dni 0.15 4}
    {tun vcz nud upi upbi 0.15 4} {tdp vcz pdd dni dnbi 0.3 4}
    {kun vcz kun upbi upi 0.15 4} {kdp vcz kdp dnbi dni 0.48 4}
} {
    lassign $unit tag out source gout gidle w ng
    if {$ng == 1} {
        set pieces [list \
            [list m${tag}o sg13_lv_nmos $w 0.13 $gout [list $out $source]] \
            [list m${tag}i sg13_lv_nmos $w 0.13 $gidle [list $source vbuf]]]
    } else {
        set pieces [list \
            [list m${tag}oa sg13_lv_nmos $w 0.13 $gout [list $out $source $out]] \
            [list m${tag}i sg13_lv_nmos $w 0.13 $gidle [list vbuf $source vbuf $source vbuf]] \
            [list m${tag}ob sg13_lv_nmos $w 0.13 $gout [list $out $source $out]]]
    }
    set x [lay $x $y [concat $pieces [list {dummy sg13_lv_nmos 0.3 0.13 vss}]] 1.0]
}

# the gates' inputs on the west edge, over the band's straps
set top [expr {52.3 + 0.45 * [tally b {up upb dn dnb}]}]
zone b 52.3 $top
foreach net {up upb dn dnb} k {3 2 1 0} {
    dict set ports $net [expr {$top + 0.6 + $k}]
}

# the inputs' straps run on past their last trunk, each by the length that evens its wiring with
# its complement's, since the zero-error phase moves about 6.5 ps for every femtofarad between them
set trims {up 8.3 upb 0 dn 0 dnb 17.6}
set top [expr {$top + 3.6}]

# the gates' pmos halves in the vdd well, then the steering pairs' pmos halves in two rows
set band b1
set y [expr {$top + 0.45 * 24 + 1.6}]
set rail [expr {$y + 2.1}]
set x [lay 4.0 $y {
    {mienp sg13_lv_pmos 1.0 0.13 en {enb vdd}}
    {minsp sg13_lv_pmos 1.0 0.13 nsel {nselb vdd}}
    {mgup0 sg13_lv_pmos 2.4 0.13 up {upbi vdd}}
    {mgup1 sg13_lv_pmos 2.4 0.13 en {upbi vdd}}
    {mgvp0 sg13_lv_pmos 2.0 0.13 upb {gvx0 upi gvx0 upi gvx0}}
    {mgvp1 sg13_lv_pmos 2.0 0.13 enb {vdd gvx0 vdd gvx0 vdd}}
    {mgdp0 sg13_lv_pmos 2.4 0.13 dn {dnbi vdd}}
    {mgdp1 sg13_lv_pmos 2.4 0.13 en {dnbi vdd}}
    {mgwp0 sg13_lv_pmos 2.0 0.13 dnb {gwx0 dni gwx0 dni gwx0}}
    {mgwp1 sg13_lv_pmos 2.0 0.13 enb {vdd gwx0 vdd gwx0 vdd}}
} 3.0]
well vdd 4.0 [expr {$x - 3.0}] $y
set pairs {
    {tnu vcp npd upbi upi 0.25 1} {tnd vcp nnd dnbi dni 0.75 1}
    {knu vcp knu upi upbi 0.25 1} {knd vcp knd dni dnbi 0.94 1}
    {tuu vcp pud upbi upi 0.25 4}
    {tdd vcp ndd dnbi dni 0.75 4} {kuu vcp kuu upi upbi 0.25 4} {kdd vcp kdd dni dnbi 0.94 4}
    {tun vcz nud upbi upi 0.75 4} {tdp vcz pdd dnbi dni 0.25 4} {kun vcz kun upi upbi 0.94 4}
    {kdp vcz kdp dni dnbi 0.25 4}
}
foreach pair [lrange $pairs 0 4] {
    set x [steer $x $y {*}$pair]
}
zone b1 [expr {$top + 0.45}] [expr {$y + 1.5}]

set band b2
set y [expr {$y + 2.55 + 1.8 + 1.6}]
set rail [expr {$y + 2.1}]
set x 3.0
foreach pair [lrange $pairs 5 end] {
    set x [steer $x $y {*}$pair]
}
zone b2 [expr {$y - 1.0}] [expr {$y + 9.5}]
set y [expr {$y + 12.0}]

# servo loads in pairs that share their source and the buffer's loads ABBA, in the vdd well. The
# input pairs of the servo and of the buffer's pmos side are ABBA in wells on their tails, and the
# replica switches' pmos halves sit in the vrep well.
set band c
set bottom [expr {$y - 2.0}]
set rail [expr {$y + 2.9}]
set x [lay 3.0 $y {
    {dummy sg13_lv_pmos 1 4 vdd}
    {mslao sg13_lv_pmos 1 4 sda {sda vdd vbp}}
    {dummy sg13_lv_pmos 1 4 vdd}
    {mslbo sg13_lv_pmos 1 4 sdb {sdb vdd sdc}}
    {dummy sg13_lv_pmos 1 4 vdd}
    {mslgo sg13_lv_pmos 1 4 sec {sec vdd vbp}}
    {dummy sg13_lv_pmos 1 4 vdd}
    {dummy sg13_lv_pmos 4 2 vdd}
    {mblo1 sg13_lv_pmos 4 2 bd1 {bd1 vdd bx vdd bd1}}
    {dummy sg13_lv_pmos 4 2 vdd}
    {mblo2 sg13_lv_pmos 4 2 bd2 {bd2 vdd bf2 vdd bd2}}
    {dummy sg13_lv_pmos 4 2 vdd}
}]
well vdd 3.0 [expr {$x - 0.8}] $y 2.0

set y [expr {$y + 7.55}]
set rail [expr {$y + 2.9}]
set x 3.0
foreach group {
    {ssp {dummy sg13_lv_pmos 2 2 ssp} {msp1a sg13_lv_pmos 2 2 vrep {sea ssp}}
        {msp2 sg13_lv_pmos 2 2 vcp {ssp seb ssp}} {msp1b sg13_lv_pmos 2 2 vrep {ssp sea}}
        {dummy sg13_lv_pmos 2 2 ssp}}
    {bsp {dummy sg13_lv_pmos 4 2 bsp} {mbp1a sg13_lv_pmos 4 2 vbuf {be1 bsp}}
        {mbp2a sg13_lv_pmos 4 2 vcp {bsp be2 bsp}} {mbp1b sg13_lv_pmos 4 2 vbuf {bsp be1 bsp}}
        {mbp2b sg13_lv_pmos 4 2 vcp {bsp be2 bsp}} {mbp1c sg13_lv_pmos 4 2 vbuf {bsp be1}}
        {dummy sg13_lv_pmos 4 2 bsp}}
    {vrep {dummy sg13_lv_pmos 0.3 0.13 vrep}
        {mtrpp sg13_lv_pmos 0.25 0.13 vss {vrep prd vrep prd vrep prd vrep prd vrep}}
        {mtrnp sg13_lv_pmos 0.75 0.13 vss {vrep nrd vrep nrd vrep nrd vrep nrd vrep}}
        {dummy sg13_lv_pmos 0.3 0.13 vrep}}
} {
    set start $x
    set x [lay $x $y [lrange $group 1 end] 1.0]
    well [lindex $group 0] $start [expr {$x - 1.0}] $y 2.0
    set x [expr {$x - 1.0 + 3.0}]
}

# the two polysilicon resistors, on their sides
set rail ""
set y [expr {$y + 4.95}]
resistor rsc 58 3.0 $y vbp ncomp
resistor rbc 60 66.0 $y bx bcz
zone c $bottom [expr {$y + 1.0}]

# capacitors over the mirrors, each top plate led north (east for the buffer's) on topmetal1 to a
# metal5 island, whose riser climbs to the straps of its net
proc cap {name w l x y} {
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmin 1.14 lmin 1.14 doports 0
    select cell $name
    move to ${x}um ${y}um
    select clear
    return [list $x $y [expr {$x + $w + 1.2}] [expr {$y + $l + 1.2}]]
}

proc island {x y} {
    rect metal5 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

set islands {}
set compensation {}
set follower {}
foreach k {1 2} {
    lappend compensation [cap csc$k 21.6 30 [expr {2.5 + ($k - 1) * 24.0}] 1.5]
}
set x 49.9
foreach k {1 2} {
    lappend follower [cap cbc$k 26.665 30 $x 1.5]
    set x [expr {$x + 27.865 + 1.2}]
}
set buffer [cap cbuf 18 18 [expr {$x - 0.4}] 13.5]
foreach pieces [list $compensation $follower] {
    rect metal5 [lindex $pieces 0 2] 1.5 [lindex $pieces 1 0] 32.7
}
foreach {net pieces} [list ncomp $compensation bcz $follower] {
    set xs {}
    foreach piece $pieces {
        lassign $piece x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2.0}]
        rect metal6 [expr {$cx - 0.9}] [expr {($y1 + $y2) / 2.0}] [expr {$cx + 0.9}] 34.8
        island $cx 33.9
        lappend xs $cx
    }
    rect metal5 [lindex $xs 0] 33.6 [lindex $xs 1] 34.2
    dict set risers $net [expr {([lindex $xs 0] + [lindex $xs 1]) / 2.0}]
    dict set islands $net 33.9
}
lassign $buffer x1 y1 x2 y2
set cy [expr {($y1 + $y2) / 2.0}]
rect metal6 [expr {($x1 + $x2) / 2.0}] [expr {$cy - 0.9}] [expr {$x2 + 2.1}] [expr {$cy + 0.9}]
island [expr {$x2 + 1.2}] $cy
dict set risers vbuf [expr {$x2 + 1.2}]
dict set islands vbuf $cy

# the kick capacitors in a row over the buffer's, their bottom plates joined to its plate
set x 100.5
foreach net {knu kuu kun knd kdp kdd} side {1.68 2.77 3.11 1.68 2.77 3.11} {
    lassign [cap c$net $side $side $x 33.3] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set half [expr {min(0.9, $side / 2.0 - 0.02)}]
    rect metal6 [expr {$cx - $half}] [expr {($y1 + $y2) / 2.0}] [expr {$cx + $half}] 39.7
    island $cx 38.8
    dict set risers $net $cx
    dict set islands $net 38.8
    set x [expr {$x2 + 0.6}]
}
rect metal5 100.5 33.3 [expr {$x - 0.6}] 33.6
rect metal5 [expr {[lindex $buffer 0] + 0.3}] 32.5 [expr {[lindex $buffer 2] - 0.3}] 33.5

# a via4 may not sit near a capacitor, so the plates are held in the gap between a pair's two
# pieces, and the buffer's plate on a tab below it
feeder vrep 6.8 3.0 46.0
feeder vss 12.6 107.0 120.0
foreach {pieces y} [list $compensation 6.8 $follower 25.95] {
    cut via4 [expr {([lindex $pieces 0 2] + [lindex $pieces 1 0]) / 2.0}] $y
}
set cx [expr {([lindex $buffer 0] + [lindex $buffer 2]) / 2.0}]
rect metal5 [expr {$cx - 0.5}] 12.2 [expr {$cx + 0.5}] 13.6
cut via4 $cx 12.6

# ports on the south edge, with straps out to their risers
trunk en 1.0 0.2 1.3
trunk nsel 1.6 0.2 1.8
set ibiasx [expr {$nfirst + 4 * $p + 1.5}]
trunk ibias $ibiasx 0.2 1.5
feeder en 0.8 1.0 1.0
feeder nsel 1.3 1.6 1.6

post vcp
post vcz
set band ""
settle $levels

# the loop filter's ports on the east edge
set east 161.4
foreach net {vcp vcz} y {33.6 34.4} {
    bus $net $y [expr {[post $net] - 0.3}] $east
}

# risers, each from its lowest strap (or island) to its highest
dict for {net x} $risers {
    set ys [lmap b $buses {expr {[lindex $b 0] eq $net ? [lindex $b 1] : [continue]}}]
    if {[dict exists $islands $net]} {
        lappend ys [dict get $islands $net]
    }
    if {[llength $ys] > 1} {
        riser $net $x [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
}


# ports
foreach net {up upb dn dnb} {
    pin $net metal4 0.3 [dict get $ports $net]
}
pin vcp metal4 [expr {$east - 0.3}] 33.6
pin vcz metal4 [expr {$east - 0.3}] 34.4
pin en metal3 1.0 0.4
pin nsel metal3 1.6 0.4
pin ibias metal3 $ibiasx 0.4
pin vss metal4 3.0 20.2
pin vdd metal4 3.0 31.0

select top cell
