# ---------------------------------------------------------------------------
# mim_above_14005.tcl : two lone MiM capacitors 14.005 um apart in y
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build mim_above_14005 {
    drova::paint_shapes [cases::lone_mims "" 14005]
}
