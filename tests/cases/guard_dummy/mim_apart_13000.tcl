# ---------------------------------------------------------------------------
# mim_apart_13000.tcl : two lone MiM capacitors 13.000 um apart
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build mim_apart_13000 {
    drova::paint_shapes [cases::lone_mims 13000]
}
