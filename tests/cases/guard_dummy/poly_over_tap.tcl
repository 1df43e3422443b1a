# ---------------------------------------------------------------------------
# poly_over_tap.tcl : PMOS pair with poly across its n-tap ring
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Magic cuts a p-tap under poly but keeps an n-tap whole (its varactor
# type), so the poly crosses the n-tap ring of a PMOS pair.
cases::build poly_over_tap {
    set pair [cases::pair {device pfet_01v8}]
    lassign [dict get $pair outer] ox0 oy0 ox1
    set x [drova::snap_down [expr {($ox0 + $ox1) / 2}]]
    set cap [drova::rule poly_endcap]
    set across [list poly $x [expr {$oy0 - $cap}] [expr {$x + [drova::nm 0.15]}] \
                    [expr {$oy0 + [cases::ring_width] + $cap}]]
    drova::paint_shapes [concat [dict get $pair shapes] [list $across]]
}
