# ---------------------------------------------------------------------------
# mim_grid_floating.tcl : MiM grid whose dummies float apart
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build mim_grid_floating {
    drova::paint_shapes [cases::mim_grid 0]
}
