# ---------------------------------------------------------------------------
# mos_left_tie.tcl : pair whose left end dummy gate floats
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build mos_left_tie {
    set pair [cases::pair]
    drova::paint_shapes [cases::cut_tie [dict get $pair shapes] [dict get $pair fingers] left]
}
