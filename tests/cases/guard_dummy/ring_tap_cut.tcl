# ---------------------------------------------------------------------------
# ring_tap_cut.tcl : ringed pair whose ring is cut between two contacts
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Magic erases every layer in a 0.1 um slot across the bottom side,
# midway between two contacts, so the tap no longer closes.
cases::build ring_tap_cut {
    set pair [cases::pair]
    set shapes [dict get $pair shapes]
    drova::paint_shapes $shapes
    set row [cases::bottom_row $shapes psc]
    set middle [expr {[llength $row] / 2}]
    lassign [lindex $row $middle-1] - - a
    lassign [lindex $row $middle] b
    set x [expr {($a + $b) / 2}]
    lassign [dict get $pair outer] - oy0
    set slot [drova::nm 0.1]
    box [drova::um [expr {$x - $slot / 2}]]um [drova::um [expr {$oy0 - 10}]]um \
        [drova::um [expr {$x + $slot / 2}]]um [drova::um [expr {$oy0 + [cases::ring_width] + 10}]]um
    erase
}
