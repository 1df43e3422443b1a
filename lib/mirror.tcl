# ---------------------------------------------------------------------------
# mirror.tcl : MOS current mirror with optional cascode row
# ---------------------------------------------------------------------------

namespace eval drova {}

proc drova::mirror_defaults {} {
    return {
        device      pfet_01v8_lvt
        w           2.0
        l           1.0
        fpu         4
        ratio       {1 1}
        cascode     0
        wc          2.0
        lc          0.5
        dummies     1
        ring        1
        ring_width  0.29
        labels      1
    }
}

proc drova::mirror_check {params} {
    set p [merge_params mirror [mirror_defaults] $params]
    set prim mirror

    set device [dict get $p device]
    need_choice $prim device  $device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    need_choice $prim cascode [dict get $p cascode] {0 1}
    need_choice $prim ring    [dict get $p ring]    {0 1}
    need_choice $prim labels  [dict get $p labels]  {0 1}

    set p [need_mos_size $prim $p w l]
    set p [need_mos_size $prim $p wc lc]

    need_int $prim dummies [dict get $p dummies] 1 4
    need_int $prim fpu     [dict get $p fpu]     2 32
    if {[dict get $p fpu] % 2} {
        error "drova::$prim: fpu = [dict get $p fpu] must be even, because every row is built\
               from two-finger groups that end on the source"
    }

    # The first entry is the reference, the others its copies.
    set fingers [need_ratio $prim [dict get $p ratio] 2 [dict get $p fpu] 256 fingers]
    need_centred $prim [lmap f $fingers {expr {$f / 2}}] "two-finger groups" ", so double fpu"

    set rw [dict get [guard_ring_check [list width [dict get $p ring_width]]] width]
    dict set p ring_width $rw
    return $p
}

# Two-finger groups of each device
proc drova::mirror_groups {p} {
    return [lmap r [dict get $p ratio] {expr {$r * [dict get $p fpu] / 2}}]
}

# ---------------------------------------------------------------- nets

# Device i drains into Di. With a cascode its mirror device drains into Ni,
# the cascode's source, and the cascode into Di.
proc drova::mirror_drain {p i} {
    return [expr {[dict get $p cascode] ? "N$i" : "D$i"}]
}

proc drova::mirror_ports {p} {
    set k [llength [dict get $p ratio]]
    set ports {S G}
    for {set i 0} {$i < $k} {incr i} {
        lappend ports D$i
    }
    if {[dict get $p cascode]} {
        lappend ports GC
        for {set i 0} {$i < $k} {incr i} {
            lappend ports N$i
        }
    }
    if {[dict get $p ring]} {
        lappend ports B
    }
    return $ports
}

# ---------------------------------------------------------------- rows

# The mirror row: one strip on the shared source, groups in common-centroid
# order, bars alternately above and below so that both gate tracks carry G.
proc drova::mirror_row {p} {
    set groups {}
    set side top
    foreach i [centre_order [mirror_groups $p]] {
        lappend groups [list M$i [mirror_drain $p $i] G $side]
        set side [expr {$side eq "top" ? "bottom" : "top"}]
    }
    set sd [mirror_tracks [list [mirror_drain $p 0] S] \
                [lmap i [mirror_copies $p] {list [mirror_drain $p $i]}]]
    return [dict create strips [list [list S $groups]] dummies [dict get $p dummies] \
                sd $sd top G bottom G]
}

proc drova::mirror_copies {p} {
    set copies {}
    for {set i 1} {$i < [llength [dict get $p ratio]]} {incr i} {
        lappend copies $i
    }
    return $copies
}

# Source and drain tracks from the bottom: the reference's in the middle,
# then the copies' alternately below and above it, so that copies 1 and 2
# each have the outermost track beside a gate track. Each copy brings its
# nets listed from the middle outwards.
proc drova::mirror_tracks {middle copies} {
    set sd $middle
    set i 0
    foreach nets $copies {
        if {$i % 2} {
            set sd [concat $sd $nets]
        } else {
            set sd [concat [lreverse $nets] $sd]
        }
        incr i
    }
    return $sd
}

# Strip order of the cascode row: the reference's in the middle, the
# copies alternately right and left of it.
proc drova::mirror_cascode_order {k} {
    set order 0
    for {set i 1} {$i < $k} {incr i} {
        set order [expr {$i % 2 ? [concat $order $i] : [concat $i $order]}]
    }
    return $order
}

# The cascode row: one strip for each device on its own source Ni, so that
# its end dummies sit on that source.
proc drova::mirror_cascode_row {p} {
    set groups [mirror_groups $p]
    set strips {}
    foreach i [mirror_cascode_order [llength $groups]] {
        set list {}
        set side top
        for {set g 0} {$g < [lindex $groups $i]} {incr g} {
            lappend list [list C$i D$i GC $side]
            set side [expr {$side eq "top" ? "bottom" : "top"}]
        }
        lappend strips [list N$i $list]
    }
    set sd [mirror_tracks {N0 D0} [lmap i [mirror_copies $p] {list N$i D$i}]]
    return [dict create strips $strips dummies [dict get $p dummies] sd $sd top GC bottom GC]
}

# ---------------------------------------------------------------- stacking

# Rows placed bottom to top, each centred on the widest. With strip 1 a
# tap strip fits between the mirror row and the cascode row, and y gives
# its centre. Returns shapes, fingers {name x y row}, tracks (one
# dictionary a row, net -> spans) and each row's x range.
proc drova::mirror_rows {p m strip} {
    set built [list [mos_row $m [mirror_row $p]]]
    if {[dict get $p cascode]} {
        set mc [mos_metrics [dict get $p device] [dict get $p wc] [dict get $p lc]]
        lappend built [mos_row $mc [mirror_cascode_row $p]]
    }
    set wide [max {*}[lmap row $built {dict get $row x1}]]
    set dxs [lmap row $built {snap_down [expr {($wide - [dict get $row x1]) / 2}]}]

    set dys 0
    set y {}
    if {[llength $built] == 2} {
        set lower [shift_shapes [dict get [lindex $built 0] shapes] [lindex $dxs 0] 0]
        set upper [shift_shapes [dict get [lindex $built 1] shapes] [lindex $dxs 1] 0]
        if {$strip} {
            lassign [mos_strip_rises $m $lower $upper] y dy
        } else {
            set dy [mos_stack_pitch $lower $upper]
        }
        lappend dys $dy
    }
    set placed [mos_place_rows $built $dxs $dys]
    return [dict merge $placed [dict create x1 $wide strip $y]]
}

# ---------------------------------------------------------------- jumpers

# met1 columns beyond the row ends join the tracks of one net: G's two
# tracks on the left, GC's on the right, and each Ni from the mirror row
# to the cascode row, alternately left and right.
proc drova::mirror_jumpers {p m rows} {
    dict with m {}
    set left G
    set right {}
    if {[dict get $p cascode]} {
        set right GC
        set k [llength [dict get $p ratio]]
        for {set i 0} {$i < $k} {incr i} {
            if {$i % 2} { lappend right N$i } else { lappend left N$i }
        }
    }
    set x1 [dict get $rows x1]
    set edge [expr {$outer - [rule licon_gate_space] - $hc - $hv}]
    set step [expr {$via + [rule m1_space]}]
    set columns {}
    foreach side {left right} {
        set i 0
        foreach net [set $side] {
            set d [expr {$edge - [rule m1_space] - $hv - $i * $step}]
            lappend columns [list $net [expr {$side eq "left" ? $d : $x1 - $d}]]
            incr i
        }
    }

    set shapes {}
    foreach column $columns {
        lassign $column net jx
        set ys {}
        foreach placed [dict get $rows tracks] span [dict get $rows spans] {
            if {![dict exists $placed $net]} { continue }
            lassign $span rx0 rx1
            foreach track [dict get $placed $net] {
                lassign $track a b
                lappend ys $a $b
                lappend shapes [box_shape via1 [expr {$jx - $hv}] $a [expr {$jx + $hv}] $b]
                lappend shapes [box_shape m2 [min [expr {$rx0 - $over}] [expr {$jx - $hv - $over}]] $a \
                                    [max [expr {$rx1 + $over}] [expr {$jx + $hv + $over}]] $b]
            }
        }
        lappend shapes [box_shape m1 [expr {$jx - $hv}] [expr {[min {*}$ys] - $ext}] \
                            [expr {$jx + $hv}] [expr {[max {*}$ys] + $ext}]]
    }
    return [dict create shapes $shapes columns $columns]
}

# ---------------------------------------------------------------- assembly

# Ports on each net's lowest track, at its left end
proc drova::mirror_port_boxes {m rows shapes} {
    dict with m {}
    set ports [dict create]
    foreach placed [dict get $rows tracks] {
        dict for {net list} $placed {
            if {[dict exists $ports $net]} { continue }
            lassign [lindex [lsort -integer -index 0 $list] 0] a b
            set px {}
            foreach s $shapes {
                lassign $s layer x0 y0 x1 y1
                if {$layer eq "m2" && $y0 == $a && $y1 == $b} {
                    set px [expr {$px eq {} ? $x0 : [min $px $x0]}]
                }
            }
            dict set ports $net [list m2 $px $a [expr {$px + $via}] $b]
        }
    }
    return $ports
}

# Rows, jumpers, ports and ring, with or without a tap strip
proc drova::mirror_layout {p m strip} {
    set rows    [mirror_rows $p $m $strip]
    set jumpers [mirror_jumpers $p $m $rows]
    set shapes  [concat [dict get $rows shapes] [dict get $jumpers shapes]]
    set ports   [mirror_port_boxes $m $rows $shapes]
    set ring    [ring_around $shapes [dict get $m pmos] [dict get $p ring] \
                     [dict get $p ring_width] [expr {[dict get $p labels] ? "B" : ""}]]
    return [list $shapes $ports [mos_ring_strip $m $ring [dict get $rows strip]] [dict get $rows fingers]]
}

# Geometry of a checked mirror, in nm, before the shift to the origin
proc drova::mirror_shapes {p} {
    set m [mos_metrics [dict get $p device] [dict get $p w] [dict get $p l]]
    return [mos_strip_close mirror_layout $p $m]
}

proc drova::mirror_draw {p} {
    return [paint_at_origin [mirror_shapes $p]]
}

proc drova::mirror {{params {}}} {
    return [mirror_draw [mirror_check $params]]
}
