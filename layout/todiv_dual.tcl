# ============================================================================
# todiv_dual.tcl          Magic layout of the divide-by-4/5 stage
# ============================================================================
# Run it in an empty folder, because Magic loads a stale .mag of a cell's
# name in place of the cell that is drawn here.

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Two rows of gate tiles face a channel of metal 2 lanes that carries every
# gate net. Devices sit on a slot grid with their gate pads toward the
# channel, and the lower row is the upper one mirrored and moved by half a
# slot, so that the gate stubs of the two rows never meet. Source and drain
# columns rise to a bundle of metal 2 tracks in each tile, and metal 3 ties
# join a bundle track to its channel lane or to vdd.
#
# The multiplexer outputs and the state outputs drive 2 to 5 kohm loads, so
# a femtofarad of wire on them moves an edge by a few picoseconds. These
# eight nets run on metal 4 over the channel, and none lies on the lane next
# to its complement, because coupling within a differential pair counts
# twice. The output multiplexer sits between the request latch and the
# output buffer, which keeps its output net short.
set pitch      1.3    ;# device slot
set track      0.42   ;# metal 2 lane and track pitch
set padgap(n)  0.275  ;# diffusion edge to gate-contact centre, nfet
set padgap(p)  0.32   ;# the same, pfet
set shift(n)   0.155  ;# cell origin below the diffusion centre, no top contact
set shift(p)   0.18   ;# the same, pfet
set clearance  0.7    ;# channel edge to the diffusion bottom
set devices(0) 4.4    ;# diffusion bottom to the first bundle track, upper row
set devices(1) 5.4    ;# the same, lower row with the 5 um timing capacitor
set bundle     10     ;# bundle tracks of every tile
set resgap     1.0    ;# substrate rail to the lowest resistor contact
set resband(0) 14.6   ;# lowest resistor contact to the vdd rail, upper row
set resband(1) 9.1    ;# the same, lower row with loads of 4.5 um and less

# Channel lanes, top to bottom, with nets of disjoint reach sharing a lane.
# The four phase lanes sit together, so that the upper multiplexer's stubs
# and the lower one's cross them in equal number. Empty lanes keep the
# state nets away from omn, so that a move of one state bit does not reach
# one side of the output multiplexer, and keep the look-ahead nets apart.
set lanes {
    omp mcp mcn mcb rp rn sp sn mc omn pd {} {} up {} ap {} bp
    {ip denb} {qp pbias} {in rtime} {qn vbn}
    den un an rst vbd bn map man lan mbp mbn {} {} lap
}

# Nets on metal 4, each over its own lane, which holds only its via stacks
set sky {omp omn ap an bp bn lap lan}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------
# While ::flip is set, every point is mirrored about the channel's centre
# line, so that the lower row is drawn by the same code as the upper one.
set flip 0

proc ongrid {v} { expr {round($v / 0.005) * 0.005} }

proc rect {layer x1 y1 x2 y2} {
    if {$::flip} {
        set y1 [expr {-$y1}]
        set y2 [expr {-$y2}]
    }
    box values [ongrid [expr {min($x1, $x2)}]] [ongrid [expr {min($y1, $y2)}]] \
               [ongrid [expr {max($x1, $x2)}]] [ongrid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer x1 x2 y {width 0.26}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 {width 0.3}} {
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

# Metal 3 around a via3 is drawn tall enough for the metal 3 minimum area
proc via3 {x y} {
    rect m3   [expr {$x - 0.17}] [expr {$y - 0.36}] [expr {$x + 0.17}] [expr {$y + 0.36}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Metal 1 under a via1 must reach 0.03 past both ends of one side
proc landing {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    via1 $x $y
}

proc pin {name layer x y {port 0}} {
    if {$::flip} { set y [expr {-$y}] }
    box values [ongrid [expr {$x - 0.1}]] [ongrid [expr {$y - 0.1}]] \
               [ongrid [expr {$x + 0.1}]] [ongrid [expr {$y + 0.1}]]
    label $name c $layer
    if {$port} { port make $port }
}

# Substrate (p) or n-well (n) tap under metal 1, horizontal or vertical
proc tap {kind x1 y1 x2 y2} {
    set horizontal [expr {$x2 - $x1 > $y2 - $y1}]
    foreach {layer inset width} [list ${kind}sd 0 0.41 ${kind}sc 0.12 0.17 li 0.04 0.17 \
                                      mcon 0.12 0.17 m1 0 0.26] {
        if {$horizontal} {
            hline $layer [expr {$x1 + $inset}] [expr {$x2 - $inset}] [expr {($y1 + $y2) / 2.0}] $width
        } else {
            vline $layer [expr {($x1 + $x2) / 2.0}] [expr {$y1 + $inset}] [expr {$y2 - $inset}] $width
        }
    }
}

# Vertical wires of the channel and every metal 3 tie, kept for the overlap
# check at the end
set verticals {}
set risers {}

proc note {layer x y1 y2 width net} {
    lappend ::verticals [list $layer $x [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $width $net $::flip]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# magic::gencell drops a new use at the box, away from the drawing. The use
# is then placed again with its origin at (x, y), mirrored in the lower row.
set parking 0

proc generate {name model x y args} {
    set parameters [sky130::sky130_fd_pr__${model}_defaults]
    dict set parameters guard 0
    foreach {key value} $args { dict set parameters $key $value }
    set spot [expr {2000 + 40 * [incr ::parking]}]
    box values $spot $spot $spot $spot
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    if {$::flip} { set y [expr {-$y}] }
    box values 0 0 0 0
    getcell $definition [expr {$::flip ? "v" : 0}] child 0 0 parent [ongrid $x] [ongrid $y]
    identify $name
}

# Channel lane of a net in the drawing frame of the row
proc lane {net} {
    expr {$::flip ? -$::lane($net) : $::lane($net)}
}

# Global name of a tile's local net
proc outer {net} {
    if {[dict exists $::map $net]} { return [dict get $::map $net] }
    return $net
}

# Source or drain column up to its bundle track, or vss up to the rail
proc column {x y net} {
    if {$net eq "vss"} {
        vline m1 $x $y [expr {$::rail(vss) + 0.13}] 0.23
        return
    }
    set top $::bund($net)
    vline m1 $x $y [expr {$top + 0.16}] 0.23
    landing $x $top
    lappend ::reach($net) $x
}

# Gate stub from a pad row down to the net's channel lane
proc stub {x pad net} {
    set net [outer $net]
    set lane [lane $net]
    vline m1 $x [expr {$lane - 0.16}] $pad 0.26
    via1 $x $lane
    lappend ::span($net) $x
    note m1 $x $lane $pad 0.26 $net
    if {$net in $::sky} { lappend ::risers [list $net $x $lane $::flip] }
}

# Via stack from a gate stub up to its metal 4 run, moved along the lane to
# the nearest place clear of every metal 3 tie. Stacks are placed after both
# rows, because a tie drawn later may pass the stub.
proc rise {net x lane} {
    foreach shift {0 0.3 -0.3 0.45 -0.45 0.65 -0.65 0.9 -0.9} {
        set spot [expr {$x + $shift}]
        set low  [expr {($::flip ? -1 : 1) * $lane - 0.36}]
        set high [expr {$low + 0.72}]
        set clear 1
        foreach wire $::verticals {
            lassign $wire layer x2 low2 high2 width2 net2 flip2
            if {$layer ne "m3" || $net eq $net2} continue
            if {$flip2} { lassign [list [expr {-$high2}] [expr {-$low2}]] low2 high2 }
            if {abs($spot - $x2) < (0.34 + $width2) / 2.0 + 0.3 && $low < $high2 + 0.5 && $low2 < $high + 0.5} {
                set clear 0
                break
            }
        }
        if {$clear} break
    }
    if {!$clear} { error "no place for the via stack of $net near x = $x" }
    lappend ::pads($net) [list [expr {min($x, $spot) - 0.3}] [expr {max($x, $spot) + 0.3}]]
    via2 $spot $lane
    via3 $spot $lane
    note m3 $spot [expr {$lane - 0.36}] [expr {$lane + 0.36}] 0.34 $net
    lappend ::span($net) $spot
}

# Metal 3 tie at x through every y of ys, with a via at each
proc tie {net x ys} {
    set low  [::tcl::mathfunc::min {*}$ys]
    set high [::tcl::mathfunc::max {*}$ys]
    vline m3 $x [expr {$low - 0.17}] [expr {$high + 0.17}]
    foreach y $ys { via2 $x $y }
    if {$net in $::sky} { via3 $x [lane $net] }
    note m3 $x $low $high 0.34 $net
}

# Tie of a bundle track to its channel lane
proc link {net slot} {
    set x [expr {$::tilex + $slot * $::pitch}]
    lappend ::reach($net) $x
    set name [outer $net]
    lappend ::span($name) $x
    tie $name $x [list $::bund($net) [lane $name]]
}

# Tie of the vdd bundle track up to the vdd rail
proc supply {slot} {
    set x [expr {$::tilex + $slot * $::pitch}]
    lappend ::reach(vdd) $x
    tie vdd $x [list $::bund(vdd) $::rail(vdd)]
    via1 $x $::rail(vdd)
}

# Device in the next free slots: type n, lvt or p, w and l of one finger,
# the net of every contact column left to right, and the gate net. A gate
# on vss makes a dummy, with the gate tied to its left column.
proc device {name type w l nf columns gate} {
    global pitch slot tilex base
    set kind [expr {$type eq "p" ? "p" : "n"}]
    set model [dict get {n nfet_01v8 lvt nfet_01v8_lvt p pfet_01v8} $type]
    set step [expr {$l + 0.29}]
    set span [expr {$nf * $step + 0.29}]
    set slots [expr {int(ceil(($span + 0.27) / $pitch - 1e-6))}]
    set x [expr {$tilex + ($slot + ($slots - 1) / 2.0) * $pitch}]
    set grid [expr {$tilex + ($slot + ($slots - 1) / 2) * $pitch}]
    incr slot $slots
    generate $name $model $x [expr {$base + $w / 2.0 - $::shift($kind)}] w $w l $l nf $nf topc 0
    if {$kind eq "p"} {
        lappend ::pwell [expr {$x - $span / 2.0}] [expr {$x + $span / 2.0}]
    }

    # columns
    set middle [expr {$base + $w / 2.0}]
    set k 0
    foreach net $columns {
        column [expr {$x + ($k - $nf / 2.0) * $step}] $middle $net
        incr k
    }

    # pads, one bar along the pad row
    set pad [expr {$base - $::padgap($kind)}]
    set left  [expr {min($grid, $x - ($nf - 1) / 2.0 * $step)}]
    set right [expr {max($grid, $x + ($nf - 1) / 2.0 * $step)}]
    hline m1 [expr {$left - 0.145}] [expr {$right + 0.145}] $pad 0.23
    if {$gate eq "vss"} {
        set edge [expr {$x - $nf / 2.0 * $step}]
        hline m1 [expr {$edge - 0.115}] $right $pad 0.23
        vline m1 $edge [expr {$pad - 0.115}] $middle 0.23
    } else {
        stub $grid $pad $gate
    }
}

# Substrate-free slot of an n-well tap on vdd
proc welltap {} {
    set x [expr {$::tilex + $::slot * $::pitch}]
    incr ::slot
    tap n [expr {$x - 0.205}] $::base [expr {$x + 0.205}] [expr {$::base + 1.0}]
    column $x [expr {$::base + 0.5}] vdd
    lappend ::pwell [expr {$x - 0.205}] [expr {$x + 0.205}]
}

proc skip {{count 1}} { incr ::slot $count }

# Poly load at a slot from vdd down to its bundle track and channel lane
proc resistor {name slot l net {w 0.35}} {
    set x [expr {$::tilex + $slot * $::pitch}]
    set bottom [expr {$::rail(vss) + $::resgap}]
    set middle [expr {$bottom + $l / 2.0 + 2.05}]
    if {$w > 0.35} {
        generate $name res_high_po_0p35 $x $middle l $l w $w wmax $w
    } else {
        generate $name res_high_po_0p35 $x $middle l $l
    }
    vline m1 $x [expr {$middle + $l / 2.0 + 1.0}] $::rail(vdd) 0.25
    set contact [expr {$middle - $l / 2.0 - 1.0}]
    landing $x $contact
    set ys [list $contact $::bund($net)]
    lappend ::reach($net) $x
    set net [outer $net]
    if {[info exists ::lane($net)]} {
        lappend ys [lane $net]
        lappend ::span($net) $x
    }
    tie $net $x $ys
}

# Tail array of 1 um units, vss at both ends
proc tail {name units {node tail}} {
    set columns vss
    for {set k 0} {$k < $units} {incr k 2} { lappend columns $node vss }
    device $name n 1 0.5 $units $columns vbt
}

# ----------------------------------------------------------------------------
# Tiles
# ----------------------------------------------------------------------------
proc begin {x map tracks} {
    set ::tilex $x
    set ::slot 0
    set ::map [dict merge {vbt vbd} $map]
    set ::pwell {}
    array unset ::bund
    array unset ::reach
    set k 0
    foreach net $tracks {
        set ::bund($net) [expr {$::base + $::devices($::flip) + $k * $::track}]
        incr k
    }
}

# Bundle tracks, n-well, and the start of the next tile
proc finish {} {
    foreach net [array names ::reach] {
        set xs [lsort -real $::reach($net)]
        hline m2 [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $::bund($net)
    }
    if {[llength $::pwell]} {
        set xs [lsort -real $::pwell]
        rect nwell [expr {[lindex $xs 0] - 0.4}] [expr {$::base - 0.6}] \
                   [expr {[lindex $xs end] + 0.4}] [expr {$::base + 4.5}]
    }
    set ::tilex [expr {$::tilex + ($::slot + 1) * $::pitch}]
    return $::tilex
}

# 4:1 multiplexer, data pairs in a row between dummies
# Neighbouring pairs turn columns of the same net toward each other, so that
# each tree node sees one drain of either output, and the output tracks sit
# apart from each other and from the tree nodes' tracks.
proc mux {prefix x map inputs units rl} {
    foreach k {0 0 1 1 2 2 3 3} side {p n p n p n p n} net $inputs {
        lappend map in$k$side $net
    }
    begin $x $map {qp b0 qn b1 tail {} l0 l1 l2 l3}
    set first [expr {$::tilex}]
    device ${prefix}D0 lvt 4 0.15 1 {vss vss} vss
    foreach k {0 1 2 3} {
        if {$k % 2} {
            device ${prefix}M${k}p lvt 4 0.15 1 [list qn l$k] in${k}p
            device ${prefix}M${k}n lvt 4 0.15 1 [list l$k qp] in${k}n
        } else {
            device ${prefix}M${k}n lvt 4 0.15 1 [list qp l$k] in${k}n
            device ${prefix}M${k}p lvt 4 0.15 1 [list l$k qn] in${k}p
        }
    }
    device ${prefix}D1 lvt 4 0.15 1 {vss vss} vss
    rect lvtn [expr {$first - 0.65}] [expr {$::base - 0.5}] \
              [expr {$::tilex + ($::slot - 1) * $::pitch + 0.65}] [expr {$::base + 4.5}]
    skip
    foreach {name columns gate} {a0 {l0 b0} an a1 {l1 b0} ap a2 {l2 b1} ap a3 {l3 b1} an
                                 b0 {b0 tail} bn b1 {b1 tail} bp} {
        device ${prefix}M$name n 2 0.15 1 $columns $gate
    }
    tail ${prefix}Mt $units
    resistor ${prefix}Rp 2 $rl qp
    resistor ${prefix}Rn 4 $rl qn
    finish
}

# Clock pair, tail and reset sink of every latch, the clock pair last in a
# tile left of its clock's source
proc clocked {prefix units {order first} {wd 2}} {
    if {$order eq "last"} {
        tail ${prefix}Mt $units
        device ${prefix}Mr  n 1 0.15 1 {qp vss} rst
    }
    device ${prefix}Mct n $wd 0.15 1 {trk_s tail} trk
    device ${prefix}Mch n $wd 0.15 1 {hld_s tail} hld
    if {$order ne "last"} {
        device ${prefix}Mr  n 1 0.15 1 {qp vss} rst
        tail ${prefix}Mt $units
    }
}

proc latch {prefix x map units rl wd} {
    begin $x $map {qn qp trk_s hld_s tail}
    device ${prefix}Mdp n $wd 0.15 1 {qn trk_s} dp
    device ${prefix}Mdn n $wd 0.15 1 {qp trk_s} dn
    device ${prefix}Mhp n $wd 0.15 1 {qn hld_s} qp
    device ${prefix}Mhn n $wd 0.15 1 {qp hld_s} qn
    clocked $prefix $units first $wd
    resistor ${prefix}Rp 1 $rl qp
    resistor ${prefix}Rn 3 $rl qn
    finish
}

proc mlatch {prefix x map} {
    begin $x $map {qn qp s1 s0 trk_s hld_s tail}
    device ${prefix}M1p n 2 0.15 1 {qn s1} x1p
    device ${prefix}M1n n 2 0.15 1 {qp s1} x1n
    device ${prefix}M0p n 2 0.15 1 {qn s0} x0p
    device ${prefix}M0n n 2 0.15 1 {qp s0} x0n
    device ${prefix}Ms1 n 2 0.15 1 {s1 trk_s} sp
    device ${prefix}Ms0 n 2 0.15 1 {s0 trk_s} sn
    device ${prefix}Mhp n 2 0.15 1 {qn hld_s} qp
    device ${prefix}Mhn n 2 0.15 1 {qp hld_s} qn
    clocked $prefix 8 last
    resistor ${prefix}Rp 1 4.5 qp
    resistor ${prefix}Rn 3 4.5 qn
    finish
}

# Exclusive-OR pairs of the xor and the xlatch
proc xorpairs {prefix source} {
    device ${prefix}M1p n 2 0.15 1 {qp a1} bp
    device ${prefix}M1n n 2 0.15 1 {qn a1} bn
    device ${prefix}M0p n 2 0.15 1 {qn a0} bp
    device ${prefix}M0n n 2 0.15 1 {qp a0} bn
    device ${prefix}Map n 2 0.15 1 [list a1 $source] ap
    device ${prefix}Man n 2 0.15 1 [list a0 $source] an
}

proc xlatch {prefix x map} {
    begin $x $map {qn qp a1 a0 trk_s hld_s tail}
    xorpairs $prefix trk_s
    device ${prefix}Mhp n 2 0.15 1 {qn hld_s} qp
    device ${prefix}Mhn n 2 0.15 1 {qp hld_s} qn
    clocked $prefix 8 last
    resistor ${prefix}Rp 1 4.5 qp
    resistor ${prefix}Rn 3 4.5 qn
    finish
}

proc exclusive {prefix x map {units 8} {rl 4.5}} {
    begin $x $map {qn qp a1 a0 tail}
    xorpairs $prefix tail
    tail ${prefix}Mt $units
    resistor ${prefix}Rp 1 $rl qp
    resistor ${prefix}Rn 3 $rl qn
    finish
}

# mc to CML
proc converter {x} {
    begin $x {} {vdd mcb mtail mcp mcn}
    welltap
    device XMmip p 1 0.25 1 {mcb vdd} mc
    skip
    device XMmin n 0.5 0.15 1 {mcb vss} mc
    device XMmp  n 1 0.15 1 {mcn mtail} mc
    device XMmn  n 1 0.15 1 {mcp mtail} mcb
    tail XMmt 4 mtail
    supply 0
    link mcb 1
    resistor XRmp 3 9 mcp
    resistor XRmn 5 9 mcn
    finish
}

# Output buffer, pair fingers ABBA, tail in six arrays
proc output {x} {
    begin $x {} {outdn outdp otail}
    foreach side {p n n p p n n p p n n p} {
        set columns [expr {$side eq "p" ? {outdn otail} : {outdp otail}}]
        device XMo$side[incr count($side)] n 2 0.15 1 $columns [expr {$side eq "p" ? "omp" : "omn"}]
    }
    for {set k 1} {$k <= 6} {incr k} { tail XMot$k 14 otail }
    resistor XRop 8  10 outdp 8
    resistor XRon 20 10 outdn 8
    set ::outd [list [expr {$::tilex + 8 * $::pitch}] [expr {$::tilex + 20 * $::pitch}] $::bund(outdp) $::bund(outdn)]
    finish
}

# Enable, tail bias, reset timer and reset line
proc control {x} {
    begin $x {} {vdd denb pbias bsw vbd rtime rs1 rs2 rst}
    welltap
    device XMdip p 1 0.25 1 {denb vdd} den
    device XMbpd p 4 0.5  2 {pbias vdd pbias} pbias
    device XMbpm p 4 0.5  2 {vbd vdd vbd} pbias
    device XMrc  p 1 0.5  1 {rtime vdd} pbias
    device XMr1p p 2 0.25 1 {rs1 vdd} rtime
    device XMr2p p 2 0.25 1 {rs2 rs1} denb
    device XMr3p p 2 0.25 1 {rst rs2} pd
    skip
    device XMdin n 0.5 0.15 1 {denb vss} den
    for {set k 1} {$k <= 8} {incr k} { device XMbs$k n 1 0.15 1 {pbias bsw} vbn }
    device XMbsw1 n 2 0.15 1 {bsw vss} den
    device XMbsw2 n 2 0.15 1 {bsw vss} den
    device XMbnd  n 1 0.5  8 {vss vbd vss vbd vss vbd vss vbd vss} vbd
    device XMboff n 1 0.15 1 {vbd vss} denb
    device XCrst  n 5 5    1 {vss vss} rtime
    device XMrpd  n 0.5 0.15 1 {rtime vss} pd
    device XMrde  n 0.5 0.15 1 {rtime vss} denb
    device XMr1n  n 0.5 0.15 1 {rst vss} rtime
    device XMr2n  n 0.5 0.15 1 {rst vss} denb
    device XMr3n  n 0.5 0.15 1 {rst vss} pd
    supply 0
    link denb  1
    link pbias 2
    link vbd   3
    link rtime 4
    link rst   5
    finish
}

# ----------------------------------------------------------------------------
# Stage
# ----------------------------------------------------------------------------
proc stage {} {
    global lanes track pitch

    # lanes
    set count [llength $lanes]
    set k 0
    foreach group $lanes {
        foreach net $group { set ::lane($net) [expr {(($count - 1) / 2.0 - $k) * $track}] }
        incr k
    }
    set edge [expr {($count - 1) / 2.0 * $track + 0.2}]
    set ::base [expr {$edge + $::clearance}]
    foreach row {0 1} {
        set rails($row,vss) [expr {$::base + $::devices($row) + $::bundle * $track + 0.3}]
        set rails($row,vdd) [expr {$rails($row,vss) + $::resgap + $::resband($row)}]
    }

    # upper row
    set ::flip 0
    set ::rail(vss) $rails(0,vss)
    set ::rail(vdd) $rails(0,vdd)
    set x [converter 0]
    set x [exclusive Xpar $x {ap ap an an bp bp bn bn qp sp qn sn} 16 1.75]
    set x [exclusive Xu $x {ap ap an an bp rp bn rn qp up qn un} 16 1.75]
    set x [xlatch Xr $x {ap mcp an mcn bp sp bn sn trk omn hld omp qp rp qn rn}]
    set x [mux Xout $x {ap ap an an bp bp bn bn qp omp qn omn} {ip in qp qn in ip qn qp} 16 4]
    set last(0) [output $x]

    # lower row, mirrored
    set ::flip 1
    set ::rail(vss) $rails(1,vss)
    set ::rail(vdd) $rails(1,vdd)
    set x [expr {$pitch / 2.0}]
    set x [mlatch Xma $x {x1p ap x1n an x0p up x0n un sp sp sn sn trk lan hld lap qp map qn man}]
    set x [latch Xsa $x {dp map dn man trk lap hld lan qp ap qn an} 32 1.75 4]
    set x [mlatch Xmb $x {x1p up x1n un x0p bp x0n bn sp sp sn sn trk lan hld lap qp mbp qn mbn}]
    set x [mux Xla $x {ap ap an an bp bp bn bn qp lap qn lan} {qp qn in ip qn qp ip in} 32 1.25]
    set x [latch Xsb $x {dp mbp dn mbn trk lap hld lan qp bp qn bn} 32 1.75 4]
    set last(1) [control $x]
    set ::flip 0

    # via stacks of the metal 4 nets
    foreach riser $::risers {
        lassign $riser net x lane ::flip
        rise $net $x $lane
    }
    set ::flip 0

    # metal 2 under the stacks, pads closer than the spacing rule merged
    foreach net [array names ::pads] {
        set pads [lsort -real -index 0 $::pads($net)]
        lassign [lindex $pads 0] low high
        foreach pad [lrange $pads 1 end] {
            lassign $pad next end
            if {$next > $high + 0.3} {
                hline m2 $low $high $::lane($net)
                set low $next
            }
            set high [expr {max($high, $end)}]
        }
        hline m2 $low $high $::lane($net)
    }

    # lanes, phases from one common start to one common end
    set phases {ip in qp qn}
    set ends {}
    foreach net $phases { lappend ends {*}$::span($net) }
    set low  [expr {[::tcl::mathfunc::min {*}$ends] - 1.0}]
    set high [expr {[::tcl::mathfunc::max {*}$ends] + 0.2}]
    foreach net [array names ::span] {
        set xs [lsort -real $::span($net)]
        set reach($net) [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
        if {$net in $phases} { set reach($net) [list $low $high] }
        if {$net in $::sky} {
            hline m4 {*}$reach($net) $::lane($net) 0.34
        } else {
            hline m2 {*}$reach($net) $::lane($net)
        }
    }
    foreach group $lanes {
        foreach {first second} $group {
            if {$second ne "" && [lindex $reach($first) 1] + 0.3 > [lindex $reach($second) 0]} {
                error "lanes of $first and $second overlap"
            }
        }
    }

    # rails and edge straps
    set left -2.0
    set right [expr {max($last(0), $last(1)) + 1.0}]
    set straps [list vdd [expr {$left - 1.5}] [expr {$right + 0.5}] \
                     vss [expr {$left - 3.0}] [expr {$right + 2.0}]]
    foreach {net xl xr} $straps {
        foreach ::flip {0 1} {
            set y $rails($::flip,$net)
            if {$net eq "vss"} {
                tap p $left [expr {$y - 0.205}] [expr {$right - 0.5}] [expr {$y + 0.205}]
            }
            hline m1 [expr {$xl - 0.5}] [expr {$xr + 0.5}] $y 0.5
            foreach xs [list $xl $xr] {
                via1 $xs $y
                via2 $xs $y
            }
        }
        set ::flip 0
        foreach xs [list $xl $xr] {
            vline m3 $xs [expr {-$rails(1,$net) - 0.5}] [expr {$rails(0,$net) + 0.5}] 1.0
        }
    }

    # ports, in the order of the schematic
    set index 0
    foreach {net layer x y} [list \
            ip    m2  $low $::lane(ip) \
            in    m2  $low $::lane(in) \
            qp    m2  $low $::lane(qp) \
            qn    m2  $low $::lane(qn) \
            mc    m2  [lindex [lsort -real $::span(mc)] 0] $::lane(mc) \
            den   m2  [lindex [lsort -real $::span(den)] 0] $::lane(den) \
            pd    m2  [lindex [lsort -real $::span(pd)] 0] $::lane(pd) \
            vbn   m2  [lindex [lsort -real $::span(vbn)] 0] $::lane(vbn) \
            outdp m2  [lindex $::outd 0] [lindex $::outd 2] \
            outdn m2  [lindex $::outd 1] [lindex $::outd 3] \
            vdd   m3  [lindex $straps 1] 0 \
            vss   m3  [lindex $straps 4] 0] {
        pin $net $layer $x $y [incr index]
    }

    # inner nets that the testbenches probe
    foreach net [array names ::span] {
        if {$net ni {ip in qp qn mc den pd vbn}} {
            pin $net m2 [lindex [lsort -real $::span($net)] 0] $::lane($net)
        }
    }
}

# Vertical wires of two nets on one layer must keep their spacing
proc spacing {} {
    set count [llength $::verticals]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $::verticals $i] layer x low high width net flip
        if {$flip} { lassign [list [expr {-$high}] [expr {-$low}]] low high }
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $::verticals $j] layer2 x2 low2 high2 width2 net2 flip2
            if {$layer ne $layer2 || $net eq $net2} continue
            if {$flip2} { lassign [list [expr {-$high2}] [expr {-$low2}]] low2 high2 }
            set space [expr {$layer eq "m3" ? 0.3 : 0.14}]
            if {abs($x - $x2) < ($width + $width2) / 2.0 + $space
                    && $low < $high2 + 0.5 && $low2 < $high + 0.5} {
                error "$layer wires of $net and $net2 meet near x = $x"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
# A Tcl error would leave Magic waiting at its prompt, so it ends the run.
if {[catch {
    units microns
    load todiv_dual
    stage
    spacing
    gds write todiv_dual.gds
} message]} {
    puts stderr "todiv_dual.tcl: $message"
    exit 1
}
quit -noprompt
