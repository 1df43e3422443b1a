# ---------------------------------------------------------------------------
# mos_right_tie.tcl : pair whose right end dummy gate floats
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build mos_right_tie {
    set pair [cases::pair]
    drova::paint_shapes [cases::cut_tie [dict get $pair shapes] [dict get $pair fingers] right]
}
