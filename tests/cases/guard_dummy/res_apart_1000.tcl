# ---------------------------------------------------------------------------
# res_apart_1000.tcl : two active resistor segments 1.000 um apart
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build res_apart_1000 {
    drova::paint_shapes [cases::res_segments 1000]
}
