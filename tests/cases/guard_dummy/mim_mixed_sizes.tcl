# ---------------------------------------------------------------------------
# mim_mixed_sizes.tcl : two lone MiM capacitors of unequal size side by side
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build mim_mixed_sizes {
    drova::paint_shapes [cases::mixed_mims]
}
