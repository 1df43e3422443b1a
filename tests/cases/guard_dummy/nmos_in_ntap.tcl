# ---------------------------------------------------------------------------
# nmos_in_ntap.tcl : NMOS pair inside an n-tap ring
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The ring has no n-well fill, or the NMOS would stand in an n-well, and
# its inner box is grown by 0.25 um so the well clears the diffusion.
cases::build nmos_in_ntap {
    set pair [cases::bare_pair]
    lassign [dict get $pair outer] x0 y0 x1 y1
    set grow [drova::nm 0.25]
    set inner [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
    set ring [drova::guard_ring_shapes [drova::guard_ring_check \
        [list inner [cases::inner_um $inner] type n fill 0 width 0.48]]]
    drova::paint_shapes [concat [dict get $pair shapes] [dict get $ring shapes]]
}
