# ---------------------------------------------------------------------------
# pnp_dummy_gone.tcl : PNP array with one dummy unit erased
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Every shape inside the dummy's marked well goes, with the well itself.
# The met1 that joins its base ring to its neighbours reaches in and stays.
cases::build pnp_dummy_gone {
    set g [drova::pnp_array_shapes [drova::pnp_array_check {labels 0}]]
    lassign [cases::bottom_middle [dict get $g units]] - x y
    set box [cases::box_at [dict get $g shapes] pnp $x $y]
    drova::paint_shapes [cases::drop_within [dict get $g shapes] \
        {pnp nsd nsc pdiff pdc li mcon m1} $box]
}
