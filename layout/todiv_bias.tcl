# ============================================================================
# todiv_bias.tcl          Magic layout of the bias block
# ============================================================================
# Run it in an empty folder, because Magic loads a stale .mag of a cell's
# name in place of the cell that is drawn here.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Bands from the bottom: the two poly resistors, the switch row, the vbn
# diode, the cut switches beside the iref array, the vdd well with the PMOS
# mirror and the drivers, then the wells of the three flipped followers.
# The wake runs up through the middle bands, which keeps pmirror, enable
# and vbn short. Every net that leaves its band has a metal 3 line in the
# bus on the left, and each row reaches the bus on metal 2 tracks of its own.
set pitch     0.48   ;# finger pitch at l = 0.15
set gap       0.62   ;# end contacts of two devices whose diffusions are apart
set track     0.42   ;# metal 2 track pitch
set padgap(n) 0.275  ;# diffusion edge to gate-contact centre, nfet
set padgap(p) 0.32   ;# the same, pfet
set shift(n)  0.155  ;# cell origin above the diffusion centre, no bottom contact
set shift(p)  0.18   ;# the same, pfet
set start     18.5   ;# left end of every device row

array set rail {
    r0  0.3    r1  5.2    n1  15.7   n2  19.5
    p0  29.6   p1  37.42  p2  44.02
}
array set level {
    replica 1.6    shift  3.6
    switch  13.15  tail   17.5   iref   25.9   cut     27.9
    mirror  32.4   drive  40.22  follower 48.92
}

# Bus lines, left to right
# The nets whose wiring slows the wake sit next to the devices.
set bus {
    vss vdd iref band2 band1 band0 bk2 bk1 bk0 replicasource shift
    shiftlow clockgate vck bingate vbin replica vbn pd enable pmirror
}
set index 0
foreach net $bus {
    set column($net) [expr {$index < 2 ? 0.8 + $index : 1.05 + 0.75 * $index}]
    incr index
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
proc ongrid {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($y1, $y2)}]] \
               [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y {width 0.26}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect via2 [expr {$x - 0.14}]  [expr {$y - 0.14}] [expr {$x + 0.14}]  [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.17}]  [expr {$y - 0.17}] [expr {$x + 0.17}]  [expr {$y + 0.17}]
}

proc via3 {x y} {
    rect m3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

# Metal 1 under a via1 must reach 0.03 past both ends of one side
proc landing {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
}

proc pin {name layer x y port} {
    box values [ongrid [expr {$x - 0.1}]] [ongrid [expr {$y - 0.1}]] \
               [ongrid [expr {$x + 0.1}]] [ongrid [expr {$y + 0.1}]]
    label $name c $layer
    port make $port
}

# Substrate (p) or n-well (n) tap strip under a metal 1 rail
proc tap {kind x1 x2 y} {
    hline ${kind}sd $x1 $x2 $y 0.41
    hline ${kind}sc [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.17
    hline li        [expr {$x1 + 0.04}] [expr {$x2 - 0.04}] $y 0.17
    hline mcon      [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.17
    hline m1        $x1 $x2 $y
}

# The same strip upright, for the wells of the followers
proc upright {x y1 y2} {
    vline nsd  $x $y1 $y2 0.41
    vline nsc  $x [expr {$y1 + 0.12}] [expr {$y2 - 0.12}] 0.17
    vline li   $x [expr {$y1 + 0.04}] [expr {$y2 - 0.04}] 0.17
    vline mcon $x [expr {$y1 + 0.12}] [expr {$y2 - 0.12}] 0.17
    vline m1   $x $y1 $y2 0.26
}

# Supply rail across the block, tied to its bus line
proc supply {net kind y right} {
    tap $kind [expr {$::column(vdd) + 0.5}] $right $y
    hline m1 [expr {$::column(vss) - 0.2}] $right $y
    via1 $::column($net) $y
    via2 $::column($net) $y
    lappend ::reach($net) $y
}

# ----------------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------------
# Every via1 onto a metal 2 track is noted under its net and height. The
# tracks are drawn last, each from its bus line to its farthest via, and a
# track that would touch another net's stops the build.
proc note {net y x} {
    lappend ::points([list $net [ongrid $y]]) $x
}

proc tracks {} {
    set spans {}
    foreach key [array names ::points] {
        lassign $key net y
        set xs $::points($key)
        if {[info exists ::column($net)]} {
            lappend xs $::column($net)
            via2 $::column($net) $y
            lappend ::reach($net) $y
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.185}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.185}]
        foreach {other oy ol or} $spans {
            if {$other ne $net && abs($oy - $y) < $::track - 0.001 && $left < $or + 0.14 && $ol < $right + 0.14} {
                error "tracks of $net and $other meet at y = $y"
            }
        }
        lappend spans $net $y $left $right
        hline m2 $left $right $y
    }
    foreach net [array names ::reach] {
        set ys $::reach($net)
        set width [expr {$net in {vss vdd} ? 0.6 : 0.4}]
        vline m3 $::column($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $width
    }
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# magic::gencell drops a new use at the box, away from the drawing. The use
# is then placed again with its origin, the device centre, at (x, y).
set parking 0

proc device {name type x y angle parameters} {
    set spot [expr {1000 + 40 * [incr ::parking]}]
    box values $spot $spot $spot $spot
    magic::gencell sky130::$type $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    box values 0 0 0 0
    getcell $definition $angle child 0 0 parent [ongrid $x] [ongrid $y]
    identify $name
}

proc mos {name kind x y args} {
    set type [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    set parameters [sky130::${type}_defaults]
    dict set parameters guard 0
    foreach {key value} $args { dict set parameters $key $value }
    device $name $type $x $y 0 $parameters
}

# Row of devices with the tops of their diffusions at top, left to right.
# Neighbours share their end contact where it is one net and sit a gap
# apart where it is not.
#   segments  gate and contact-column nets of each device
#   pads      top (gate contacts above only), alt (alternating, bottom
#             first) or both (above and below, joined above)
#   sd        net -> track height of its contact columns; a track off the
#             diffusion is reached by a metal 1 stub below the row, and
#             a net given as {y rail} ends on the metal 1 rail at y
#   gates     net -> track heights {above below}, on the pads where equal
# The x after the last column is returned.
proc row {prefix kind spec x0 top segments pads sd gates} {
    set w [dict get $spec w]
    set l [dict get $spec l]
    set centre [expr {$top - $w / 2.0}]
    set origin [expr {$pads eq "top" ? $centre + $::shift($kind) : $centre}]
    set above [expr {$top + $::padgap($kind)}]
    set below [expr {$top - $w - $::padgap($kind)}]

    # devices, their columns and gate pads
    set x $x0
    set last {}
    set columns {}
    set pads_drawn {}
    set index 0
    foreach segment $segments {
        lassign $segment gate nets
        set nf [expr {[llength $nets] - 1}]
        set step [expr {($nf > 1 && $l < 0.2) ? $::pitch : $l + 0.29}]
        # top pads of l=0.15 neighbours on one contact would be too close
        set share [expr {[lindex $nets 0] eq $last && ($pads ne "top" || $l >= 0.25)}]
        if {$last ne {} && !$share} { set x [expr {$x + $::gap}] }
        set extra [list w $w l $l nf $nf]
        if {$pads eq "top"} { lappend extra botc 0 }
        mos $prefix$index $kind [expr {$x + $nf * $step / 2.0}] $origin {*}$extra
        incr index
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k > 0 || !$share} {
                lappend columns [expr {$x + $k * $step}] [lindex $nets $k]
            }
        }
        for {set i 0} {$i < $nf} {incr i} {
            set px [expr {$x + ($i + 0.5) * $step}]
            if {$pads eq "alt" && $nf > 1} {
                lappend pads_drawn $px [expr {$i % 2 ? 1 : -1}] $gate
            } elseif {$pads eq "alt"} {
                lappend pads_drawn $px 1 $gate $px -1 $gate
            } else {
                lappend pads_drawn $px 1 $gate
            }
        }
        set x [expr {$x + $nf * $step}]
        set last [lindex $nets end]
    }

    # source and drain
    foreach {cx net} $columns {
        if {![dict exists $sd $net]} continue
        lassign [dict get $sd $net] y kind
        if {abs($y - $centre) <= $w / 2.0 - 0.16} {
            landing $cx $y
            note $net $y $cx
        } elseif {$kind eq "rail"} {
            vline m1 $cx $y $centre 0.23
        } else {
            vline m1 $cx [expr {$y - 0.16}] $centre 0.23
            landing $cx $y
            note $net $y $cx
        }
    }

    # gate pads, each with a via on the pad or a stub out to its track
    foreach {px side gate} $pads_drawn {
        set py [expr {$side > 0 ? $above : $below}]
        set y [lindex [dict get $gates $gate] [expr {$side > 0 ? 0 : 1}]]
        if {abs($y - $py) < 0.001} {
            rect m1 [expr {$px - 0.16}] [expr {$py - 0.13}] [expr {$px + 0.16}] [expr {$py + 0.13}]
        } else {
            vline m1 $px $py [expr {$y + $side * 0.16}] 0.26
        }
        via1 $px $y
        note $gate $y $px
    }
    return [expr {$x + 0.145}]
}

# Shorted dummy beyond the end column at xend, every terminal on the metal 1
# rail at rail; side is -1 left of the row and 1 right of it
proc dummy {name kind spec xend side top rail pads} {
    set w [dict get $spec w]
    set l [dict get $spec l]
    set x [expr {$xend + $side * (3 * 0.145 + 0.27 + $l / 2.0)}]
    set centre [expr {$top - $w / 2.0}]
    set half [expr {$l / 2.0 + 0.145 + 0.115}]
    set high [expr {$top + $::padgap($kind) + 0.115}]
    if {$pads eq "top"} {
        mos $name $kind $x [expr {$centre + $::shift($kind)}] w $w l $l nf 1 botc 0
        set low [expr {$top - $w}]
    } else {
        mos $name $kind $x $centre w $w l $l nf 1
        set low [expr {$top - $w - $::padgap($kind) - 0.115}]
    }
    rect m1 [expr {$x - $half}] $low [expr {$x + $half}] $high
    rect m1 [expr {$x - $half}] $centre [expr {$x + $half}] $rail
    return $x
}

# Contact-column nets of count fingers, a at both ends
proc alternate {a b count} {
    set nets {}
    for {set k 0} {$k <= $count} {incr k} { lappend nets [expr {$k % 2 ? $b : $a}] }
    return $nets
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# The kit draws res_high_po in fixed widths. The 0.69 um generator draws the
# 1 um of the schematic once its wmax is raised. Each resistor lies along
# the bottom with its end contacts as metal 1 pads.
proc resistor {name l x y left right} {
    set parameters [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set parameters w 1
    dict set parameters wmax 1
    dict set parameters l $l
    dict set parameters guard 0
    set centre [expr {$x + $l / 2.0 + 1.1}]
    device $name sky130_fd_pr__res_high_po_0p69 $centre $y 90 $parameters
    set end [expr {$l / 2.0 + 1.0}]
    foreach net [list $left $right] side {-1 1} {
        set cx [expr {$centre + $side * $end}]
        if {$net eq "vss"} {
            vline m1 $cx $::rail(r0) $y 0.6
        } elseif {$side > 0} {
            # the left end's track takes the resistor's own height
            set up [expr {$y + 1.0}]
            vline m1 $cx $y [expr {$up + 0.16}] 0.3
            via1 $cx $up
            note $net $up $cx
        } else {
            via1 $cx $y
            note $net $y $cx
        }
    }
}

# ----------------------------------------------------------------------------
# Bias block
# ----------------------------------------------------------------------------
proc bias {} {
    global rail level column start track
    set right 47.6

    # supply rails
    foreach key {r0 r1 n1 n2} { supply vss p $rail($key) $right }
    foreach key {p0 p1 p2} { supply vdd n $rail($key) $right }
    rect nwell [expr {$column(vdd) + 0.1}] [expr {$rail(p0) - 0.6}] [expr {$right + 0.4}] [expr {$rail(p2) + 0.4}]

    # poly resistors
    resistor XRreplica 33 2.0 $level(replica) replicasource vss
    resistor XRshift   24 2.0 $level(shift) shift shiftlow

    # clock-line and input-bias drains, replica and bank nfets
    set sd {}
    set y [expr {$rail(r1) + 0.6}]
    foreach net {vck vbin replica replicasource vbn bk2 bk1 bk0} {
        dict set sd $net $y
        set y [expr {$y + $track}]
    }
    dict set sd vss [list $rail(r1) rail]
    set pad [expr {$level(switch) + $::padgap(n)}]
    set gates [list pd [list $pad $pad]]
    set y $pad
    foreach net {replica band2 band1 band0} {
        set y [expr {$y + $track}]
        dict set gates $net [list $y $y]
    }
    set x [row off n {w 4 l 0.15} $start $level(switch) {
        {pd {vck vss}} {pd {vss vck}} {pd {vbin vss}} {pd {vss vbin}}
    } top $sd $gates]
    row small n {w 1 l 0.15} [expr {$x + $::gap}] $level(switch) {
        {replica {replicasource replica}} {pd {replica vss}} {pd {vss vbn}}
        {band2 {vss bk2}} {band1 {vss bk1}} {band0 {vss bk0}}
    } top $sd $gates

    # vbn diode: the 12-unit tail between dummies, then its cascode
    set tail {w 1 l 0.15}
    set top [expr {$level(tail) + 0.5}]
    set x0 [expr {$start + 1.5}]
    set pad [expr {0.5 + $::padgap(n)}]
    set vbnlow [expr {$level(tail) - $pad}]
    set x1 [row tail n $tail $x0 $top [list [list vbn [alternate vss tailreplica 12]]] alt \
        [list vss [expr {$level(tail) - 0.22}] tailreplica [expr {$level(tail) + 0.22}]] \
        [list vbn [list [expr {$level(tail) + $pad}] $vbnlow]]]
    set left [dummy taildummy0 n $tail $x0 -1 $top $rail(n1) alt]
    set right [dummy taildummy1 n $tail [expr {$x1 - 0.145}] 1 $top $rail(n1) alt]
    foreach x [list $left $right] {
        via1 $x [expr {$level(tail) - 0.22}]
        note vss [expr {$level(tail) - 0.22}] $x
    }
    set pad [expr {1.0 + $::padgap(n)}]
    row cascode n {w 2 l 0.15} [expr {$right + 1.2}] [expr {$level(tail) + 1.0}] \
        [list [list replica [alternate vbn tailreplica 12]]] alt \
        [list vbn $vbnlow tailreplica [expr {$level(tail) + 0.22}]] \
        [list replica [list [expr {$level(tail) + $pad}] [expr {$level(tail) - $pad}]]]

    # power-down nfet and cut switches, gates above and sources below
    set sd {}
    set y [expr {$rail(n2) + 0.6}]
    foreach net {bingate iref refsource sense1source sense2source pmirror shiftlow clockgate enable} {
        dict set sd $net $y
        set y [expr {$y + $track}]
    }
    dict set sd vss [list $rail(n2) rail]
    set ireftracks $sd
    set pad [expr {$level(cut) + $::padgap(n)}]
    set gates [list pd [list $pad $pad] enable [list [expr {$pad + $track}] 0] \
                   vdd [list [expr {$pad + 2 * $track}] 0]]
    set x [row pdn n {w 1 l 0.15} $start $level(cut) {{pd {vss enable}}} top $sd $gates]
    set x [row cut n {w 4 l 0.15} [expr {$x + $::gap}] $level(cut) {
        {vdd {refsource vss}} {enable {vss sense1source}} {enable {sense2source vss}}
    } top $sd $gates]

    # iref array of w=2 units E A B S C D S B A E, so that the diode, both
    # sense copies and the 50 uA sink share one centroid. A lower-case name
    # is its unit with the two contacts swapped.
    set unit {w 2 l 1}
    array set unitnets {
        E {bingate vss}             A {refsource iref}
        B {sense1source pmirror}    S {pmirror sense2source}
        C {shiftlow vss}            D {vss clockgate}
        s {sense2source pmirror}    b {pmirror sense1source}
        a {iref refsource}          e {vss bingate}
    }
    set segments {}
    foreach name {E A B S C D s b a e} {
        lappend segments [list iref $unitnets($name)]
    }
    set x0 [expr {$x + 2.8}]
    set pad [expr {$level(iref) + $::padgap(n)}]
    set x1 [row iref n $unit $x0 $level(iref) $segments top $sd [list iref [list $pad $pad]]]
    dummy irefdummy0 n $unit $x0 -1 $level(iref) $rail(n2) top
    dummy irefdummy1 n $unit [expr {$x1 - 0.145}] 1 $level(iref) $rail(n2) top

    # PMOS mirror band: bank and power-down pfets on the left, their gates
    # above on tracks of their own
    set top [expr {$level(mirror) + 2.0}]
    set pad [expr {$top + $::padgap(p)}]
    set sd [list vdd [expr {$level(mirror) + 1.26}] enable [expr {$level(mirror) + 0.84}] \
                 pmirror [expr {$level(mirror) + 0.42}] bk1 $level(mirror) \
                 replica [expr {$level(mirror) - 0.42}] bk0 [expr {$level(mirror) - 0.84}] \
                 vbn [expr {$level(mirror) - 1.26}] bk2 [expr {$level(mirror) + 1.68}]]
    set gates [list pmirror [list $pad $pad]]
    set y $pad
    foreach net {pd enable band2 band1 band0} {
        set y [expr {$y + $track}]
        dict set gates $net [list $y $y]
    }
    set x [row smallp p {w 2 l 0.25} $start $top {
        {band0 {bk0 vdd}} {band1 {vdd bk1}} {band2 {bk2 vdd}} {pd {vdd enable}}
    } top $sd $gates]
    set x [row poff p {w 1 l 0.25} [expr {$x + $::gap}] $top {{enable {vdd pmirror}}} top $sd $gates]

    # PMOS mirror: diode P, replica source R and vbn source V, 27 fingers of
    # 4 um in the drain order R V P V R P V P V P V P V R, each drain
    # followed by a vdd column
    set mirror {w 4 l 0.5}
    set nets {}
    foreach drain {R V P V R P V P V P V P V R} {
        lappend nets [dict get {P pmirror R replica V vbn} $drain] vdd
    }
    set x0 [expr {$x + 1.8}]
    set segments {}
    set count [llength $nets]
    for {set k 0} {$k < $count - 1} {incr k 2} {
        lappend segments [list pmirror [lrange $nets $k [expr {$k + 2}]]]
    }
    set x1 [row mirror p $mirror $x0 $top $segments both $sd $gates]
    dummy mirrordummy0 p $mirror $x0 -1 $top $rail(p1) both
    dummy mirrordummy1 p $mirror [expr {$x1 - 0.145}] 1 $top $rail(p1) both

    # clock-line and input-bias drivers: binon binout | ckout ckon
    set top [expr {$level(drive) + 2.0}]
    set pad [expr {$top + $::padgap(p)}]
    set low [expr {$level(drive) - 2.0 - $::padgap(p)}]
    set sd [list vdd [expr {$level(drive) + 1.26}] \
                 binsupply [expr {$level(drive) + 0.42}] clocksupply [expr {$level(drive) + 0.42}] \
                 vck [expr {$level(drive) - 0.42}] vbin [expr {$level(drive) - 1.26}]]
    set gates [list pd [list [expr {$pad + $track}] $low] bingate [list $pad $pad] \
                   clockgate [list [expr {$pad + 2 * $track}] 0]]
    set x [row binon p {w 4 l 0.25} $start $top \
        [list [list pd [alternate binsupply vdd 12]]] alt $sd $gates]
    set x [row binout p {w 4 l 0.5} [expr {$x - 0.145}] $top \
        [list [list bingate [alternate binsupply vbin 8]]] both $sd $gates]
    set x [row ckout p {w 4 l 0.5} [expr {$x - 0.145 + $::gap}] $top \
        [list [list clockgate [alternate clocksupply vck 8]]] both $sd $gates]
    row ckon p {w 4 l 0.25} [expr {$x - 0.145}] $top \
        [list [list pd [alternate clocksupply vdd 12]]] alt $sd $gates

    # flipped followers, each pfet in a well of its own tied to its source
    set spec {w 4 l 0.15}
    set y $level(follower)
    set top [expr {$y + 2.0}]
    set pad [expr {$top + $::padgap(p)}]
    set low [expr {$y - 2.0 - $::padgap(p)}]
    set sd [list replica [expr {$y + 1.26}] shift [expr {$y + 0.84}] \
                 vck [expr {$y + 0.42}] clockgate $y \
                 vbin [expr {$y - 0.42}] bingate [expr {$y - 0.84}]]
    set gates [list shift [list $pad $low] shiftlow [list [expr {$pad + $track}] [expr {$low - $track}]]]
    set x [expr {$start + 1.0}]
    foreach {name gate source drain fingers} {
        shift shift    replica shift    4
        ckin  shift    vck     clockgate 4
        bin   shiftlow vbin    bingate  16
    } {
        set x0 [expr {$x + 0.8}]
        set x1 [row $name p $spec $x0 $top [list [list $gate [alternate $source $drain $fingers]]] alt $sd $gates]
        upright $x [expr {$y - 2.0}] [expr {$y + 2.0}]
        hline m1 $x $x0 [expr {$y - 1.7}] 0.3
        rect nwell [expr {$x - 0.4}] [expr {$low - $track - 0.4}] [expr {$x1 + 0.3}] [expr {$pad + $track + 0.4}]
        set x [expr {$x1 + 2.2}]
    }

    # kick capacitor beside the iref array, bottom plate on the pd track of
    # the switch row and top plate on metal 4 up to the pmirror track
    set parameters [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set parameters w 7.6
    dict set parameters l 7.6
    set cx 42.0
    set cy 13.0
    device XCkick sky130_fd_pr__cap_mim_m3_1 $cx $cy 0 $parameters
    set pdpad [expr {$level(switch) + $::padgap(n)}]
    set x [expr {$cx - 5.1}]
    note pd $pdpad $x
    via2 $x $pdpad
    rect m3 [expr {$x - 0.17}] [expr {$pdpad - 0.2}] [expr {$cx - 3.6}] [expr {$pdpad + 0.2}]
    set mirrortrack [dict get $ireftracks pmirror]
    note pmirror $mirrortrack [expr {$cx - 2.0}]
    via2 [expr {$cx - 2.0}] $mirrortrack
    via3 [expr {$cx - 2.0}] $mirrortrack
    rect m3 [expr {$cx - 2.25}] [expr {$mirrortrack - 0.25}] [expr {$cx - 1.75}] [expr {$mirrortrack + 0.25}]
    vline m4 [expr {$cx - 2.0}] $cy $mirrortrack 0.8

    tracks

    # ports, in the order of the schematic
    set index 0
    foreach net {iref pd band2 band1 band0 vbn vck vbin bk2 bk1 bk0 vdd vss} {
        set ys $::reach($net)
        pin $net m3 $column($net) [lindex [lsort -real $ys] 0] [incr index]
    }

    # named inner nets, labelled on one of their metal 2 tracks
    foreach net {
        enable pmirror refsource sense1source sense2source replica replicasource
        shift shiftlow clockgate clocksupply bingate binsupply tailreplica
    } {
        set key [lindex [lsort [array names ::points [list $net *]]] 0]
        if {$key eq {}} { error "no track of $net to label" }
        set x [lindex $::points($key) 0]
        set y [lindex $key 1]
        box values [ongrid [expr {$x - 0.1}]] [ongrid [expr {$y - 0.1}]] \
                   [ongrid [expr {$x + 0.1}]] [ongrid [expr {$y + 0.1}]]
        label $net c m2
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# A Tcl error would leave Magic waiting at its prompt, so it ends the run.
if {[catch {
    units microns
    load todiv_bias
    bias
    gds write todiv_bias.gds
} message]} {
    puts stderr "todiv_bias.tcl: $message"
    exit 1
}
quit -noprompt
