# ---------------------------------------------------------------------------
# pnp_array.tcl : common-centroid pnp_05v5 units in a collector ring
# ---------------------------------------------------------------------------

namespace eval drova {}

proc drova::pnp_array_defaults {} {
    return {
        emitter     0.68
        ratio       {1 8}
        columns     0
        dummies     1
        ring_width  0.29
        labels      1
    }
}

proc drova::pnp_array_check {params} {
    set p [merge_params pnp_array [pnp_array_defaults] $params]
    set prim pnp_array

    # Only these emitters have models; the device name carries the size.
    set e [need_model_size $prim emitter [dict get $p emitter] {0.68 3.40} sizes]
    dict set p emitter $e

    need_choice $prim labels [dict get $p labels] {0 1}
    set p [need_grid $prim $p]

    # Each emitter net has a met3 track over every row of active units.
    set k [llength [dict get $p ratio]]
    set pitch [lindex [pnp_array_pitch $p] 1]
    set fit [expr {$pitch / [pnp_array_track_pitch]}]
    if {$k > $fit} {
        error "drova::$prim: $k emitter nets need $k tracks over a row, and a row\
               of $e um units holds $fit"
    }

    set rw [dict get [guard_ring_check [list width [dict get $p ring_width]]] width]
    dict set p ring_width $rw
    return $p
}

proc drova::pnp_array_track_pitch {} {
    return [expr {[pnp_array_track_width] + [rule m3_space]}]
}

proc drova::pnp_array_track_width {} {
    return [max [rule m3_width] [expr {[rule via2_size] + 2 * [rule m3_via2_encl]}]]
}

# ---------------------------------------------------------------- one unit

# Gap from emitter to base ring and the ring's contact pitch: the least
# gap of at least the kit cells' that makes every side a whole number of
# pitches, so the ring is square and grows no further.
proc drova::pnp_array_base {p} {
    set e [nm [dict get $p emitter]]
    set w [rule pnp_base_width]
    set best {}
    for {set pitch [expr {[rule mcon_size] + [rule mcon_space]}]} {$pitch <= [rule ring_gap_max]} {incr pitch 5} {
        set run [expr {$e + 2 * [rule pnp_base_gap] + $w}]
        set n [expr {int(ceil($run / double($pitch)))}]
        set gap [expr {($n * $pitch - $w - $e) / 2.0}]
        if {$gap != int($gap) || int($gap) % 5} { continue }
        if {$best eq {} || $gap < [lindex $best 0]} {
            set best [list [expr {int($gap)}] $pitch]
        }
    }
    if {$best eq {}} {
        error "drova::pnp_array: no contact pitch closes a base ring round a [um $e] um emitter"
    }
    return $best
}

# Unit centred on the origin: emitter, its contacts, the n-tap base ring
# and the marked n-well (Magic's pnp layer, PNPID in the GDS). The base
# ring is a guard ring whose well is the pnp layer.
proc drova::pnp_array_unit {p} {
    set e  [nm [dict get $p emitter]]
    set h  [expr {$e / 2}]
    set c  [expr {$h - [rule li_licon_encl_end]}]
    lassign [pnp_array_base $p] gap pitch
    set rw [rule pnp_base_width]
    set rp [guard_ring_check [list inner [list [um [expr {-$h - $gap}]] [um [expr {-$h - $gap}]] \
                                              [um [expr {$h + $gap}]] [um [expr {$h + $gap}]]] \
                              type n width [um $rw] pitch [um $pitch]]]
    set ring [guard_ring_shapes $rp]
    set shapes {}
    foreach s [dict get $ring shapes] {
        if {[lindex $s 0] eq "nwell"} {
            lset s 0 pnp
        }
        lappend shapes $s
    }
    lappend shapes [box_shape pdiff -$h -$h $h $h]
    lappend shapes [box_shape pdc -$c -$c $c $c]
    lappend shapes [box_shape li -$h -$h $h $h]
    lappend shapes [box_shape m1 -$h -$h $h $h]

    # Magic drops a via1 painted over mcon from the GDS, so the mcon takes
    # the left of the emitter and the via1 the right.
    set via [expr {[rule via_size] + 2 * [rule m1_via_encl]}]
    set vx1 [expr {$h - ([rule m1_via_encl_end] - [rule m1_via_encl])}]
    set vx0 [expr {$vx1 - $via}]
    lappend shapes [box_shape mcon -$c -$c [expr {$vx0 - [rule mcon_space] / 2}] $c]

    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    set well [bbox $shapes pnp]
    return [dict create shapes $shapes via [list $vx0 [expr {-$via / 2}] $vx1 [expr {$via / 2}]] \
                inner [list [expr {$ox0 + $rw}] [expr {$oy0 + $rw}] [expr {$ox1 - $rw}] [expr {$oy1 - $rw}]] \
                ring [list $ox0 $oy0 $ox1 $oy1] well $well]
}

# Unit pitch in x and y: wells at the n-well spacing
proc drova::pnp_array_pitch {p} {
    lassign [dict get [pnp_array_unit $p] well] x0 y0 x1 y1
    set s [rule nwell_space]
    return [list [expr {$x1 - $x0 + $s}] [expr {$y1 - $y0 + $s}]]
}

# ---------------------------------------------------------------- assembly

# Units on the grid, emitters to their met3 tracks through a met2 stub,
# dummy emitters onto their own base ring, every base ring joined on met1
# to its neighbours and to the p-tap collector ring.
proc drova::pnp_array_shapes {p} {
    set u [pnp_array_unit $p]
    lassign [pnp_array_pitch $p] px py
    lassign [dummy_grid [dict get $p ratio] [dict get $p columns] [dict get $p dummies]] nc nr cells
    set k  [llength [dict get $p ratio]]
    set nd [dict get $p dummies]
    set tw [pnp_array_track_width]
    set tp [pnp_array_track_pitch]
    set v2 [expr {[rule via2_size] / 2}]
    set reach [expr {$v2 + [rule m2_via2_encl_end]}]

    set shapes {}
    set units {}
    set stubs {}
    for {set j 0} {$j < $nr} {incr j} {
        for {set i 0} {$i < $nc} {incr i} {
            set who [lindex $cells [expr {$j * $nc + $i}]]
            set cx [expr {$i * $px}]
            set cy [expr {$j * $py}]
            lappend shapes {*}[shift_shapes [dict get $u shapes] $cx $cy]
            lappend units [list [expr {$who < 0 ? "dummy" : "Q$who"}] $cx $cy]
            if {$who < 0} {
                lassign [dict get $u inner] ix0 iy0 ix1 iy1
                lappend shapes [box_shape m1 [expr {$cx + $ix0}] [expr {$cy + $iy0}] \
                                    [expr {$cx + $ix1}] [expr {$cy + $iy1}]]
                continue
            }
            lassign [dict get $u via] vx0 vy0 vx1 vy1
            lappend shapes [box_shape via1 [expr {$cx + $vx0}] [expr {$cy + $vy0}] \
                                [expr {$cx + $vx1}] [expr {$cy + $vy1}]]
            set sx [expr {$cx + ($vx0 + $vx1) / 2}]
            set ty [expr {$cy + round(($who - ($k - 1) / 2.0) * $tp)}]
            set y0 [min [expr {$cy + $vy0 - [rule m2_via_encl_end] + [rule m2_via_encl]}] [expr {$ty - $reach}]]
            set y1 [max [expr {$cy + $vy1 + [rule m2_via_encl_end] - [rule m2_via_encl]}] [expr {$ty + $reach}]]
            lappend shapes [box_shape m2 [expr {$sx - $v2}] $y0 [expr {$sx + $v2}] $y1]
            lappend shapes [box_shape via2 [expr {$sx - $v2}] [expr {$ty - $v2}] [expr {$sx + $v2}] [expr {$ty + $v2}]]
            lappend stubs [list $who $sx $ty]
        }
    }

    # Base rings joined across each row, the ends to the collector ring
    set rw  [nm [dict get $p ring_width]]
    set ring [ring_around $shapes 0 1 [dict get $p ring_width] [expr {[dict get $p labels] ? "B" : ""}]]
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    lassign [dict get $u ring] ux0 uy0 ux1 uy1
    set bw [rule pnp_base_width]
    set bh [expr {$bw / 2}]
    for {set j 0} {$j < $nr} {incr j} {
        set cy [expr {$j * $py}]
        set x0 [expr {$ox0 + $rw}]
        for {set i 0} {$i <= $nc} {incr i} {
            set x1 [expr {$i < $nc ? $i * $px + $ux0 + $bw : $ox1 - $rw}]
            lappend shapes [box_shape m1 [expr {$x0 - ($i > 0 ? $bw : 0)}] [expr {$cy - $bh}] $x1 [expr {$cy + $bh}]]
            set x0 [expr {$i * $px + $ux1}]
        }
    }
    lappend shapes {*}[dict get $ring shapes]

    # Emitter tracks over every row of active units, joined at the left on
    # met2 bars outside the ring, the nearest bar for the first net.
    set ports [dict create B [dict get $ring port]]
    set right [expr {[max {*}[lmap s $stubs {lindex $s 1}]] + $v2 + [rule m3_via2_encl]}]
    set barw  [expr {[rule via2_size] + 20}]
    for {set t 0} {$t < $k} {incr t} {
        set bx [expr {$ox0 - [rule m2_space] - $barw / 2 - $t * ($barw + [rule m2_space])}]
        set ys {}
        for {set j $nd} {$j < $nr - $nd} {incr j} {
            set ty [expr {$j * $py + round(($t - ($k - 1) / 2.0) * $tp)}]
            lappend ys $ty
            lappend shapes [box_shape m3 [expr {$bx - $v2 - [rule m3_via2_encl]}] [expr {$ty - $tw / 2}] $right [expr {$ty + $tw / 2}]]
            lappend shapes [box_shape via2 [expr {$bx - $v2}] [expr {$ty - $v2}] [expr {$bx + $v2}] [expr {$ty + $v2}]]
        }
        set by0 [expr {[min {*}$ys] - $reach}]
        set by1 [expr {[max {*}$ys] + $reach}]
        lappend shapes [box_shape m2 [expr {$bx - $barw / 2}] $by0 [expr {$bx + $barw / 2}] $by1]
        dict set ports E$t [list m2 [expr {$bx - $barw / 2}] $by0 [expr {$bx + $barw / 2}] [expr {$by0 + $barw}]]
    }
    set outer [bbox $shapes]

    lappend shapes {*}[port_labels $p $ports B]
    return [dict create shapes $shapes ports $ports outer $outer units $units]
}

proc drova::pnp_array_draw {p} {
    return [paint_at_origin [pnp_array_shapes $p]]
}

proc drova::pnp_array {{params {}}} {
    return [pnp_array_draw [pnp_array_check $params]]
}
