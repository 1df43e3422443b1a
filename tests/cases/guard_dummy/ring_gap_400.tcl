# ---------------------------------------------------------------------------
# ring_gap_400.tcl : one ring contact gap of exactly 0.400 um
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build ring_gap_400 {
    drova::paint_shapes [cases::gap_ring 400]
}
