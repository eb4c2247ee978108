# ======================================================================
# wires.tcl  Magic layout and extraction of one wire
# ======================================================================

# settings.tcl in the run folder sets the array wire() before this script
# is sourced. Every step runs under catch and exits 1 on an error, because
# Magic returns to its prompt after an uncaught error and exits 0 at the
# end of its input.

proc microns {value} {
    return [format %.4f $value]
}

# ----------------------------------------------------------------------
# Cell layouts
# ----------------------------------------------------------------------

proc read_cells {} {
    global wire
    if {[file isdirectory $wire(layouts)]} {
        addpath $wire(layouts)
    } elseif {[file readable $wire(layouts)]} {
        gds readonly true
        gds read $wire(layouts)
    } else {
        error "cannot read the cell layouts $wire(layouts)"
    }
}

# Place and check a cell
proc place {parent cell x y} {
    set before [llength [cellname list childinst $parent]]
    box values [microns $x] [microns $y] [microns $x] [microns $y]
    getcell $cell
    if {[llength [cellname list childinst $parent]] != $before + 1} {
        error "cell $cell could not be placed"
    }
}

# ----------------------------------------------------------------------
# Wire and via stacks
# ----------------------------------------------------------------------

# Square centred at x, y
proc paint_square {layer x y size} {
    set half [expr {$size / 2.0}]
    box values [microns [expr {$x - $half}]] [microns [expr {$y - $half}]] \
               [microns [expr {$x + $half}]] [microns [expr {$y + $half}]]
    paint $layer
}

# Via stack with metal pads
proc paint_stack {x y} {
    global wire
    foreach via $wire(vias) {
        lassign $via type below above size pad
        if {$below ne $wire(pin_layer)} {
            paint_square $below $x $y $pad
        }
        paint_square $above $x $y $pad
        paint_square $type $x $y $size
    }
}

# Wire and both end stacks
proc paint_wire {x0 x1 y} {
    global wire
    set half [expr {$wire(width) / 2.0}]
    box values [microns $x0] [microns [expr {$y - $half}]] [microns $x1] [microns [expr {$y + $half}]]
    paint $wire(layer)
    paint_stack $x0 $y
    paint_stack $x1 $y
}

# Plain labels wire_0 to wire_N are spread evenly on the wire's layer. No
# port is made, because a port on the wire crashes extresist.
proc label_wire {x0 x1 y} {
    global wire
    for {set k 0} {$k <= $wire(pieces)} {incr k} {
        set x [expr {$x0 + ($x1 - $x0) * $k / double($wire(pieces))}]
        box values [microns $x] [microns $y] [microns $x] [microns $y]
        label wire_$k c $wire(layer)
    }
}

# ----------------------------------------------------------------------
# Layout between driver and receiver
# ----------------------------------------------------------------------

proc draw_layout {} {
    global wire
    # Wire ends and receiver place
    lassign $wire(start) start_x y
    set x0 $start_x
    set x1 [expr {$x0 + $wire(length)}]
    set receiver_x [expr {$x1 - $wire(end_x)}]

    # Cells, wire and labels
    load $wire(name) -silent
    place $wire(name) $wire(driver) 0 0
    place $wire(name) $wire(receiver) $receiver_x 0
    if {$wire(tap) ne ""} {
        place $wire(name) $wire(tap) [expr {-$wire(tap_width)}] 0
        place $wire(name) $wire(tap) [expr {$receiver_x + $wire(receiver_width)}] 0
    }
    paint_wire $x0 $x1 $y
    label_wire $x0 $x1 $y
    save $wire(name)
    return [list $x0 $x1 $y]
}

# ----------------------------------------------------------------------
# Design rule check
# ----------------------------------------------------------------------

# The full rule deck holds the latch-up and tap rules that the fast one
# leaves out. It runs on the flattened cell, because a cell checked alone
# inside the hierarchy shows tap errors that its neighbours clear.
proc check_rules {} {
    global wire
    drc style drc(full)
    select top cell
    drc on
    drc check
    drc catchup
    set count [drc listall count total]
    if {![string is integer -strict $count]} {
        error "DRC gave no error count ($count)"
    }
    puts stdout "wires: DRC count $count"
    if {$count != 0} {
        foreach {why boxes} [drc listall why] {
            puts stdout "wires: DRC $why at [lindex $boxes 0]"
        }
        error "DRC found $count errors in $wire(name)"
    }
    drc off
}

# ----------------------------------------------------------------------
# Tree and wire extraction
# ----------------------------------------------------------------------

# The cells are flattened into a new cell, which is checked and extracted,
# because a hierarchical layout leaves the top-level wire unextracted.
proc extract_tree {} {
    global wire
    set flat $wire(name)_flat
    flatten $flat
    load $flat
    check_rules
    select top cell
    extract path [pwd]
    extract all
    ext2sim labels on
    ext2sim
    # Without all, extresist splits no net
    extresist all
    foreach suffix {ext sim res.ext} {
        if {![file exists $flat.$suffix]} {
            error "extraction left no $flat.$suffix"
        }
    }
}

# Wire alone, for its capacitance
proc extract_wire {x0 x1 y} {
    global wire
    set alone $wire(name)_wire
    load $alone -silent
    paint_wire $x0 $x1 $y
    set x [expr {($x0 + $x1) / 2.0}]
    box values [microns $x] [microns $y] [microns $x] [microns $y]
    label wire c $wire(layer)
    save $alone
    select top cell
    extract all
    if {![file exists $alone.ext]} {
        error "extraction left no $alone.ext"
    }
}

# Whole run of one wire
proc make_wire {} {
    global wire
    if {![info exists wire(name)]} {
        error "settings.tcl set no wire(name)"
    }
    drc off
    units microns
    read_cells
    lassign [draw_layout] x0 x1 y
    extract_tree
    extract_wire $x0 $x1 $y
    puts stdout "wires: done $wire(name)"
}

# Run, exit 1 on error
if {[catch {source settings.tcl} message] || [catch make_wire message]} {
    puts stdout "wires: error: $message"
    exit 1
}
quit -noprompt
