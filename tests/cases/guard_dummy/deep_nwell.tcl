# ---------------------------------------------------------------------------
# deep_nwell.tcl : pair in its ring under a deep n-well
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build deep_nwell {
    drova::paint_shapes [dict get [cases::pair] shapes]
    box 0um 0um 3um 3um
    paint dnwell
}
