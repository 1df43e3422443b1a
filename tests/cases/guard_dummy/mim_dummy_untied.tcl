# ---------------------------------------------------------------------------
# mim_dummy_untied.tcl : MiM array with one dummy's top plate left open
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Without its contact to the rail's track the dummy's top plate floats,
# so the unit is a capacitor in the outer ring.
cases::build mim_dummy_untied {
    set g [drova::mim_array_shapes [drova::mim_array_check {labels 0}]]
    lassign [cases::bottom_middle [dict get $g units]] - x y
    set box [cases::box_at [dict get $g shapes] mimcap $x $y]
    drova::paint_shapes [cases::drop_within [dict get $g shapes] mimcc $box]
}
