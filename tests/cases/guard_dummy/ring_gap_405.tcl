# ---------------------------------------------------------------------------
# ring_gap_405.tcl : one ring contact gap of 0.405 um
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build ring_gap_405 {
    drova::paint_shapes [cases::gap_ring 405]
}
