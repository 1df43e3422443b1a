# ---------------------------------------------------------------------------
# device_outside.tcl : one NMOS finger just outside a ringed pair
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# The lone finger's diffusion stands tap_diff_space (difftap.3) right of
# the ring's outer edge, level with the pair's row.
cases::build device_outside {
    set pair [cases::pair]
    set w  [drova::nm 0.5]
    set l  [drova::nm 0.15]
    set end [drova::nm 0.29]
    set cap [drova::rule poly_endcap]
    set x0 [expr {[lindex [dict get $pair outer] 2] + [drova::rule tap_diff_space]}]
    set gx [expr {$x0 + $end}]
    set finger [list \
        [list ndiff $x0 0 [expr {$gx + $l + $end}] $w] \
        [list poly $gx -$cap [expr {$gx + $l}] [expr {$w + $cap}]] \
        [list nmos $gx 0 [expr {$gx + $l}] $w]]
    drova::paint_shapes [concat [dict get $pair shapes] $finger]
}
