# ---------------------------------------------------------------------------
# mos_left_poly.tcl : pair without the poly of its left end dummy
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The finger's poly and gate go and its bar stays, so the diffusion runs
# on to the first active finger.
cases::build mos_left_poly {
    set pair [cases::pair]
    lassign [cases::end_dummy [dict get $pair fingers] left] x y
    drova::paint_shapes [cases::drop [dict get $pair shapes] {poly nmos} $x $y]
}
