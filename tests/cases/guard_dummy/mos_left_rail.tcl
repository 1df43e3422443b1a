# ---------------------------------------------------------------------------
# mos_left_rail.tcl : pair whose left end dummy gate sits on the ring
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The dummy's tie to the source goes, and an li strip from its poly
# contact straight out to the ring puts its gate on the p-tap net. Sign-off
# keeps such a dummy as a device (design review P1), so it counts as missing.
cases::build mos_left_rail {
    set pair [cases::pair]
    set shapes [dict get $pair shapes]
    set fingers [dict get $pair fingers]
    lassign [cases::dummy_contact $shapes $fingers left] x0 y0 x1 y1
    lassign [dict get $pair outer] - oy0 - oy1
    set half [expr {[cases::ring_width] / 2}]
    if {$y1 < 0} {
        set strap [list li $x0 [expr {$oy0 + $half}] $x1 $y1]
    } else {
        set strap [list li $x0 $y0 $x1 [expr {$oy1 - $half}]]
    }
    drova::paint_shapes [concat [cases::cut_tie $shapes $fingers left] [list $strap]]
}
