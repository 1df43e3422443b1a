# ---------------------------------------------------------------------------
# pair_cc.tcl : common-centroid matched MOS pair with end dummies
# ---------------------------------------------------------------------------

namespace eval drova {}

proc drova::pair_cc_defaults {} {
    return {
        device      nfet_01v8_lvt
        w           1.0
        l           0.5
        nf          4
        rows        1
        dummies     1
        source      common
        ring        1
        ring_width  0.29
        labels      1
    }
}

proc drova::pair_cc_check {params} {
    set p [merge_params pair_cc [pair_cc_defaults] $params]
    set prim pair_cc

    set device [dict get $p device]
    need_choice $prim device $device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    need_choice $prim source [dict get $p source] {common split}
    need_choice $prim ring   [dict get $p ring]   {0 1}
    need_choice $prim labels [dict get $p labels] {0 1}

    set p [need_mos_size $prim $p w l]

    need_int $prim rows    [dict get $p rows]    1 2
    need_int $prim dummies [dict get $p dummies] 1 4
    need_int $prim nf      [dict get $p nf]      4 64
    set nf [dict get $p nf]
    if {$nf % 4} {
        error "drova::$prim: nf = $nf must be a multiple of 4, because every row is built\
               from two-finger groups in ABBA order so that each group ends on the source"
    }

    # A split pair breaks its diffusion at every change of device, and is
    # balanced only where its two rows turn onto each other with A and B
    # exchanged.
    if {[dict get $p source] eq "split"} {
        if {[dict get $p rows] == 1} {
            error "drova::$prim: source split is drawn on rows 2 only; on one row every change\
                   of device costs a strip with its own dummies"
        }
        if {$nf % 8} {
            error "drova::$prim: nf = $nf with source split must be a multiple of 8, so that\
                   A and B see the same wiring"
        }
    }
    set rw [dict get [guard_ring_check [list width [dict get $p ring_width]]] width]
    dict set p ring_width $rw
    return $p
}

# Group order on each row, as letters A and B, one letter a two-finger
# group. One row takes ABBA BAAB, which cancels linear and quadratic
# gradients and reads the same turned by 180 degrees with A and B swapped,
# or ABBA where nf is not a multiple of 8. Two rows take the first half of
# the ABBA order over its complement. A split pair breaks its diffusion at
# every change of device, so it takes the same orders with each letter
# grown to nf/8 groups, which keeps three strips a row at any size.
proc drova::pair_cc_pattern {nf rows {source common}} {
    set block 1
    if {$source eq "split" && $nf % 8 == 0} {
        set block [expr {$nf / 8}]
    }
    if {$rows == 1 && $nf % 8 == 0} {
        set unit {A B B A B A A B}
    } else {
        set unit {A B B A}
    }
    set seq {}
    for {set i 0} {[llength $seq] < $nf} {incr i} {
        lappend seq {*}[lrepeat $block [lindex $unit [expr {$i % [llength $unit]}]]]
    }
    if {$rows == 1} {
        return [list $seq]
    }
    set top [lrange $seq 0 [expr {$nf / 2 - 1}]]
    return [list $top [string map {A B B A} $top]]
}

# Split a row's groups into diffusion strips. A split source breaks the
# diffusion wherever the device changes, and the second row's strips are
# the first's with A and B swapped, so both own the same strips.
proc drova::pair_cc_strips {row source} {
    if {$source eq "common"} {
        return [list [list S $row]]
    }
    set strips {}
    set current {}
    foreach g $row {
        if {[llength $current] && [lindex $current end] ne $g} {
            lappend strips [list S[lindex $current 0] $current]
            set current {}
        }
        lappend current $g
    }
    lappend strips [list S[lindex $current 0] $current]
    return $strips
}

# ---------------------------------------------------------------- steps

# Row dictionary for mos_row. A's drain and gate tracks lie above the
# row's centre line and B's below at the same distances.
proc drova::pair_cc_row {p letters} {
    set strips {}
    foreach strip [pair_cc_strips $letters [dict get $p source]] {
        lassign $strip snet groups
        set list {}
        foreach g $groups {
            lappend list [expr {$g eq "A" ? {A DA GA top} : {B DB GB bottom}}]
        }
        lappend strips [list $snet $list]
    }
    set sd [expr {[dict get $p source] eq "common" ? {DB S DA} : {DB SB SA DA}}]
    return [dict create strips $strips dummies [dict get $p dummies] sd $sd top GA bottom GB]
}

# Rows stacked with the first on top, every row the same way up. With
# strip 1 a tap strip fits between the two rows, and y gives its centre.
proc drova::pair_cc_rows {p m strip} {
    set rows {}
    foreach letters [pair_cc_pattern [dict get $p nf] [dict get $p rows] [dict get $p source]] {
        lappend rows [mos_row $m [pair_cc_row $p $letters]]
    }
    set row0 [dict get [lindex $rows 0] shapes]
    set y {}
    if {$strip && [llength $rows] == 2} {
        lassign [mos_strip_rises $m [dict get [lindex $rows 1] shapes] $row0] y pitch
    } else {
        set pitch [mos_stack_pitch $row0 $row0]
    }
    set n [llength $rows]
    set dys {}
    for {set r 0} {$r < $n} {incr r} {
        lappend dys [expr {($n - 1 - $r) * $pitch}]
    }
    set placed [mos_place_rows $rows [lrepeat $n 0] $dys]
    return [dict merge $placed [dict create x1 [dict get [lindex $rows 0] x1] strip $y]]
}

# met1 jumpers at the row ends join the rows' tracks. The A nets take the
# left end and the B nets the right, in the same order outwards, so that
# each A jumper meets what its B partner meets.
proc drova::pair_cc_jumpers {p m rows} {
    dict with m {}
    if {[dict get $p rows] == 1} {
        return [dict create shapes {} columns {}]
    }
    set x1 [dict get $rows x1]
    if {[dict get $p source] eq "common"} {
        set left {DA S GA}; set right {DB S GB}
    } else {
        set left {DA SA GA}; set right {DB SB GB}
    }
    set edge [expr {$outer - [rule licon_gate_space] - $hc - $hv}]
    set step [expr {$via + [rule m1_space]}]
    set columns {}
    set i 0
    foreach a $left b $right {
        set d [expr {$edge - [rule m1_space] - $hv - $i * $step}]
        lappend columns [list $a $d] [list $b [expr {$x1 - $d}]]
        incr i
    }

    set shapes {}
    foreach column $columns {
        lassign $column net jx
        set ys {}
        foreach placed [dict get $rows tracks] {
            foreach span [dict get $placed $net] {
                lassign $span a b
                lappend ys $a $b
                lappend shapes [box_shape via1 [expr {$jx - $hv}] $a [expr {$jx + $hv}] $b]
                lappend shapes [box_shape m2 [min -$over [expr {$jx - $hv - $over}]] $a \
                                    [max [expr {$x1 + $over}] [expr {$jx + $hv + $over}]] $b]
            }
        }
        lappend shapes [box_shape m1 [expr {$jx - $hv}] [expr {[min {*}$ys] - $ext}] \
                            [expr {$jx + $hv}] [expr {[max {*}$ys] + $ext}]]
    }
    return [dict create shapes $shapes columns $columns]
}

# Guard ring round everything, or the n-well alone for a PMOS pair without
# one. The ring's inner box clears the diffusion by difftap.3 and the metal
# by m1.2.
proc drova::pair_cc_ring {p m shapes jumpers x1} {
    dict with m {}
    set jx [list 0 $x1]
    foreach column [dict get $jumpers columns] {
        lappend jx [lindex $column 1]
    }
    lassign [bbox $shapes {poly pc li mcon m1}] - ylo - yhi
    set gap [ring_metal_gap [nm [dict get $p ring_width]] $shapes]
    set ix0 [min [expr {-[rule tap_diff_space]}] [expr {[min {*}$jx] - $hv - $gap}]]
    set ix1 [max [expr {$x1 + [rule tap_diff_space]}] [expr {[max {*}$jx] + $hv + $gap}]]
    set iy0 [expr {$ylo - $gap}]
    set iy1 [expr {$yhi + $gap}]

    if {![dict get $p ring]} {
        set out {}
        if {$pmos} {
            set e [rule nwell_pdiff_encl]
            lassign [bbox $shapes [list $diff]] a b cc d
            lappend out [box_shape nwell [expr {$a - $e}] [expr {$b - $e}] [expr {$cc + $e}] [expr {$d + $e}]]
        }
        set inner [list $ix0 $iy0 $ix1 $iy1]
        return [dict create shapes $out outer $inner inner $inner port {}]
    }
    set rp [guard_ring_check [list inner [list [um $ix0] [um $iy0] [um $ix1] [um $iy1]] \
                type [expr {$pmos ? "n" : "p"}] width [dict get $p ring_width] \
                label [expr {[dict get $p labels] ? "B" : ""}]]]
    set ring [guard_ring_shapes $rp]
    return [dict create shapes [dict get $ring shapes] outer [dict get $ring outer] \
                inner [lmap v [dict get $rp inner] {nm $v}] port [dict get [dict get $ring ports] ring]]
}

# Ports on the top row's tracks, at their left ends
proc drova::pair_cc_ports {p m rows jumpers} {
    dict with m {}
    set ports [dict create]
    dict for {net spans} [lindex [dict get $rows tracks] 0] {
        lassign [lindex $spans 0] a b
        set px -$over
        foreach column [dict get $jumpers columns] {
            lassign $column name x
            if {$name eq $net && $x < 0} {
                set px [min $px [expr {$x - $hv - $over}]]
            }
        }
        dict set ports $net [list m2 $px $a [expr {$px + $via}] $b]
    }
    return $ports
}

# Rows, jumpers, ring and ports, with or without a tap strip
proc drova::pair_cc_layout {p m strip} {
    set rows    [pair_cc_rows $p $m $strip]
    set jumpers [pair_cc_jumpers $p $m $rows]
    set shapes  [concat [dict get $rows shapes] [dict get $jumpers shapes]]
    set ring    [pair_cc_ring $p $m $shapes $jumpers [dict get $rows x1]]
    set ports   [pair_cc_ports $p $m $rows $jumpers]
    return [list $shapes $ports [mos_ring_strip $m $ring [dict get $rows strip]] [dict get $rows fingers]]
}

# Geometry of a checked pair, in nm, before the shift to the origin
proc drova::pair_cc_shapes {p} {
    set m [mos_metrics [dict get $p device] [dict get $p w] [dict get $p l]]
    return [mos_strip_close pair_cc_layout $p $m]
}

proc drova::pair_cc_draw {p} {
    return [paint_at_origin [pair_cc_shapes $p]]
}

proc drova::pair_cc {{params {}}} {
    return [pair_cc_draw [pair_cc_check $params]]
}
