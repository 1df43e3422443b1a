# ---------------------------------------------------------------------------
# res_apart_3000.tcl : two active resistor segments 3.000 um apart
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build res_apart_3000 {
    drova::paint_shapes [cases::res_segments 3000]
}
