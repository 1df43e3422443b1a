# ---------------------------------------------------------------------------
# guard_ring.tcl : test instance of guard_ring, both ring types
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build guard_ring cells/guard_ring.tcl {
    # An NMOS pair drawn without its own ring, in a p-tap ring strapped on met1,
    # and that in an n-tap ring on its own n-well band.
    set pair [drova::pair_cc_shapes [drova::pair_cc_check \
        {device nfet_01v8 w 0.84 l 0.3 nf 4 rows 1 dummies 1 ring 0}]]
    set inner [lmap v [dict get $pair outer] {drova::um $v}]
    set ptap [drova::guard_ring_shapes [drova::guard_ring_check \
        [list inner $inner type p width 0.29 pitch 0.36 strap met1 label B]]]

    # The n-well band stays difftap.11 clear of the p-tap ring.
    set gap [expr {([drova::rule nwell_ntap_encl] + [drova::rule nwell_ptap_space]) / 1000.0}]
    lassign [lmap v [dict get $ptap outer] {drova::um $v}] x0 y0 x1 y1
    set outer [list [expr {$x0 - $gap}] [expr {$y0 - $gap}] [expr {$x1 + $gap}] [expr {$y1 + $gap}]]
    set ntap [drova::guard_ring_shapes [drova::guard_ring_check \
        [list inner $outer type n width 0.48 pitch 0.40 strap met1 fill 0 label N]]]

    lassign [dict get $ntap outer] ox oy
    drova::paint_shapes [drova::shift_shapes \
        [concat [dict get $pair shapes] [dict get $ptap shapes] [dict get $ntap shapes]] \
        [expr {-$ox}] [expr {-$oy}]]
}
