# ============================================================================
# todiv_inbuf.tcl          Magic layout of the input buffer
# ============================================================================
# Run it through `make layout`, in an empty folder, because Magic loads a
# stale .mag of a cell's name in place of the cell that is drawn here.

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# The generators take w as the width of one finger.
#
#                w      l          devices       arrangement
set pair     { w 2    l 0.15 }  ;# XMp, XMn      15 + 15 fingers, common centroid
set tail     { w 1    l 0.15 }  ;# XMtail        four rows of 22 fingers
set load     { l 7.5 }          ;# XRlp, XRln    res_high_po_1p41, dummy outside
set gatebias { w 1    l 5    }  ;# XRgp, XRgn    single, between dummies
set linebias { w 1    l 12   }  ;# XRbp, XRbn    outermost, dummy inside
set incap    { w 22   l 22   }  ;# XCinp, XCinn  either side of the devices
set linecap  { w 11   l 11   }  ;# XCckp, XCckn  above the input capacitors

# ----------------------------------------------------------------------------
# Generator geometry
# ----------------------------------------------------------------------------
set pitch     0.48   ;# finger pitch of a multi-finger device at l = 0.15
set contact   0.145  ;# diffusion beyond the centre of an end contact
set padgap    0.275  ;# diffusion edge to gate-contact centre
set track     0.58   ;# metal 2 track pitch beyond a pad row
set single    0.44   ;# contact pitch of a single finger
set padshift  0.155  ;# cell origin off the diffusion centre, one gate contact
set loadpitch 1.89   ;# load resistor pitch, 1.41 + 0.48

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The devices form a column about x = middle. Rows from the bottom: four
# tail rows between substrate rails, the input pair, and the resistors,
# with the loads in the centre and the bias resistors either side. The
# input capacitors sit left and right of the column, the line capacitors
# above them and drawn in towards the line resistors.
set middle 34.1
array set level {
    rail0   0.4    tail0   1.85   rail1   3.3    tail1   4.75   rail2   6.2
    tail2   7.65   rail3   9.1    tail3   10.55  rail4   12.0   pair    14.3
    rail5   16.6   drain   18.0   vck     19.4   gate    20.6   res     23.5
    vbin    26.5   entry   26.6   lineres 27.0   vdd     29.7   line    34.4
    incap   11.2   linecap 31.3
}
# x offsets from the middle, mirrored on the right; the bias resistors
# keep their generator pitch of 1.48 (w + 0.48), and plate and lineplate
# are where the bottom plates of the capacitors end towards the middle
array set offset {
    tail      0      vbn       -1.2   drain     1.855
    gate      9.4    strap     9.7    rail      9.9
    plate     10.2   incap     22.13  linecap   14.98
    lineplate 8.55   turn      4.1    load      1.455
    bias      5.0    dummy     6.48   line      7.96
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

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Metal 2 reaches 0.085 past the cut sideways, so that narrow tracks can
# pass through
proc via1 {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect m2   [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square via2 $x $y 0.14
    square m3   $x $y 0.17
}

proc via3 {x y} {
    square m3   $x $y 0.2
    square via3 $x $y 0.16
    square m4   $x $y 0.2
}

# Metal 1 under a via1 must reach 0.03 past both ends of one side
proc landing {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
}

# Contact of a resistor end up to metal 3
proc stack {x y} {
    landing $x $y
    via2 $x $y
}

proc pin {name layer x y port} {
    box values [ongrid [expr {$x - 0.1}]] [ongrid [expr {$y - 0.1}]] \
               [ongrid [expr {$x + 0.1}]] [ongrid [expr {$y + 0.1}]]
    label $name c $layer
    port make $port
}

# Substrate tap strip under a metal 1 rail
proc tap {x1 x2 y} {
    hline psd  $x1 $x2 $y 0.41
    hline psc  [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.17
    hline li   [expr {$x1 + 0.04}] [expr {$x2 - 0.04}] $y 0.17
    hline mcon [expr {$x1 + 0.12}] [expr {$x2 - 0.12}] $y 0.17
    hline m1   $x1 $x2 $y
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

proc generate {name type x y angle args} {
    set parameters [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} $args { dict set parameters $key $value }
    device $name sky130_fd_pr__$type $x $y $angle $parameters
}

proc mos {name x y angle args} {
    generate $name nfet_01v8 $x $y $angle guard 0 {*}$args
}

# Row of devices, left to right, whose neighbours share their end contact.
#   segments  gate, angle and contact-column nets of each device
#   sd        net -> via height over the diffusion centre
#   top       gate -> track height over the top pad row, 0 on the pads
#   bottom    the same under the bottom pad row
#   reach     net -> x interval that its metal 2 track must cover beyond
#             the columns or pads that it serves
#   bare      1 leaves metal 1 off the columns but for one contact each,
#             and narrows the tracks to 0.14 um between their vias
proc row {prefix spec x0 y segments sd top bottom reach {bare 0}} {
    set w [dict get $spec w]
    set l [dict get $spec l]

    # devices, their columns and gate pads
    # The generator puts the gate contact of finger 0 at the bottom and
    # alternates. Turned by 180 degrees, finger 0 is the rightmost, on top.
    # A single finger gets one gate contact, on top when turned, and its
    # contacts sit closer together than the pitch.
    set x $x0
    set columns {}
    set pads {}
    set index 0
    foreach segment $segments {
        lassign $segment gate angle nets
        set nf [expr {[llength $nets] - 1}]
        set extra {}
        if {$bare} { set extra {viasrc 0 viadrn 0 diffcov 60} }
        set step $::pitch
        set origin $y
        if {$nf == 1} {
            set step $::single
            lappend extra topc 0
            set origin [expr {$y + ($angle == 180 ? 1 : -1) * $::padshift}]
        }
        mos $prefix$index [expr {$x + $nf * $step / 2.0}] $origin $angle w $w l $l nf $nf {*}$extra
        incr index
        for {set k [expr {$columns eq "" ? 0 : 1}]} {$k <= $nf} {incr k} {
            lappend columns [expr {$x + $k * $step}] [lindex $nets $k]
        }
        for {set i 0} {$i < $nf} {incr i} {
            set finger [expr {$angle == 180 ? $nf - 1 - $i : $i}]
            set side [expr {(($finger % 2) ^ ($angle == 180)) ? 1 : -1}]
            lappend pads [expr {$x + ($i + 0.5) * $step}] $side $gate
        }
        set x [expr {$x + $nf * $step}]
    }

    # source and drain
    set served {}
    foreach {cx net} $columns {
        if {![dict exists $sd $net]} continue
        set cy [expr {$y + [dict get $sd $net]}]
        landing $cx $cy
        if {$bare} { square mcon $cx $cy 0.085 }
        dict lappend served $net,0 $cx
    }
    dict for {net dy} $sd {
        track $net [expr {$y + $dy}] [dict get $served $net,0] $reach [expr {$bare ? 0.14 : 0.26}]
    }

    # gate pads, each with a via on the pad or a stub out to its track
    set edge [expr {$w / 2.0 + $::padgap}]
    foreach {px side gate} $pads {
        set py [expr {$y + $side * $edge}]
        set offset [dict get [lindex [list $bottom $top] [expr {$side > 0}]] $gate]
        dict lappend served $gate,$side $px
        if {$offset == 0} {
            rect m1 [expr {$px - 0.16}] [expr {$py - 0.13}] [expr {$px + 0.16}] [expr {$py + 0.13}]
            via1 $px $py
        } else {
            set end [expr {$py + $side * $offset}]
            vline m1 $px $py [expr {$end + $side * 0.16}] 0.26
            via1 $px $end
        }
    }
    foreach side {1 -1} tracks [list $top $bottom] {
        dict for {gate offset} $tracks {
            track $gate [expr {$y + $side * ($edge + $offset)}] [dict get $served $gate,$side] $reach [expr {$bare ? 0.14 : 0.26}]
        }
    }
    return $x
}

# Metal 2 track of net at y over the vias at xs and out to the net's reach
proc track {net y xs reach {width 0.26}} {
    set xs [lsort -real $xs]
    lassign [dict get $reach $net] left right
    set left  [expr {min($left, [lindex $xs 0] - 0.25)}]
    set right [expr {max($right, [lindex $xs end] + 0.25)}]
    hline m2 $left $right $y $width
}

# Shorted dummy beyond the end column at xend, with every terminal on the
# metal 1 rail at rail. side is -1 left of the row and 1 right of it.
proc dummy {name spec xend side y rail} {
    set w [dict get $spec w]
    set l [dict get $spec l]
    set x [expr {$xend + $side * (3 * $::contact + 0.27 + $l / 2.0)}]
    set half [expr {$l / 2.0 + $::contact + 0.115}]
    set reach [expr {$w / 2.0 + $::padgap + 0.115}]
    mos $name $x $y 0 w $w l $l nf 1
    rect m1 [expr {$x - $half}] [expr {$y - $reach}] [expr {$x + $half}] [expr {$y + $reach}]
    rect m1 [expr {$x - $half}] $y [expr {$x + $half}] $rail
    return $x
}

# ----------------------------------------------------------------------------
# Tail and input pair
# ----------------------------------------------------------------------------
proc transistors {} {
    global level offset middle pair tail
    set tailx [expr {$middle + $offset(tail)}]
    set vbnx  [expr {$middle + $offset(vbn)}]

    # tail rows, 22 fingers each
    set x0 [expr {$middle - 11 * $::pitch}]
    set x1 [expr {$middle + 11 * $::pitch}]
    set pad [expr {[dict get $tail w] / 2.0 + $::padgap}]
    set nets {}
    for {set k 0} {$k <= 22} {incr k} { lappend nets [expr {$k % 2 ? "tail" : "vss"}] }
    foreach k {0 1 2 3} {
        set y $level(tail$k)
        set rail $level(rail$k)
        set left  [dummy tail${k}dummy0 $tail $x0 -1 $y $rail]
        set right [dummy tail${k}dummy1 $tail $x1 1 $y $rail]
        set span [list [expr {$left - 0.16}] [expr {$right + 0.16}]]
        row tail$k $tail $x0 $y [list [list vbn 0 $nets]] {vss -0.22 tail 0.22} \
            {vbn 0} {vbn 0} [dict create vss $span tail $span vbn $span]
        via1 $left [expr {$y - 0.22}]
        via1 $right [expr {$y - 0.22}]
        via2 $tailx [expr {$y + 0.22}]
        foreach side {1 -1} {
            via2 $vbnx [expr {$y + $side * $pad}]
        }
    }
    set reach [expr {$pad + 0.17}]
    vline m3 $vbnx [expr {$level(tail0) - $reach}] [expr {$level(tail3) + $reach}]

    # The tail line reaches past the drainp track to cross every pair track.
    vline m3 $tailx [expr {$level(tail0) + 0.05}] [expr {$level(pair) + 0.77}]
    via2 $tailx $level(pair)

    # input pair, two strips of 15 fingers around a 1.13 um gap
    # XMp (gatep, A) and XMn (gaten, B) share drain columns two fingers at a
    # time, so each keeps one finger of its own at an outer end. The left
    # strip holds A pairs 0, 1, 3 and 4 counted outwards, B pairs 2, 5 and
    # 6 and the lone A finger, and the right strip mirrors it with A and B
    # exchanged. The gap sets both centroids on the middle within 1 nm.
    set gap 1.13
    set y $level(pair)
    set A {tail drainn tail drainn tail}
    set B {tail drainp tail drainp tail}
    set left [list \
        {gatep 180 {drainn tail}} \
        [list gaten 0 $B] [list gatep 0 $A] \
        {gaten 0 {tail drainp tail}} [list gatep 0 $A]]
    set right [list \
        [list gaten 180 $B] {gatep 180 {tail drainn tail}} \
        [list gaten 180 $B] [list gatep 180 $A] \
        {gaten 0 {tail drainp}}]
    set gatel [expr {$middle - $offset(gate)}]
    set gater [expr {$middle + $offset(gate)}]
    set centre [list [expr {$middle - $offset(drain) - 0.2}] [expr {$middle + $offset(drain) + 0.2}]]
    set reach [dict create tail $centre drainn $centre drainp $centre \
        gatep [list [expr {$gatel - 0.2}] $middle] gaten [list $middle [expr {$gater + 0.2}]]]
    # Each drain track runs beside the pad row of the other device's gate,
    # which is in phase with it, because the track coupling then adds less
    # to the drain load than next to its own gate.
    set sd {tail 0 drainn -0.6 drainp 0.6}
    set top    [list gatep 0 gaten $::track]
    set bottom [list gaten 0 gatep $::track]
    set x0 [expr {$middle - $gap / 2.0 - 14 * $::pitch - $::single}]
    set x1 [expr {$middle + $gap / 2.0}]
    row pairl $pair $x0 $y $left $sd $top $bottom $reach 1
    set x1 [row pairr $pair $x1 $y $right $sd $top $bottom $reach 1]
    dummy pairdummy0 $pair $x0 -1 $y $level(rail4)
    dummy pairdummy1 $pair $x1 1 $y $level(rail4)

    # gate lines
    set pad [expr {[dict get $pair w] / 2.0 + $::padgap}]
    foreach {x dy} [list $gatel $pad $gater [expr {$pad + $::track}] \
                         $gater [expr {-$pad}] $gatel [expr {-$pad - $::track}]] {
        via2 $x [expr {$y + $dy}]
    }
    set low [expr {$y - $pad - $::track - 0.17}]
    foreach x [list $gatel $gater] {
        vline m3 $x $low [expr {$level(gate) + 0.2}]
    }

    # drain lines
    # Each starts below the drainn track, so that both cross the same tracks.
    foreach {net side dy} {drainn -1 -0.6 drainp 1 0.6} {
        set x [expr {$middle + $side * $offset(drain)}]
        via2 $x [expr {$y + $dy}]
        vline m3 $x [expr {$y - 0.77}] [expr {$level(drain) + 0.8}]
    }

    # substrate rails and straps
    set left  [expr {$middle - $offset(rail)}]
    set right [expr {$middle + $offset(rail)}]
    foreach k {0 1 2 3 4 5} {
        tap $left $right $level(rail$k)
    }
    foreach side {-1 1} {
        vline m1 [expr {$middle + $side * $offset(strap)}] $level(rail0) $level(rail5)
    }
}

# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------
# The kit has fixed-width generators for res_high_po. The 0.69 um one draws
# the 1 um bias resistors once its wmax is raised, and Magic extracts them
# as res_high_po w=1. Order from the left: XRbn, dummy, XRgp, dummy, XRln,
# XRlp, dummy, XRgn, dummy, XRbp. The line resistors are longer than
# the gate resistors and stand higher, with their lower ends level, and
# each sits next to its line capacitor to keep the clock line short.
proc resistors {} {
    global level offset middle load gatebias linebias
    set y $level(res)

    # loads
    # The two loads stand 1.5 um apart, each with its dummy outside, so that
    # their drain ends do not face each other across the minimum gap.
    set end [expr {[dict get $load l] / 2.0 - 0.08}]
    foreach side {-1 1} name {n p} {
        set x [expr {$middle + $side * ($offset(load) + $::loadpitch / 2.0)}]
        generate load$name res_high_po_1p41 $x $y 0 nx 2 guard 0 {*}$load
        set x [expr {$middle + $side * ($offset(load) + $::loadpitch)}]
        rect m1 [expr {$x - 0.15}] $level(rail5) [expr {$x + 0.15}] [expr {$y + $end + 2.13}]
        set x [expr {$middle + $side * $offset(drain)}]
        stack $x $level(drain)
        via3 $x [expr {$level(drain) + 0.6}]
    }
    set x [expr {$offset(load) + 0.655}]
    rect m1 [expr {$middle - $x}] [expr {$y + $end + 0.1}] [expr {$middle + $x}] $level(vdd)

    # bias resistors
    set w [dict get $linebias w]
    set end [expr {[dict get $linebias l] / 2.0 - 0.08}]
    foreach side {-1 1} name {n p} {
        set x [expr {$middle + $side * $offset(bias)}]
        generate gate$name res_high_po_0p69 $x $y 0 guard 0 wmax $w {*}$gatebias
        set x [expr {$middle + $side * ($offset(line) + $offset(dummy)) / 2.0}]
        generate line$name res_high_po_0p69 $x $level(lineres) 0 nx 2 guard 0 wmax $w {*}$linebias
        set x [expr {$middle + $side * $offset(dummy)}]
        set top [expr {$level(lineres) + $end + 2.13}]
        rect m1 [expr {$x - 0.15}] $level(rail5) [expr {$x + 0.15}] $top
    }
    foreach side {-1 1} {
        set line [expr {$middle + $side * $offset(line)}]
        set gate [expr {$middle + $side * $offset(bias)}]
        landing $line $level(vck)
        landing $gate $level(vbin)
        stack $line $level(line)
        stack $gate $level(gate)
        hline m3 [expr {$middle + $side * $offset(gate)}] $gate $level(gate) 0.4
    }
    hline m2 [expr {$middle - $offset(line) - 0.16}] [expr {$middle + $offset(line) + 0.16}] $level(vck)
    hline m2 [expr {$middle - $offset(bias) - 0.16}] [expr {$middle + $offset(bias) + 0.16}] $level(vbin)
}

# ----------------------------------------------------------------------------
# Capacitors
# ----------------------------------------------------------------------------
# The top plate (metal 4) takes the first terminal of the schematic. The
# generator brings the bottom plate up to metal 4 along one side, which
# faces the middle on the input capacitors and the outside on the line
# capacitors, where the drains come in on metal 4.
proc capacitors {} {
    global level offset middle incap linecap
    foreach side {-1 1} net {n p} {
        set turn [expr {$side < 0 ? 0 : 180}]
        set x [expr {$middle + $side * $offset(incap)}]
        generate incap$net cap_mim_m3_1 $x $level(incap) $turn {*}$incap
        square m4 $x $level(incap) 0.5
        set x [expr {$middle + $side * $offset(linecap)}]
        generate linecap$net cap_mim_m3_1 $x $level(linecap) [expr {180 - $turn}] {*}$linecap

        # bottom plates to the gate lines and the line resistors
        set plate [expr {$middle + $side * ($offset(plate) + 0.2)}]
        hline m3 $plate [expr {$middle + $side * $offset(gate)}] $level(pair) 0.4
        set plate [expr {$middle + $side * ($offset(lineplate) + 0.2)}]
        hline m3 $plate [expr {$middle + $side * $offset(line)}] $level(line) 0.4

        # drains to the top plates of the line capacitors
        # Each drain turns outwards at once, so the two never run side by side.
        set drain [expr {$middle + $side * $offset(drain)}]
        set turn  [expr {$middle + $side * $offset(turn)}]
        set plate [expr {$middle + $side * ($offset(lineplate) + 0.6)}]
        set low   [expr {$level(drain) + 0.6}]
        hline m4 [expr {$drain - $side * 0.2}] $turn $low 0.4
        vline m4 $turn [expr {$low - 0.2}] [expr {$level(entry) + 0.2}] 0.4
        hline m4 $turn $plate $level(entry) 0.4
    }
}

# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------
proc buffer {} {
    global level offset middle
    transistors
    resistors
    capacitors

    # ports, in the order of the schematic
    set index 0
    foreach {net layer x y} [list \
            inp  m4 [expr {$middle - $offset(incap)}]           $level(incap) \
            inn  m4 [expr {$middle + $offset(incap)}]           $level(incap) \
            ckp  m3 [expr {$middle + $offset(lineplate) - 0.1}] $level(line) \
            ckn  m3 [expr {$middle - $offset(lineplate) + 0.1}] $level(line) \
            vbn  m3 [expr {$middle + $offset(vbn)}]             $level(rail1) \
            vbin m2 $middle                                     $level(vbin) \
            vck  m2 $middle                                     $level(vck) \
            vdd  m1 $middle                                     [expr {$level(vdd) - 0.2}] \
            vss  m1 $middle                                     $level(rail0)] {
        pin $net $layer $x $y [incr index]
    }

    # inner nodes, labelled without ports so that extraction keeps their names
    foreach {net x y} [list \
            tail   $middle                                  $level(rail4) \
            gatep  [expr {$middle - $offset(gate)}]         $level(rail5) \
            gaten  [expr {$middle + $offset(gate)}]         $level(rail5) \
            drainn [expr {$middle - $offset(drain)}]        $level(rail5) \
            drainp [expr {$middle + $offset(drain)}]        $level(rail5)] {
        box values [ongrid [expr {$x - 0.1}]] [ongrid [expr {$y - 0.1}]] \
                   [ongrid [expr {$x + 0.1}]] [ongrid [expr {$y + 0.1}]]
        label $net c m3
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# A Tcl error would leave Magic waiting at its prompt, so it ends the run.
if {[catch {
    units microns
    load todiv_inbuf
    buffer
    gds write todiv_inbuf.gds
} message]} {
    puts stderr "todiv_inbuf.tcl: $message"
    exit 1
}
quit -noprompt
