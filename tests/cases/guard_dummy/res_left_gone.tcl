# ---------------------------------------------------------------------------
# res_left_gone.tcl : resistor row without its left end dummy
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build res_left_gone {
    drova::paint_shapes [cases::res_without_dummy left]
}
