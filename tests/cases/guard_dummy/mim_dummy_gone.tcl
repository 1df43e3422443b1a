# ---------------------------------------------------------------------------
# mim_dummy_gone.tcl : MiM array with one dummy unit erased
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The capm and its top-plate contact go; the bottom plate stays.
cases::build mim_dummy_gone {
    set g [drova::mim_array_shapes [drova::mim_array_check {labels 0}]]
    lassign [cases::bottom_middle [dict get $g units]] - x y
    set box [cases::box_at [dict get $g shapes] mimcap $x $y]
    drova::paint_shapes [cases::drop_within [dict get $g shapes] {mimcap mimcc} $box]
}
