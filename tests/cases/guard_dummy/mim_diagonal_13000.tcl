# ---------------------------------------------------------------------------
# mim_diagonal_13000.tcl : two lone MiM capacitors 13 um apart in x and y
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Groups join on the larger of the x and y gaps, not on the straight
# distance of 18.4 um, so these two are one group.

cases::build mim_diagonal_13000 {
    drova::paint_shapes [cases::lone_mims 13000 13000]
}
