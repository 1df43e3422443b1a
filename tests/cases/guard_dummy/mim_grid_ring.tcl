# ---------------------------------------------------------------------------
# mim_grid_ring.tcl : MiM grid whose dummy ring is on one net
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build mim_grid_ring {
    drova::paint_shapes [cases::mim_grid 1]
}
