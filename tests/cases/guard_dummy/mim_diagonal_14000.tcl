# ---------------------------------------------------------------------------
# mim_diagonal_14000.tcl : two lone MiM capacitors 14 um apart in x and y
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Groups join on the larger of the x and y gaps, not on the straight
# distance of 19.8 um, so these two are one group.

cases::build mim_diagonal_14000 {
    drova::paint_shapes [cases::lone_mims 14000 14000]
}
