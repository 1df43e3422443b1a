# ---------------------------------------------------------------------------
# pnp_dummy_untied.tcl : PNP array with one dummy emitter left open
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The met1 that ties the dummy's emitter to its base ring goes, leaving
# the emitter's own met1.
cases::build pnp_dummy_untied {
    set p [drova::pnp_array_check {labels 0}]
    set g [drova::pnp_array_shapes $p]
    lassign [cases::bottom_middle [dict get $g units]] - x y
    set e [expr {[drova::nm [dict get $p emitter]] / 2}]
    drova::paint_shapes [cases::drop [dict get $g shapes] m1 [expr {$x + $e + 20}] $y]
}
