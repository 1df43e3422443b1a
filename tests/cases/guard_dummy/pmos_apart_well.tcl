# ---------------------------------------------------------------------------
# pmos_apart_well.tcl : PMOS pair in an n-tap ring on another n-well
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The pair keeps its own n-well, and the ring's n-well runs under its
# sides only, 1.5 um further out, so the two wells never meet.
cases::build pmos_apart_well {
    set pair [cases::pair {device pfet_01v8 ring 0}]
    set ring [cases::ntap_ring_round $pair [drova::nm 1.5]]
    drova::paint_shapes [concat [dict get $pair shapes] $ring]
}
