# ---------------------------------------------------------------------------
# loose_diffusion.tcl : ringed pair beside a diffusion with no gate
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build loose_diffusion {
    set pair [cases::pair]
    set x0 [expr {[lindex [dict get $pair outer] 2] + [drova::nm 1.0]}]
    set loose [list ndiff $x0 0 [expr {$x0 + [drova::nm 0.5]}] [drova::nm 0.5]]
    drova::paint_shapes [concat [dict get $pair shapes] [list $loose]]
}
