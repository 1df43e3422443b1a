# ---------------------------------------------------------------------------
# ring_pitch_405.tcl : ring contacted at a pitch of 0.405 um
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# guard_ring_check refuses this pitch, so the ring is drawn from a
# dictionary built here.
cases::build ring_pitch_405 {
    set pair [cases::bare_pair]
    set ring [cases::ring_at_pitch [cases::inner_um [dict get $pair outer]] p 0.41 0.405]
    drova::paint_shapes [concat [dict get $pair shapes] [dict get $ring shapes]]
}
