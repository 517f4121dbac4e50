# ============================================================================
# todiv_outbuf.tcl          Magic layout of the output buffer
# ============================================================================
# Run it through `make layout`, in an empty folder, because Magic loads a
# stale .mag of a cell's name in place of the cell that is drawn here.

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------
# The generators take w as the width of one finger.
#
#             w      l          devices     arrangement
set pair  { w 2    l 0.15 }  ;# XMp, XMn    3 + 3 fingers around 6, A BB A
set tail  { w 1    l 0.15 }  ;# XMtail      two rows of 14 fingers
set load  { w 2    l 10   }  ;# XRln, XRlp  side by side between dummies

# ----------------------------------------------------------------------------
# Generator geometry
# ----------------------------------------------------------------------------
set pitch    0.48          ;# finger pitch of a multi-finger device at l = 0.15
set contact  0.145         ;# diffusion beyond the centre of an end contact
set padgap   0.275         ;# diffusion edge to gate-contact centre
set track    0.42          ;# metal 2 track pitch beyond a pad row
set gap      0.62          ;# end contacts of two devices whose diffusions are apart
set respitch 2.48          ;# resistor pitch, w + 0.48
set resmetal {-0.055 2.05} ;# metal 1 of a resistor's end contact, from the body end

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Rows from the bottom: substrate rails between two tail rows and the
# input pair, then the loads, with vdd along the top.
set middle 6.0
array set level {
    rail0 0.4    tail0 1.85   rail1 3.3    tail1 4.75   rail2 6.2
    pair  8.5    rail3 10.8   load  18.8   vdd   26.3
}
array set line {
    inp  0.9    inn  11.1
    outn 4.76   outp 7.24
    tail 6.0    vbn  4.8
    vss  {0.4 11.6}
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

proc mos {name x y angle args} {
    set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set parameters guard 0
    foreach {key value} $args { dict set parameters $key $value }
    device $name sky130_fd_pr__nfet_01v8 $x $y $angle $parameters
}

# Row of devices, left to right. Neighbours share their end contact where
# it is one net and sit a gap apart where it is not.
#   segments  gate, angle and contact-column nets of each device
#   sd        net -> via height over the diffusion centre
#   top       gate -> track height over the top pad row, 0 on the pads
#   bottom    the same under the bottom pad row
#   span      x extent of every metal 2 track of the row
proc row {prefix spec x0 y segments sd top bottom span} {
    set w [dict get $spec w]
    set l [dict get $spec l]

    # devices, their columns and gate pads
    # The generator puts the gate contact of finger 0 at the bottom and
    # alternates. Turned by 180 degrees, a device starts at the top.
    set x $x0
    set last {}
    set columns {}
    set pads {}
    set index 0
    foreach segment $segments {
        lassign $segment gate angle nets
        set nf [expr {[llength $nets] - 1}]
        if {$last ne {} && [lindex $nets 0] ne $last} { set x [expr {$x + $::gap}] }
        mos $prefix$index [expr {$x + $nf * $::pitch / 2.0}] $y $angle w $w l $l nf $nf
        incr index
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k > 0 || [lindex $nets 0] ne $last} {
                lappend columns [expr {$x + $k * $::pitch}] [lindex $nets $k]
            }
        }
        for {set i 0} {$i < $nf} {incr i} {
            set side [expr {(($i % 2) ^ ($angle == 180)) ? 1 : -1}]
            lappend pads [expr {$x + ($i + 0.5) * $::pitch}] $side $gate
        }
        set x [expr {$x + $nf * $::pitch}]
        set last [lindex $nets end]
    }
    lassign $span left right

    # source and drain
    foreach {cx net} $columns {
        if {[dict exists $sd $net]} { landing $cx [expr {$y + [dict get $sd $net]}] }
    }
    dict for {net dy} $sd {
        hline m2 $left $right [expr {$y + $dy}]
    }

    # gate pads, each with a via on the pad or a stub out to its track
    set edge [expr {$w / 2.0 + $::padgap}]
    foreach {px side gate} $pads {
        set py [expr {$y + $side * $edge}]
        set offset [dict get [lindex [list $bottom $top] [expr {$side > 0}]] $gate]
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
            hline m2 $left $right [expr {$y + $side * ($edge + $offset)}]
        }
    }
}

# Shorted dummy beyond the end column at xend, with every terminal on the
# metal 1 rail at rail. side is -1 left of the row and 1 right of it, and
# the dummy's x is returned.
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
# Buffer
# ----------------------------------------------------------------------------
proc buffer {} {
    global level line middle pair tail load

    # tail rows, 14 fingers each
    set x0 [expr {$middle - 7 * $::pitch}]
    set x1 [expr {$middle + 7 * $::pitch}]
    set pad [expr {[dict get $tail w] / 2.0 + $::padgap}]
    set nets {}
    for {set k 0} {$k <= 14} {incr k} { lappend nets [expr {$k % 2 ? "tail" : "vss"}] }
    foreach {name y rail} [list tail0 $level(tail0) $level(rail0) tail1 $level(tail1) $level(rail1)] {
        set left  [dummy ${name}dummy0 $tail $x0 -1 $y $rail]
        set right [dummy ${name}dummy1 $tail $x1 1 $y $rail]
        row $name $tail $x0 $y [list [list vbn 0 $nets]] {vss -0.22 tail 0.22} \
            {vbn 0} {vbn 0} [list [expr {$left - 0.16}] [expr {$right + 0.16}]]
        via1 $left [expr {$y - 0.22}]
        via1 $right [expr {$y - 0.22}]
        via2 $line(tail) [expr {$y + 0.22}]
        foreach side {1 -1} {
            via2 $line(vbn) [expr {$y + $side * $pad}]
        }
    }
    set reach [expr {$pad + 0.17}]
    vline m3 $line(vbn) [expr {$level(tail0) - $reach}] [expr {$level(tail1) + $reach}]

    # The tail line reaches past the outn track to cross both drain tracks.
    vline m3 $line(tail) [expr {$level(tail0) + 0.05}] [expr {$level(pair) + 0.77}]
    via2 $line(tail) $level(pair)

    # input pair, A BB A with the outer halves turned against each other
    set x0 [expr {$middle - 6 * $::pitch - $::gap}]
    set x1 [expr {$middle + 6 * $::pitch + $::gap}]
    set segments {
        {inp 0   {tail outn tail outn}}
        {inn 0   {outp tail outp tail outp tail outp}}
        {inp 180 {outn tail outn tail}}
    }
    set y $level(pair)
    row pair $pair $x0 $y $segments {tail 0 outn 0.6 outp -0.6} \
        [list inp 0 inn $::track] [list inn 0 inp $::track] \
        [list [expr {$line(inp) - 0.2}] [expr {$line(inn) + 0.2}]]
    dummy pairdummy0 $pair $x0 -1 $y $level(rail2)
    dummy pairdummy1 $pair $x1 1 $y $level(rail2)

    # inputs
    set pad [expr {[dict get $pair w] / 2.0 + $::padgap}]
    foreach {net dy} [list inp $pad inn [expr {$pad + $::track}] \
                          inn [expr {-$pad}] inp [expr {-$pad - $::track}]] {
        via2 $line($net) [expr {$y + $dy}]
    }
    set reach [expr {$pad + $::track + 0.17}]
    foreach net {inp inn} {
        vline m3 $line($net) [expr {$y - $reach}] [expr {$y + $reach}]
    }

    # loads, between shorted dummies
    # The kit has fixed-width generators for res_high_po. The 1.41 um one
    # draws the 2 um width of the schematic once its wmax is raised, and
    # Magic extracts it as res_high_po w=2 l=10.
    set parameters [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set parameters w [dict get $load w]
    dict set parameters wmax [dict get $load w]
    dict set parameters l [dict get $load l]
    dict set parameters nx 4
    dict set parameters guard 0
    device loads sky130_fd_pr__res_high_po_1p41 $middle $level(load) 0 $parameters
    lassign $::resmetal inner outer
    set half [expr {[dict get $load w] / 2.0 - 0.05}]
    set end [expr {[dict get $load l] / 2.0}]
    foreach side {-1 1} {
        set x [expr {$middle + $side * 1.5 * $::respitch}]
        rect m1 [expr {$x - $half}] $level(rail3) [expr {$x + $half}] [expr {$level(load) + $end + $outer}]
    }
    set x [expr {0.5 * $::respitch + $half}]
    rect m1 [expr {$middle - $x}] [expr {$level(load) + $end + $inner}] [expr {$middle + $x}] $level(vdd)
    hline m1 [lindex $line(vss) 0] [lindex $line(vss) 1] $level(vdd) 0.4

    # outputs, alike in length and in what they cross
    # Each line starts below the lower drain track, so that outn and outp
    # cross the same tracks on their way to the loads.
    set contact [expr {$level(load) - $end - ($inner + $outer) / 2.0}]
    foreach {net dy} {outn 0.6 outp -0.6} {
        via2 $line($net) [expr {$level(pair) + $dy}]
        via1 $line($net) $contact
        via2 $line($net) $contact
        vline m3 $line($net) [expr {$level(pair) - 0.77}] [expr {$contact + 0.17}]
    }

    # substrate rails and straps
    lassign $line(vss) left right
    foreach key {rail0 rail1 rail2 rail3} {
        tap [expr {$left - 0.1}] [expr {$right + 0.1}] $level($key)
        hline m1 [expr {$left - 0.2}] [expr {$right + 0.2}] $level($key)
    }
    foreach x $line(vss) {
        vline m1 $x $level(rail0) $level(rail3)
    }

    # ports, in the order of the schematic
    set index 0
    foreach {net layer x y} [list \
            inp  m3 $line(inp)  $level(pair) \
            inn  m3 $line(inn)  $level(pair) \
            outp m3 $line(outp) $level(rail3) \
            outn m3 $line(outn) $level(rail3) \
            vbn  m3 $line(vbn)  $level(rail1) \
            vdd  m1 $middle     $level(vdd) \
            vss  m1 $middle     $level(rail0)] {
        pin $net $layer $x $y [incr index]
    }

    # tail node, named for probes
    box values [ongrid [expr {$line(tail) - 0.1}]] [ongrid [expr {$level(rail2) - 0.1}]] \
               [ongrid [expr {$line(tail) + 0.1}]] [ongrid [expr {$level(rail2) + 0.1}]]
    label tail c m3
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# A Tcl error would leave Magic waiting at its prompt, so it ends the run.
if {[catch {
    units microns
    load todiv_outbuf
    buffer
    gds write todiv_outbuf.gds
} message]} {
    puts stderr "todiv_outbuf.tcl: $message"
    exit 1
}
quit -noprompt
