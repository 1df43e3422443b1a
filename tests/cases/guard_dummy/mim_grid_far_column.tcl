# ---------------------------------------------------------------------------
# mim_grid_far_column.tcl : MiM grid whose last dummy column stands 5 um off pitch
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build mim_grid_far_column {
    drova::paint_shapes [cases::mim_grid 1 5000]
}
