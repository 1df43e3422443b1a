# ---------------------------------------------------------------------------
# nmos_in_nwell.tcl : ringed NMOS pair under an n-well
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build nmos_in_nwell {
    set pair [cases::pair]
    set well [concat nwell [dict get $pair outer]]
    drova::paint_shapes [concat [dict get $pair shapes] [list $well]]
}
