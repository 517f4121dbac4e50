# ============================================================================
# extract.tcl          Flat extraction of a block with parallel fingers merged
# ============================================================================
# Run by `make extract` in build/extract, with the block's cell name in the
# environment as CELL. The netlist carries the same
# capacitance as signoff's own extraction, but each device's parallel fingers
# are merged into one instance of nf fingers, which keeps the whole-IP
# transients as fast as on the schematic.

crashbackups stop
drc off

if {[catch {
    if {![info exists ::env(CELL)] || $::env(CELL) eq ""} { error "give the cell name as CELL" }
    set cell $::env(CELL)

    # flat copy under the cell's own name
    gds read ../layout/$cell.gds
    if {[cellname list exists $cell] eq 0} { error "$cell is not in the GDS" }
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    cellname delete $cell
    cellname rename ${cell}_flat $cell
    load $cell
    select top cell

    # capacitance only, every coupling kept
    extract do local
    extract no resistance
    extract do aliases
    extract all

    # netlist
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice merge aggressive
    ext2spice -o $cell.spice

    # fingers as nf
    # A device written with M takes one mismatch draw for all its copies,
    # which would overstate mismatch by the square root of the finger count.
    # Each merged device is rewritten as the schematic writes it, with its
    # total width and areas over nf fingers.
    set file [open $cell.spice]
    set lines [split [read $file] "\n"]
    close $file
    set out {}
    # Only transistors are rewritten. Another merged device is an error,
    # because its terminals and sizes take another form.
    foreach line $lines {
        if {![regexp {^(X\S+(?: \S+){4} \S+_[np]fet_\S+) (.*) M=(\d+)$} $line -> head values copies]} {
            if {[regexp { M=} $line]} { error "unexpected merged device: $line" }
            lappend out $line
            continue
        }
        set fields {}
        foreach pair $values {
            lassign [split $pair =] key value
            if {$key in {w ad as pd ps}} { set value [format %.6g [expr {$value * $copies}]] }
            lappend fields $key=$value
        }
        lappend out "$head [join $fields] nf=$copies"
    }
    set file [open $cell.spice w]
    puts -nonewline $file [join $out "\n"]
    close $file
} problem]} {
    puts stderr "extract: $problem"
    quit -noprompt
    exit 1
}
quit -noprompt
