# ---------------------------------------------------------------------------
# ring_pitch_400.tcl : ring contacted at a pitch of exactly 0.400 um
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# At width 0.41 the corner contacts sit on the ring's centre line, so the
# step round each corner is the pitch itself.
cases::build ring_pitch_400 {
    set pair [cases::bare_pair]
    set ring [drova::guard_ring_shapes [drova::guard_ring_check \
        [list inner [cases::inner_um [dict get $pair outer]] type p width 0.41 pitch 0.40]]]
    drova::paint_shapes [concat [dict get $pair shapes] [dict get $ring shapes]]
}
