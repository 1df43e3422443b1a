# ---------------------------------------------------------------------------
# pmos_apart_well.tcl : PMOS pair in an n-tap ring on another n-well
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The pair keeps its own n-well, and the ring's n-well runs under its
# sides only, 1.5 um further out, so the two wells never meet.
cases::build pmos_apart_well {
    set pair [cases::pair {device pfet_01v8 ring 0}]
    lassign [dict get $pair outer] x0 y0 x1 y1
    set grow [drova::nm 1.5]
    set inner [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
    set ring [drova::guard_ring_shapes [drova::guard_ring_check \
        [list inner [cases::inner_um $inner] type n fill 0 width 0.48]]]
    drova::paint_shapes [concat [dict get $pair shapes] [dict get $ring shapes]]
}
