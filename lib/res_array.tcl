# ---------------------------------------------------------------------------
# res_array.tcl : interleaved res_xhigh_po resistors with dummy segments
# ---------------------------------------------------------------------------

namespace eval drova {}

proc drova::res_array_defaults {} {
    return {
        w           0.69
        l           4.0
        segments    4
        ratio       {1 1}
        connect     series
        dummies     1
        ring        1
        ring_width  0.29
        labels      1
    }
}

proc drova::res_array_check {params} {
    set p [merge_params res_array [res_array_defaults] $params]
    set prim res_array

    # Only these widths have models; the device name carries the width.
    dict set p w [need_model_size $prim w [dict get $p w] {0.35 0.69 1.41 2.85 5.73} widths]

    need_choice $prim connect [dict get $p connect] {series parallel}
    need_choice $prim ring    [dict get $p ring]    {0 1}
    need_choice $prim labels  [dict get $p labels]  {0 1}
    # The drawn body is l less the extraction's addition, and at least
    # as long as the narrowest body is wide.
    set lmin [expr {([rule res_body_min] + [rule res_length_extra]) / 1000.0}]
    need_number $prim l [dict get $p l] $lmin 100.0
    dict set p l [on_grid $prim l [dict get $p l]]
    need_int $prim segments [dict get $p segments] 1 16
    need_int $prim dummies  [dict get $p dummies]  1 4

    need_centred $prim [need_ratio $prim [dict get $p ratio] 1 [dict get $p segments] 128 segments] \
        segments ""

    set rw [dict get [guard_ring_check [list width [dict get $p ring_width]]] width]
    dict set p ring_width $rw
    return $p
}

proc drova::res_array_counts {p} {
    return [lmap r [dict get $p ratio] {expr {$r * [dict get $p segments]}}]
}

# ---------------------------------------------------------------- nets

# Heads of each segment as {bottom top} nets, from left to right. Segments
# of one resistor are chained in order along the row; a series chain turns
# at alternate ends, and Pi and Ni are the resistor's terminals. Internal
# nodes are named Ri_j.
proc drova::res_array_heads {p order} {
    set k [llength [dict get $p ratio]]
    set seen [lrepeat $k 0]
    set counts [res_array_counts $p]
    set heads {}
    foreach r $order {
        set j [lindex $seen $r]
        lset seen $r [expr {$j + 1}]
        if {[dict get $p connect] eq "parallel"} {
            lappend heads [list P$r N$r]
            continue
        }
        set n [lindex $counts $r]
        set lower [expr {$j == 0 ? "P$r" : "R${r}_[expr {$j - 1}]"}]
        set upper [expr {$j == $n - 1 ? "N$r" : "R${r}_$j"}]
        # Even segments enter at the bottom, odd ones at the top.
        lappend heads [expr {$j % 2 ? [list $upper $lower] : [list $lower $upper]}]
    }
    return $heads
}

# Tracks of one side, packed: each net's span runs from its first head to
# its last, terminals on to the row's left (P) or right (N) end, and spans
# that clear each other by m2.2 share a track. Returns a list of tracks,
# each a list of {net x0 x1}.
proc drova::res_array_pack {nets xs left right} {
    set reach [expr {[rule via_size] / 2 + [rule m2_via_encl_end]}]
    set spans {}
    foreach net [lsort -unique $nets] {
        set at {}
        foreach n $nets x $xs {
            if {$n eq $net} { lappend at $x }
        }
        set x0 [expr {[min {*}$at] - $reach}]
        set x1 [expr {[max {*}$at] + $reach}]
        if {[string match P* $net]} { set x0 [min $x0 $left] }
        if {[string match N* $net]} { set x1 [max $x1 $right] }
        lappend spans [list $net $x0 $x1]
    }
    set tracks {}
    foreach span [lsort -integer -index 1 [lsort -index 0 $spans]] {
        lassign $span net x0 x1
        set placed 0
        for {set t 0} {$t < [llength $tracks]} {incr t} {
            set last [lindex $tracks $t end 2]
            if {$last + [rule m2_space] <= $x0} {
                lset tracks $t [concat [lindex $tracks $t] [list $span]]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend tracks [list $span]
        }
    }
    return $tracks
}

# ---------------------------------------------------------------- geometry

# Segments side by side from x = 0, bodies from y = 0 to the drawn length,
# heads and their tracks below and above. Dummies take both ends.
proc drova::res_array_core {p} {
    set w      [nm [dict get $p w]]
    set body   [expr {[nm [dict get $p l]] - [rule res_length_extra]}]
    set head   [rule res_head_length]
    set pitch  [expr {$w + [rule res_space]}]

    # A head wider than 3 um becomes wide met1 once its tracks lengthen it.
    if {$w > [rule m1_wide]} {
        set pitch [expr {$w + [max [rule res_space] [rule m1_wide_space]]}]
    }
    set inset  [rule res_slot_border]
    set window [expr {2 * [rule mcon_size] + [rule mcon_space]}]
    set via    [rule via_size]
    set hv     [expr {$via / 2}]
    set pad    [expr {$hv + [rule m2_via_encl]}]
    set nd     [dict get $p dummies]

    set order [centre_order [res_array_counts $p]]
    set heads [res_array_heads $p $order]
    set slots [concat [lrepeat $nd dummy] $order [lrepeat $nd dummy]]
    set n [llength $slots]
    set right [expr {($n - 1) * $pitch + $w}]

    set shapes {}
    set segments {}
    set xs {}
    for {set s 0} {$s < $n} {incr s} {
        set x0 [expr {$s * $pitch}]
        set x1 [expr {$x0 + $w}]
        lappend shapes [box_shape uhrpoly $x0 0 $x1 $body]
        lappend shapes [box_shape xpc $x0 -$head $x1 0]
        lappend shapes [box_shape xpc $x0 $body $x1 [expr {$body + $head}]]
        lappend shapes [box_shape mcon [expr {$x0 + $inset}] [expr {-$head + $inset}] \
                            [expr {$x1 - $inset}] [expr {-$head + $inset + $window}]]
        lappend shapes [box_shape mcon [expr {$x0 + $inset}] [expr {$body + $head - $inset - $window}] \
                            [expr {$x1 - $inset}] [expr {$body + $head - $inset}]]
        set who [lindex $slots $s]
        lappend segments [list [expr {$who eq "dummy" ? "dummy" : "R$who"}] \
                              [expr {($x0 + $x1) / 2}] [expr {$body / 2}]]
        lappend xs [expr {($x0 + $x1) / 2}]
    }

    # Tracks over the heads, the nearest to the body first, clear of the
    # mcon window at the far end of each head, since Magic cannot stack a
    # via1 on mcon there. The head's met1 runs on past the head where the
    # tracks need it.
    set active [lrange $xs $nd end-$nd]
    set bottom [res_array_pack [lmap h $heads {lindex $h 0}] $active 0 $right]
    set top    [res_array_pack [lmap h $heads {lindex $h 1}] $active 0 $right]
    set ports [dict create]
    set step  [expr {2 * $pad + [rule m2_space]}]
    set wlo   [expr {$head - $inset - $window}]
    set whi   [expr {$head - $inset}]
    foreach side {bottom top} sign {-1 1} base [list 0 $body] {
        set reach $head
        set d $pad
        foreach track [set $side] {
            if {$d + $pad > $wlo && $d - $pad < $whi} {
                set d [expr {$whi + $pad}]
            }
            set yc [expr {$base + $sign * $d}]
            set reach [max $reach [expr {$d + $pad}]]
            foreach span $track {
                lassign $span net x0 x1
                lappend shapes [box_shape m2 $x0 [expr {$yc - $pad}] $x1 [expr {$yc + $pad}]]
                foreach h $heads x $active {
                    if {[lindex $h [expr {$side eq "top"}]] ne $net} { continue }
                    lappend shapes [box_shape via1 [expr {$x - $pad}] [expr {$yc - $pad}] \
                                        [expr {$x + $pad}] [expr {$yc + $pad}]]
                }
                if {[string match {[PN]*} $net]} {
                    set lx [expr {[string match P* $net] ? $x0 : $x1 - 2 * $pad}]
                    dict set ports $net [list m2 $lx [expr {$yc - $pad}] [expr {$lx + 2 * $pad}] [expr {$yc + $pad}]]
                }
            }
            set d [expr {$d + $step}]
        }
        dict set reaches $side $reach
    }
    set ylo [expr {-[dict get $reaches bottom]}]
    set yhi [expr {$body + [dict get $reaches top]}]
    for {set s 0} {$s < $n} {incr s} {
        set x0 [expr {$s * $pitch}]
        lappend shapes [box_shape m1 $x0 $ylo [expr {$x0 + $w}] 0]
        lappend shapes [box_shape m1 $x0 $body [expr {$x0 + $w}] $yhi]
    }
    set nets [lmap h $heads {lindex $h 0}]
    return [dict create shapes $shapes ports $ports segments $segments \
                dummies [list [lrange $xs 0 [expr {$nd - 1}]] [lrange $xs end-[expr {$nd - 1}] end]] \
                span [list $ylo $yhi] right $right heads $heads]
}

# ---------------------------------------------------------------- assembly

# Dummy heads are joined on met1 to the ring beside them, or without a ring
# to a met1 bar beside the row, so that both heads sit on the body net.
proc drova::res_array_shapes {p} {
    set g [res_array_core $p]
    set shapes [dict get $g shapes]
    set ports  [dict get $g ports]
    lassign [dict get $g span] ylo yhi
    set body [expr {[nm [dict get $p l]] - [rule res_length_extra]}]
    set w [nm [dict get $p w]]
    set label [expr {[dict get $p labels] ? "B" : ""}]

    # Without a ring the dummies hang on a closed met1 frame round the row.
    set frame {}
    set bar   {}
    if {![dict get $p ring] && [dict get $p dummies] > 0} {
        set gap  [ring_metal_gap 0 $shapes]
        set bw   [expr {[rule via_size] + 2 * [rule m1_via_encl]}]
        set xend [dict get $g right]
        set fx0 [expr {-$gap - $bw}]
        set fx1 [expr {$xend + $gap + $bw}]
        set fy0 [expr {$ylo - $gap - $bw}]
        set fy1 [expr {$yhi + $gap + $bw}]
        set frame [list \
            [box_shape m1 $fx0 $fy0 [expr {$fx0 + $bw}] $fy1] \
            [box_shape m1 [expr {$fx1 - $bw}] $fy0 $fx1 $fy1] \
            [box_shape m1 $fx0 $fy0 $fx1 [expr {$fy0 + $bw}]] \
            [box_shape m1 $fx0 [expr {$fy1 - $bw}] $fx1 $fy1]]
        lappend shapes {*}$frame
        set bar [list [expr {-$gap}] [expr {$xend + $gap}]]
        dict set ports B [list m1 $fx0 $fy0 $fx1 [expr {$fy0 + $bw}]]
    }
    set ring [ring_around $shapes 0 [dict get $p ring] [dict get $p ring_width] $label]
    lassign [dict get $ring outer] ox0 oy0 ox1 oy1
    if {[dict get $p ring]} {
        set rw [nm [dict get $p ring_width]]
        set bar [list [expr {$ox0 + $rw}] [expr {$ox1 - $rw}]]
        dict set ports B [dict get $ring port]
    }

    lassign [dict get $g dummies] left right
    foreach xs [list $left $right] end [list [lindex $bar 0] [lindex $bar 1]] {
        if {![llength $xs]} { continue }
        foreach x $xs {
            set a [min $end [expr {$x - $w / 2}]]
            set b [max $end [expr {$x + $w / 2}]]
            lappend shapes [box_shape m1 $a $ylo $b 0]
            lappend shapes [box_shape m1 $a $body $b $yhi]
        }
    }
    lappend shapes {*}[dict get $ring shapes]

    lappend shapes {*}[port_labels $p $ports [expr {[dict get $p ring] ? "B" : ""}]]
    return [dict create shapes $shapes ports $ports outer [list $ox0 $oy0 $ox1 $oy1] \
                segments [dict get $g segments] heads [dict get $g heads]]
}

proc drova::res_array_draw {p} {
    return [paint_at_origin [res_array_shapes $p]]
}

proc drova::res_array {{params {}}} {
    return [res_array_draw [res_array_check $params]]
}
