# ---------------------------------------------------------------------------
# guard_ring.tcl : closed, contacted p-tap or n-tap ring
# ---------------------------------------------------------------------------

namespace eval drova {}

proc drova::guard_ring_defaults {} {
    return {
        inner  {0 0 2 2}
        type   p
        width  0.29
        pitch  0.36
        strap  met1
        fill   1
        label  {}
    }
}

proc drova::guard_ring_check {params} {
    set p [merge_params guard_ring [guard_ring_defaults] $params]
    set prim guard_ring

    need_choice $prim type  [dict get $p type]  {p n}
    need_choice $prim strap [dict get $p strap] {li met1}
    need_choice $prim fill  [dict get $p fill]  {0 1}
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)?$} [dict get $p label]]} {
        error "drova::$prim: label '[dict get $p label]' is not a plain net name"
    }

    # Via1 must land on the met1 strap, so the ring is never narrower than its pad.
    set wmin [expr {([rule via_size] + 2 * [rule m1_via_encl]) / 1000.0}]
    need_number $prim width [dict get $p width] $wmin 5.0
    set pmin [expr {([rule mcon_size] + [rule mcon_space]) / 1000.0}]
    need_number $prim pitch [dict get $p pitch] $pmin 10.0
    dict set p width [on_grid $prim width [dict get $p width]]
    if {[nm [dict get $p width]] % 10} {
        error "drova::$prim: width [dict get $p width] must be a multiple of 0.01 um so the contacts centre on the grid"
    }
    dict set p pitch [on_grid $prim pitch [dict get $p pitch]]

    if {[dict get $p type] eq "n" && ![dict get $p fill]} {
        set wn [expr {([rule nwell_width] - 2 * [rule nwell_ntap_encl]) / 1000.0}]
        if {[dict get $p width] < $wn} {
            error "drova::$prim: an n-tap ring without fill needs width >= $wn um for nwell.1"
        }
    }

    set inner [dict get $p inner]
    if {[llength $inner] != 4} {
        error "drova::$prim: inner must be four numbers x0 y0 x1 y1, got '$inner'"
    }
    foreach v $inner {
        if {![string is double -strict $v]} {
            error "drova::$prim: inner must be four numbers x0 y0 x1 y1, got '$inner'"
        }
    }
    lassign $inner x0 y0 x1 y1
    set hole [expr {[rule diff_space] / 1000.0}]
    if {$x1 - $x0 < $hole || $y1 - $y0 < $hole} {
        error "drova::$prim: inner box $inner is under $hole um across (difftap.3)"
    }

    # Grow the inner box until each side's run of contacts is a whole number
    # of pitches, so that every side is contacted at exactly the pitch.
    set w     [nm [dict get $p width]]
    set pitch [nm [dict get $p pitch]]
    set m     [ring_corner_offset $w]
    set x0 [snap_down [nm $x0]]
    set y0 [snap_down [nm $y0]]
    set x1 [snap_up [nm $x1]]
    set y1 [snap_up [nm $y1]]
    foreach {lo hi run} [list x0 x1 [expr {2 * $w - 2 * $m}] y0 y1 $w] {
        set len  [expr {[set $hi] - [set $lo] + $run}]
        set want [expr {max(1, int(ceil($len / double($pitch)))) * $pitch}]
        set grow [expr {$want - $len}]
        set half [snap_down [expr {$grow / 2}]]
        set $lo [expr {[set $lo] - $half}]
        set $hi [expr {[set $hi] + $grow - $half}]
    }

    # The corner contact sits off the corner for its licon.7 end enclosure,
    # so the step round the corner is a little longer than the pitch.
    set step [expr {hypot($pitch, $m - $w / 2.0)}]
    if {$step > [rule ring_gap_max]} {
        error "drova::$prim: pitch [dict get $p pitch] gives [format %.3f [expr {$step / 1000.0}]] um\
               round the corners, over the ring_gap_max of lib/rules.tcl"
    }
    dict set p inner [list [um $x0] [um $y0] [um $x1] [um $y1]]
    return $p
}

# Distance from the outer edge to the centre of a corner contact along the
# bottom and top runs, enough for the tap to pass the contact by licon.7.
proc drova::ring_corner_offset {w} {
    set c [rule licon_size]
    return [max [expr {$w / 2}] [expr {$c / 2 + [rule tap_licon_encl_end]}]]
}

# Shapes of a checked ring; the boundary is the outer edge of the tap.
proc drova::guard_ring_shapes {p} {
    lassign [dict get $p inner] ix0 iy0 ix1 iy1
    set ix0 [nm $ix0]; set iy0 [nm $iy0]; set ix1 [nm $ix1]; set iy1 [nm $iy1]
    set w     [nm [dict get $p width]]
    set pitch [nm [dict get $p pitch]]
    set c     [rule licon_size]
    set ox0 [expr {$ix0 - $w}]; set oy0 [expr {$iy0 - $w}]
    set ox1 [expr {$ix1 + $w}]; set oy1 [expr {$iy1 + $w}]

    if {[dict get $p type] eq "p"} {
        set tap psd; set cont psc
    } else {
        set tap nsd; set cont nsc
    }

    set sides [list \
        [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] \
        [list $ox0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $ox1 $iy1]]
    set shapes {}
    foreach side $sides {
        lappend shapes [box_shape $tap {*}$side]
        lappend shapes [box_shape li {*}$side]
        if {[dict get $p strap] eq "met1"} {
            lappend shapes [box_shape m1 {*}$side]
        }
    }

    # Contact centres: bottom and top runs end near the corners, the side runs
    # step one pitch in from the corner contacts.
    set centres {}
    set half [expr {$w / 2}]
    set m    [ring_corner_offset $w]
    set xa [expr {$ox0 + $m}];    set xb [expr {$ox1 - $m}]
    set ya [expr {$oy0 + $half}]; set yb [expr {$oy1 - $half}]
    for {set x $xa} {$x <= $xb} {incr x $pitch} {
        lappend centres [list $x $ya] [list $x $yb]
    }
    set xl [expr {$ox0 + $half}]; set xr [expr {$ox1 - $half}]
    for {set y [expr {$ya + $pitch}]} {$y < $yb} {incr y $pitch} {
        lappend centres [list $xl $y] [list $xr $y]
    }
    set hc [expr {$c / 2}]
    foreach xy $centres {
        lassign $xy x y
        set bx [list [expr {$x - $hc}] [expr {$y - $hc}] [expr {$x + $c - $hc}] [expr {$y + $c - $hc}]]
        lappend shapes [box_shape $cont {*}$bx]
        if {[dict get $p strap] eq "met1"} {
            lappend shapes [box_shape mcon {*}$bx]
        }
    }

    if {[dict get $p type] eq "n"} {
        set e [rule nwell_ntap_encl]
        if {[dict get $p fill]} {
            lappend shapes [box_shape nwell [expr {$ox0 - $e}] [expr {$oy0 - $e}] \
                                [expr {$ox1 + $e}] [expr {$oy1 + $e}]]
        } else {
            foreach side $sides {
                lassign $side a b cc d
                lappend shapes [box_shape nwell [expr {$a - $e}] [expr {$b - $e}] \
                                    [expr {$cc + $e}] [expr {$d + $e}]]
            }
        }
    }

    set layer [expr {[dict get $p strap] eq "met1" ? "m1" : "li"}]
    set port  [list $layer $ox0 $oy0 $ox1 $iy0]
    if {[dict get $p label] ne ""} {
        lappend shapes [label_shape [dict get $p label] $layer $ox0 $oy0 $ox1 $iy0]
    }
    return [dict create shapes $shapes ports [dict create ring $port] \
                outer [list $ox0 $oy0 $ox1 $oy1] contacts [llength $centres]]
}

# Paint into the edit cell with the ring's outer lower-left corner at the origin.
proc drova::guard_ring_draw {p} {
    return [paint_at_origin [guard_ring_shapes $p]]
}

proc drova::guard_ring {{params {}}} {
    return [guard_ring_draw [guard_ring_check $params]]
}

# ---------------------------------------------------------------- ring around a primitive

# met1 gap between a ring and what it encloses. A ring strap or an inner
# box wider than 3 um in both directions is wide metal, which m1.3b keeps
# twice as far away.
proc drova::ring_metal_gap {width shapes} {
    set wide [rule m1_wide]
    if {$width > $wide} {
        return [rule m1_wide_space]
    }
    foreach s $shapes {
        lassign $s layer x0 y0 x1 y1
        if {$layer eq "m1" && $x1 - $x0 > $wide && $y1 - $y0 > $wide} {
            return [rule m1_wide_space]
        }
    }
    return [rule m1_space]
}

# Ring of the devices' type around shapes, each layer kept its rule's
# distance from the tap, li1 and met1 of the ring. Without a ring a PMOS
# primitive gets its n-well alone. Returns shapes, outer box and port.
proc drova::ring_around {shapes pmos ring width label} {
    set gap [ring_metal_gap [nm $width] $shapes]
    set space [dict create \
        ndiff [rule tap_diff_space] pdiff [rule tap_diff_space] \
        poly [rule poly_diff_space] pc [rule li_space] li [rule li_space] \
        mcon $gap m1 $gap \
        xpc [rule res_diff_space] uhrpoly [rule res_diff_space] \
        pnp [rule nwell_ptap_space]]
    set inner {}
    dict for {layer clear} $space {
        set bx [bbox $shapes [list $layer]]
        if {$bx eq {}} { continue }
        lassign $bx x0 y0 x1 y1
        set grown [list [expr {$x0 - $clear}] [expr {$y0 - $clear}] [expr {$x1 + $clear}] [expr {$y1 + $clear}]]
        if {$inner eq {}} {
            set inner $grown
        } else {
            lassign $inner a b c d
            set inner [list [min $a [lindex $grown 0]] [min $b [lindex $grown 1]] \
                           [max $c [lindex $grown 2]] [max $d [lindex $grown 3]]]
        }
    }

    if {!$ring} {
        set out {}
        if {$pmos} {
            set e [rule nwell_pdiff_encl]
            lassign [bbox $shapes pdiff] a b c d
            lappend out [box_shape nwell [expr {$a - $e}] [expr {$b - $e}] [expr {$c + $e}] [expr {$d + $e}]]
        }
        return [dict create shapes $out outer $inner inner $inner port {}]
    }
    lassign $inner x0 y0 x1 y1
    set rp [guard_ring_check [list inner [list [um $x0] [um $y0] [um $x1] [um $y1]] \
                type [expr {$pmos ? "n" : "p"}] width $width label $label]]
    set g [guard_ring_shapes $rp]
    return [dict create shapes [dict get $g shapes] outer [dict get $g outer] \
                inner [lmap v [dict get $rp inner] {nm $v}] port [dict get [dict get $g ports] ring]]
}
