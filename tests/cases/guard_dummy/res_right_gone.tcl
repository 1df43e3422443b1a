# ---------------------------------------------------------------------------
# res_right_gone.tcl : resistor row without its right end dummy
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build res_right_gone {
    drova::paint_shapes [cases::res_without_dummy right]
}
