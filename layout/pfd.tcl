# pfd: the up and dn halves mirrored about a vss tie along the block, each a row of nmos beside the
# tie and pmos in a well beyond it, with the window sampler at the west end of both rows, the ramp
# resistor under the dn row and the ramp capacitor over the west end. Source and drain strips reach
# metal2 lanes on the outer side of each device row, gates reach lanes between the rows, and metal3
# trunks and metal4 straps join them. layout/write.tcl sources this from build/layout/pfd.

cellname rename (UNNAMED) pfd
snap internal
units microns

source ../../../layout/primitives.tcl

set pitch 0.75

# lanes of each channel, nearest the transistors first
array set lanes {
    u.lo {
        {phase_err gsk gmb fbar ckr ck nua xub nur nux nu upb}
        {gsb gmk xu yu ua uq up_h npp plsb up ub}
        {gs gm ubl}
        {plsn}
    }
    u.gate {
        {gsb ckr {ref 15 17.3} {ref 17.3 19} xub nd yu ua vdd ub}
        {gs gmb gm xu {ref 30 33} plsn vss}
        {ck nu}
        {uq upb}
    }
    u.up {
        {phase_err gsk gmk ckr ck pua yu nu upb}
        {gsb gmb fbar xu puc ua uq up_h plsn plsb up ub}
        {gs gm xub ubl}
    }
    d.lo {
        {wb wide fk fbload nda xdb ndr ndx nd dnb}
        {f fbar xd yd da dq dn_h dn db}
        {npp pls dbl}
    }
    d.gate {
        {ramp wb pls {plsb 0 15} {fb 15 17.3} {fb 17.3 19} xdb nu yd da vdd db}
        {f fbar xd {fb 30 33} {plsb 40 50} vss}
        {nd}
        {dq dnb}
    }
    d.up {
        {wb wide fbar fbload pda yd nd dnb}
        {f xd pdc da dq dn_h dn db}
        {fk xdb plsn pls dbl}
    }
}

# kit transistor placed by its diffusion edge on the gate side, gate contacts above that edge for
# facing 1 and below it for -1
proc transistor {name type w l nf x edge facing} {
    global outline
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf conn_gates 1 \
        topc [expr {$facing > 0}] botc [expr {$facing < 0}] viasrc 0 viadrn 0 viagate 0 doports 0
    set def [instance list celldef $name]
    if {![info exists outline($def)]} {
        load $def
        select top cell
        set outline($def) [box values]
        load pfd
    }
    lassign $outline($def) x1 y1
    # a finger under 0.3 um keeps a full contact width, set further from the gate
    set extent [expr {max($w, 0.3)}]
    set inset [expr {$w < 0.3 ? 0.135 : 0.095}]
    set half [expr {$l / 2.0 + ($w < 0.3 ? 0.22 : 0.19)}]
    select cell $name
    move to [expr {$x + $x1}]um [expr {$edge - $facing * ($extent / 2.0 - $inset) + $y1}]um
    select clear

    if {$facing > 0} {
        set span [list [expr {$edge - $extent + 0.07}] [expr {$edge - 0.07}]]
        set bar [list [expr {$edge + 0.14}] [expr {$edge + 0.30}]]
    } else {
        set span [list [expr {$edge + 0.07}] [expr {$edge + $extent - 0.07}]]
        set bar [list [expr {$edge - 0.30}] [expr {$edge - 0.14}]]
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * 2 * $half}]
    }
    return [dict create strips $strips span $span bar $bar width [expr {$nf * 2 * $half + 0.3}]]
}

proc device_width {w l nf} {
    expr {$nf * ($l + ($w < 0.3 ? 0.44 : 0.38)) + 0.3}
}

# row heights from the axis
proc geometry {} {
    global lanes pitch edge
    foreach kind {lo gate up} {
        set count($kind) 0
        foreach side {u d} {
            if {[info exists lanes($side.$kind)]} {
                set count($kind) [expr {max($count($kind), [llength $lanes($side.$kind)])}]
            }
        }
    }
    set edge(lo) $count(lo)
    set edge(n) [expr {max($pitch * $count(lo) + 0.35, 1.9)}]
    set edge(p) [expr {$edge(n) + 1.3 + $pitch * max($count(gate) - 1, 0)}]
    set edge(tie) [expr {max($edge(p) + 2.5, $edge(p) + 0.35 + $pitch * $count(up))}]
}

proc sign {side} {
    expr {$side eq "u" ? 1 : -1}
}

proc lane_y {channel net x} {
    global lanes pitch edge axis
    lassign [split $channel .] side kind
    set s [sign $side]
    if {$kind eq "lo" && $net eq "vss"} {
        return $axis
    }
    if {$kind eq "up" && $net eq "vdd"} {
        return [expr {$axis + $s * $edge(tie)}]
    }
    set k 0
    foreach lane $lanes($channel) {
        if {[lsearch -exact -index 0 $lane $net] >= 0 && [reaches $lane $net $x]} {
            switch $kind {
                lo {return [expr {$axis + $s * $pitch * ($edge(lo) - $k)}]}
                gate {return [expr {$axis + $s * ($edge(n) + 0.65 + $pitch * $k)}]}
                up {return [expr {$axis + $s * ($edge(p) + 0.35 + $pitch * $k)}]}
            }
        }
        incr k
    }
    error "no lane for $net in $channel"
}

# a lane item is a net, or {net x1 x2} for the part of a net between x1 and x2
proc reaches {lane net x} {
    foreach item $lane {
        lassign $item name x1 x2
        if {$name eq $net && ($x1 eq {} || ($x >= $x1 && $x <= $x2))} {
            return 1
        }
    }
    return 0
}

# an nmos and a pmos over each other at x; each spec is {name w l nf drain gate source} or empty
proc column {side key x nmos pmos} {
    global edge axis pins centre
    set s [sign $side]
    set centre($side.$key) $x
    set bars {}
    foreach spec [list $nmos $pmos] type {nmos pmos} {
        if {$spec eq {}} {
            continue
        }
        lassign $spec name w l nf drain gate source
        if {$type eq "nmos"} {
            set facing $s
            set at [expr {$axis + $s * $edge(n)}]
            set channel $side.lo
        } else {
            set facing [expr {-$s}]
            set at [expr {$axis + $s * $edge(p)}]
            set channel $side.up
        }
        set device [transistor $name sg13_lv_$type $w $l $nf $x $at $facing]
        set k 0
        foreach sx [dict get $device strips] {
            lappend pins($channel) [list [expr {$k % 2 ? $drain : $source}] $sx {*}[dict get $device span]]
            incr k
        }
        lappend pins($side.gate) [list $gate $x {*}[dict get $device bar]]
        lappend bars [list $gate {*}[dict get $device bar]]
    }
    if {[llength $bars] == 2 && [lindex $bars 0 0] eq [lindex $bars 1 0]} {
        set ys [concat [lrange [lindex $bars 0] 1 2] [lrange [lindex $bars 1] 1 2]]
        rect metal1 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
    }
}

# columns eastward from x0
proc row {side x0 gap columns} {
    set x $x0
    foreach entry $columns {
        lassign $entry key nmos pmos
        set width 0
        foreach spec [list $nmos $pmos] {
            if {$spec ne {}} {
                lassign $spec - w l nf
                set width [expr {max($width, [device_width $w $l $nf])}]
            }
        }
        column $side $key [expr {$x + $width / 2.0}] $nmos $pmos
        set x [expr {$x + $width + $gap}]
    }
    return $x
}

# trunk of a net through its lanes in the channels named and up to any extra heights
proc link {net x channels {extra {}}} {
    global links
    lappend links [list $net $x $channels $extra]
}

# lanes, stubs and trunks
proc wire {} {
    global lanes pins links
    foreach channel [lsort [array names pins]] {
        if {![info exists lanes($channel)]} {
            set lanes($channel) {}
        }
        foreach lane $lanes($channel) {
            set spans {}
            foreach item $lane {
                set net [lindex $item 0]
                set xs {}
                foreach pin $pins($channel) {
                    if {[lindex $pin 0] eq $net && [reaches [list $item] $net [lindex $pin 1]]} {
                        lappend xs [lindex $pin 1]
                    }
                }
                foreach link $links {
                    if {[lindex $link 0] eq $net && $channel in [lindex $link 2] && [reaches [list $item] $net [lindex $link 1]]} {
                        lappend xs [lindex $link 1]
                    }
                }
                if {$xs eq {}} {
                    error "lane of $net in $channel reaches nothing"
                }
                set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
                set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
                if {$x2 - $x1 < 0.5} {
                    set mid [expr {($x1 + $x2) / 2.0}]
                    set x1 [expr {$mid - 0.25}]
                    set x2 [expr {$mid + 0.25}]
                }
                lappend spans [list $x1 $x2 $net]
            }
            set last {}
            foreach span [lsort -real -index 0 $spans] {
                if {$last ne {} && [lindex $span 0] < [lindex $last 1] + 0.21} {
                    error "in $channel, [lindex $span 2] and [lindex $last 2] overlap on one lane"
                }
                set last $span
                lassign $span x1 x2 net
                track $net [lane_y $channel $net [expr {($x1 + $x2) / 2.0}]] $x1 $x2
            }
        }
        foreach pin $pins($channel) {
            lassign $pin net x y1 y2
            set y [lane_y $channel $net $x]
            set rail [expr {($net eq "vss" && [string match *.lo $channel]) || ($net eq "vdd" && [string match *.up $channel])}]
            set bottom [expr {min($y1, $rail ? $y : $y - 0.145)}]
            set top [expr {max($y2, $rail ? $y : $y + 0.145)}]
            rect metal1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
            if {!$rail} {
                cut via1 $x $y
            }
        }
    }
    set heights {}
    foreach link $links {
        lassign $link net x channels extra
        dict lappend heights [list $net $x] {*}$extra
        foreach channel $channels {
            dict lappend heights [list $net $x] [lane_y $channel $net $x]
        }
    }
    dict for {key ys} $heights {
        trunk {*}$key [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }
}

# halves: dn is mapped from up, and the map also swaps the two reset pmos so that each column
# keeps one gate net
set half {
    A  {MNUA 0.3 0.13 1 xu ref nua} {MPUA 0.4 0.13 1 xu ref pua}
    B  {MNUB 0.3 0.13 1 nua xub vss} {MPUB 0.3 1 1 xu xub pua}
    I  {MNUI 0.3 0.13 1 xub xu vss} {MPUI 0.3 0.13 1 xub xu vdd}
    R1 {MNUR1 0.9 0.13 2 xu nd nur} {MPUR2 0.3 1 1 pua nd vdd}
    R2 {MNUR2 0.9 0.13 2 nur nu vss} {MPUR1 0.3 1 1 pua nu vdd}
    X  {MNUX 0.9 0.13 4 yu xu nux} {MPUX 1.1 0.13 4 yu xu vdd}
    C  {MNUC 0.9 0.13 4 nux ref vss} {MPUC 0.5 0.13 1 puc ref vdd}
    H  {MNUH 0.3 0.13 1 nux nu vss} {MPUH 0.5 0.13 1 yu nu puc}
    N  {MNUN 1.65 0.13 4 nu yu vss} {MPUN 2.0 0.13 4 nu yu vdd}
    A1 {MNUA1 0.9 0.13 2 ua nu vss} {MPUA1 1.95 0.13 2 ua nu vdd}
    QO {MNUQO 1.3 0.13 4 up_h uq vss} {MPUQO 1.9 0.13 4 up_h uq vdd}
    P  {} {}
    P2 {} {}
    O  {MNUO 1.3 0.13 4 up ua vss} {MPUO 1.9 0.13 4 up ua vdd}
    Q  {MNUQ 1.0 0.13 1 uq nu vss} {MPUQ 2.0 0.13 1 uq nu vdd}
    T  {MNUT 1.0 0.13 1 nu vdd ub} {MPUT 1.6 0.13 1 nu vss ub}
    BO {MNUBO 0.9 0.13 4 upb ub vss} {MPUBO 1.5 0.13 4 upb ub vdd}
    BL {MNUBL 0.5 0.13 1 ubl upb vss} {MPUBL 1.0 0.13 1 ubl upb vdd}
}
set pulse {
    u {
        P  {{MNPU 1.0 0.13 1 plsn ua npp} {MPPU 1.0 0.13 1 plsn ua vdd}}
        P2 {{MNPB 1.0 0.13 1 plsb plsn vss} {MPPB 1.6 0.13 1 plsb plsn vdd}}
    }
    d {
        P  {{MNPD 1.0 0.13 1 npp da vss} {MPPD 1.0 0.13 1 plsn da vdd}}
        P2 {{MNPI 1.0 0.13 1 pls plsb vss} {MPPI 2.0 0.13 1 pls plsb vdd}}
    }
}
set mirror {
    xu xd nur ndr nua nda xub xdb pua pda yu yd nux ndx puc pdc nu nd nd nu ua da up dn ub db
    upb dnb uq dq up_h dn_h ubl dbl ref fb MPUR1 MPDR2 MPUR2 MPDR1
}

proc half_columns {side} {
    global half pulse mirror
    set columns {}
    foreach {key nmos pmos} $half {
        if {[dict exists $pulse $side $key]} {
            lassign [dict get $pulse $side $key] nmos pmos
        } elseif {$side eq "d"} {
            set specs {}
            foreach spec [list $nmos $pmos] {
                set mapped {}
                foreach word $spec {
                    if {[dict exists $mirror $word]} {
                        set word [dict get $mirror $word]
                    } else {
                        set word [string map {MNU MND MPU MPD} $word]
                    }
                    lappend mapped $word
                }
                lappend specs $mapped
            }
            lassign $specs nmos pmos
        }
        lappend columns [list $key $nmos $pmos]
    }
    return $columns
}

# window sampler: its latch and clock in the up row, the ramp's chain in the dn row
set sampler {
    {G9 {MNG9 0.5 0.13 1 phase_err gsb vss} {MPG9 1.0 0.13 1 phase_err gsb vdd}}
    {G7 {MNG7 0.15 0.26 1 gsk gsb vss} {MPG7 0.15 0.26 1 gsk gsb vdd}}
    {G6 {MNG6 0.3 0.13 1 gsb gs vss} {MPG6 0.6 0.13 1 gsb gs vdd}}
    {Gd {MNG8 0.15 0.13 1 gsk ckr gs} {MPG5 0.6 0.13 1 gmb ckr gs}}
    {Gc {MNG5 0.3 0.13 1 gmb ck gs} {MPG8 0.15 0.13 1 gsk ck gs}}
    {G3 {MNG3 0.15 0.26 1 gmk gmb vss} {MPG3 0.15 0.26 1 gmk gmb vdd}}
    {G2 {MNG2 0.3 0.13 1 gmb gm vss} {MPG2 0.6 0.13 1 gmb gm vdd}}
    {Gb {MNG4 0.15 0.13 1 gmk ck gm} {MPG1 0.6 0.13 1 fbar ck gm}}
    {Ga {MNG1 0.3 0.13 1 fbar ckr gm} {MPG4 0.15 0.13 1 gmk ckr gm}}
    {K2 {MNK2 0.3 0.13 1 ckr ck vss} {MPK2 0.6 0.13 1 ckr ck vdd}}
    {K1 {MNK1 0.3 0.13 1 ck ref vss} {MPK1 0.6 0.13 1 ck ref vdd}}
}
set ramp {
    {W1 {MNW1 1.0 0.13 1 wb ramp vss} {MPW1 1.6 0.13 1 wb ramp vdd}}
    {W2 {MNW2 0.3 0.13 1 wide wb vss} {MPW2 0.5 0.13 1 wide wb vdd}}
    {Fa {MNF1 0.3 0.13 1 wide pls f} {MPF4 0.15 0.13 1 fk pls f}}
    {Fb {MNF4 0.15 0.13 1 fk plsb f} {MPF1 0.6 0.13 1 wide plsb f}}
    {F2 {MNF2 0.3 0.13 1 fbar f vss} {MPF2 0.6 0.13 1 fbar f vdd}}
    {F3 {MNF3 0.15 0.26 1 fk fbar vss} {MPF3 0.15 0.26 1 fk fbar vdd}}
}

# placement
geometry
set axis [expr {$edge(tie) + 2.05}]
set gap 0.6
set start [row u 1.0 $gap $sampler]
row d 1.0 $gap $ramp
set east [row u [expr {$start + 0.4}] $gap [half_columns u]]
row d [expr {$start + 0.4}] $gap [half_columns d]

# fb's dummy load under ref's clock inverter, so that both inputs see the same gates and wiring
column d K0 $centre(u.K1) {MNK0 0.3 0.13 1 fbload fb vss} {MPK0 0.6 0.13 1 fbload fb vdd}

# trunks of each half, from the columns' centres
set joins {
    uq Q 0.3 {lo up gate}
    xu A 1.2 {lo up gate}
    xub B 1.2 {lo up gate}
    yu X 1.5 {lo up gate}
    nu N 0.6 {lo up gate}
    ua A1 0.6 {lo up gate}
    up O 0 {lo up}
    ub T 1.15 {lo up gate}
    upb BO 0 {lo up gate}
    ubl BL -0.3 {lo up}
}

# strap heights from the axis
set outputs {up 1.5 upb 0.5 dn -0.5 dnb -1.5}
set straps {phase_err 4.0 ref 2.5 plsb 1.0 pls -1.0 fb -2.5}
foreach side {u d} {
    foreach {net key offset kinds} $joins {
        if {$side eq "d"} {
            set net [dict get $mirror $net]
        }
        set channels {}
        foreach kind $kinds {
            lappend channels $side.$kind
        }
        set heights {}
        if {[dict exists $outputs $net]} {
            lappend heights [expr {$axis + [dict get $outputs $net]}]
        }
        link $net [expr {$centre($side.$key) + $offset}] $channels $heights
    }
}

# input drops
foreach side {u d} net {ref fb} {
    foreach key {A C} offset {0.5 0.6} {
        link $net [expr {$centre($side.$key) + $offset}] $side.gate [list [expr {$axis + [dict get $straps $net]}]]
    }
}

# trunks across the tie
set north [expr {$axis + $edge(tie) + 0.5}]
set resistor_y [expr {$axis - $edge(tie) - 1.6}]
link nu [expr {$centre(u.R1) - 0.5}] {u.gate d.gate}
link nd [expr {$centre(u.R1) + 0.5}] {u.gate d.gate}
link npp $centre(u.P) {u.lo d.lo}
link plsn [expr {$centre(u.P) + 0.82}] {u.lo u.up u.gate d.up}
link plsb [expr {$centre(u.P2) + 0.11}] {u.lo u.up d.gate} [list [expr {$axis + [dict get $straps plsb]}]]
link pls [expr {$centre(d.P2) + 0.8}] {d.lo d.up} [list [expr {$axis + [dict get $straps pls]}] $resistor_y]
link up_h [expr {$centre(u.QO) - 0.3}] {u.lo u.up} [list [expr {$north - 0.2}]]
link dn_h [expr {$centre(d.QO) + 0.7}] {d.lo d.up} [list [expr {$north - 0.2}]]

# trunks of the sampler
foreach {net key offset channels extra} {
    phase_err u.G9 -0.86 {u.lo u.up} strap
    gsk u.G7 0.84 {u.lo u.up} {}
    gsb u.G6 -0.12 {u.lo u.up u.gate} {}
    gs u.Gd -0.86 {u.lo u.up u.gate} {}
    gmb u.G3 -0.56 {u.lo u.up u.gate} {}
    gmk u.G3 0.74 {u.lo u.up} {}
    gm u.G2 0.64 {u.lo u.up u.gate} {}
    fbar u.Ga -0.77 {u.lo u.up d.lo d.up d.gate} {}
    ckr u.K2 -0.31 {u.lo u.up u.gate} {}
    ck u.K1 -0.52 {u.lo u.up u.gate} {}
    ref u.K1 0.58 {u.gate} strap
    ramp d.W1 -0.86 {d.gate} {}
    wb d.W2 -0.62 {d.lo d.up d.gate} {}
    wide d.Fa -0.66 {d.lo d.up} {}
    pls d.Fa 0.64 {d.gate} strap
    plsb d.Fb -0.17 {d.gate} strap
    f d.F2 -0.77 {d.lo d.up d.gate} {}
    fk d.F3 0.83 {d.lo d.up} {}
    fbload d.K0 -0.52 {d.lo d.up} {}
    fb d.K0 0.58 {d.gate} strap
} {
    set heights {}
    if {$extra eq "strap"} {
        lappend heights [expr {$axis + [dict get $straps $net]}]
    }
    link $net [expr {$centre($key) + $offset}] $channels $heights
}

# ties and wells
set width [expr {$east + 0.4}]
tie psubdiffcont vss 0.3 [expr {$width - 0.3}] $axis
foreach side {u d} {
    set s [sign $side]
    set well [list [expr {$axis + $s * ($edge(n) + $edge(p)) / 2.0}] [expr {$axis + $s * ($edge(tie) + 0.45)}]]
    rect nwell 0 [tcl::mathfunc::min {*}$well] $width [tcl::mathfunc::max {*}$well]
    tie nsubdiffcont vdd 0.3 [expr {$width - 0.3}] [expr {$axis + $s * $edge(tie)}]
}

# supply trunks, and the ramp's and the capacitor plate's own
set ramp_x [expr {$centre(d.W1) - 0.86}]
set cap_x 6.7
link ramp $ramp_x {} [list $resistor_y]
link vss [expr {$cap_x + 3.6}] {} [list [expr {$axis - 0.15}] [expr {$axis + 0.15}]]
link vdd [expr {$width - 0.6}] {} [list [expr {$axis - $edge(tie)}] [expr {$axis + $edge(tie)}]]
link vdd [expr {$centre(u.T) - 0.55}] {u.gate} [list [expr {$axis + $edge(tie)}]]
link vss [expr {$centre(u.T) + 0.55}] {u.gate} [list $axis]
link vdd [expr {$centre(d.T) - 0.55}] {d.gate} [list [expr {$axis - $edge(tie)}]]
link vss [expr {$centre(d.T) + 0.55}] {d.gate} [list $axis]

# ramp resistor, its heads 0.19 um in from its ends
box 0 0 0 0
magic::gencell sg13g2::rppd rramp w 0.5 l 34.4 bar 0 guard 0 doports 0
select cell rramp
rotate 90
lassign [box values] x1 y1 x2 y2
set head [expr {($x2 - $x1) / 2.0 - 0.19}]
set resistor_x [expr {$ramp_x + 0.75 + $head}]
move to [expr {$resistor_x - ($x2 - $x1) / 2.0}]um [expr {$resistor_y - ($y2 - $y1) / 2.0}]um
select clear
track ramp $resistor_y [expr {$ramp_x - 0.2}] [expr {$resistor_x - $head + 0.2}]
track pls $resistor_y [expr {$resistor_x + $head - 0.2}] [expr {$centre(d.P2) + 1.0}]

wire

# ramp capacitor: vias stay off the plates' overlap, so the bottom plate reaches vss through a tab
# and the top plate reaches the ramp trunk through an island
box 0 0 0 0
magic::gencell sg13g2::cap_cmim cramp w 7 l 7 doports 0
select cell cramp
move to [expr {$cap_x - 4.1}]um [expr {$axis - 4.1}]um
select clear
rect metal5 [expr {$cap_x + 4.0}] [expr {$axis - 0.5}] [expr {$cap_x + 4.9}] [expr {$axis + 0.5}]
cut via4 [expr {$cap_x + 4.5}] $axis
strap vss $axis 10.0 [expr {$cap_x + 4.8}]
set island_x [expr {$ramp_x + 0.9}]
set island_y [lane_y d.gate ramp $ramp_x]
if {abs($island_y - $axis - [dict get $straps fb]) < 0.81} {
    error "the ramp island meets the fb strap"
}
cut via3 $ramp_x $island_y
rect metal4 [expr {$ramp_x - 0.3}] [expr {$island_y - 0.3}] [expr {$island_x + 0.3}] [expr {$island_y + 0.3}]
cut via4 $island_x $island_y
rect metal5 [expr {$island_x - 0.9}] [expr {$island_y - 0.9}] [expr {$island_x + 0.9}] [expr {$island_y + 0.9}]
rect via5 [expr {$island_x - 0.31}] [expr {$island_y - 0.31}] [expr {$island_x + 0.31}] [expr {$island_y + 0.31}]
rect metal6 [expr {$island_x - 0.9}] [expr {$island_y - 0.9}] $cap_x [expr {$island_y + 0.9}]

# straps
foreach {net x1 x2} [list phase_err 0 [expr {$centre(u.G9) - 0.5}] \
        ref 0 [expr {$centre(u.C) + 0.9}] fb 0 [expr {$centre(d.C) + 0.9}] \
        plsb [expr {$centre(d.Fb) - 0.5}] [expr {$centre(u.P2) + 0.4}] \
        pls [expr {$centre(d.Fa) + 0.3}] [expr {$centre(d.P2) + 1.1}]] {
    strap $net [expr {$axis + [dict get $straps $net]}] $x1 $x2
}
foreach {net height} $outputs key {O BO O BO} {
    strap $net [expr {$axis + $height}] [expr {$centre(u.$key) - 0.3}] $width
}

# inner nets by name
foreach link $links {
    lassign $link net x channels
    if {$net ni {vdd vss ref fb up upb dn dnb up_h dn_h phase_err} && $channels ne {}} {
        name $net metal3 $x [lane_y [lindex $channels 0] $net $x]
    }
}

# ports
foreach net {ref fb phase_err} {
    pin $net metal4 0.3 [expr {$axis + [dict get $straps $net]}]
}
foreach {net height} $outputs {
    pin $net metal4 [expr {$width - 0.3}] [expr {$axis + $height}]
}
pin up_h metal3 [expr {$centre(u.QO) - 0.3}] [expr {$north - 0.2}]
pin dn_h metal3 [expr {$centre(d.QO) + 0.7}] [expr {$north - 0.2}]
pin vdd metal2 0.6 [expr {$axis + $edge(tie)}]
pin vss metal2 0.6 $axis
select top cell
