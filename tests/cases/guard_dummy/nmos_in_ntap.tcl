# ---------------------------------------------------------------------------
# nmos_in_ntap.tcl : NMOS pair inside an n-tap ring
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The ring has no n-well fill, or the NMOS would stand in an n-well, and
# its inner box is grown by 0.25 um so the well clears the diffusion.
cases::build nmos_in_ntap {
    set pair [cases::bare_pair]
    set ring [cases::ntap_ring_round $pair [drova::nm 0.25]]
    drova::paint_shapes [concat [dict get $pair shapes] $ring]
}
