# ---------------------------------------------------------------------------
# mos_row.tcl : one row of MOS fingers with straps and tracks
# ---------------------------------------------------------------------------

namespace eval drova {}

# ---------------------------------------------------------------- metrics

# Pitches and offsets of a row of one device type, in nm
proc drova::mos_metrics {device w l} {
    set pmos [string match pfet* $device]
    set c    [rule licon_size]
    set lgs  [rule licon_gate_space]
    set via  [expr {[rule via_size] + 2 * [rule m1_via_encl]}]

    # Poly bars and their contacts sit licon.14 clear of n diffusion, and
    # further from p diffusion so that the contact's n implant clears it.
    set con_lo [rule [expr {$pmos ? "polycon_pdiff_space" : "polycon_diff_space"}]]

    set m [dict create \
        device  $device \
        w       [nm $w] \
        l       [nm $l] \
        pmos    $pmos \
        gate    [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos pfet_01v8_lvt pmoslvt} $device] \
        diff    [expr {$pmos ? "pdiff" : "ndiff"}] \
        dcon    [expr {$pmos ? "pdc" : "ndc"}] \
        tap     [expr {$pmos ? "nsd" : "psd"}] \
        tcon    [expr {$pmos ? "nsc" : "psc"}] \
        c       $c \
        hc      [expr {$c / 2}] \
        inner   [expr {$c + 2 * $lgs}] \
        outer   [expr {$lgs + $c + [rule diff_licon_encl_end]}] \
        cin     [rule diff_licon_encl_end] \
        via     $via \
        hv      [expr {$via / 2}] \
        track   [expr {$via + [rule m2_space]}] \
        ext     [expr {[rule m1_via_encl_end] - [rule m1_via_encl]}] \
        over    [expr {[rule m2_via_encl_end] - [rule m2_via_encl]}] \
        hp      [expr {([rule via_size] + 2 * [rule m1_via_encl_end]) / 2}] \
        con_lo  $con_lo \
        con_hi  [expr {$con_lo + $c}] \
        bar_lo  [expr {$con_lo - [rule poly_licon_encl_end]}] \
        bar_hi  [expr {$con_lo + $c + [rule poly_licon_encl_end]}] \
        pad_w   [expr {$c + 2 * [rule poly_licon_encl]}] \
        li_end  [rule li_licon_encl_end]]
    return $m
}

# ---------------------------------------------------------------- tracks

# Source and drain tracks, listed from the bottom, are centred on the
# diffusion, and every strap spans the same height, so a row is symmetric
# about its centre line except for which nets the tracks carry. The gate
# tracks sit at equal distances above and below. Each track is {y0 y1}.
proc drova::mos_row_tracks {m sdnets} {
    variable grid
    dict with m {}
    if {[llength [lsort -unique $sdnets]] != [llength $sdnets]} {
        error "drova: a net appears twice among the source and drain tracks: $sdnets"
    }
    set n    [llength $sdnets]
    set span [expr {($n - 1) * $track + $via}]

    # Where the tracks leave an odd number of grid steps on the finger, the
    # middle track or the middle gap takes one step more, because the
    # centre line then falls between two grid points.
    set extra [expr {(($w - $span) / $grid) % 2 ? $grid : 0}]
    set tb [expr {($w - $span - $extra) / 2}]
    set strap_lo [min 0 [expr {$tb - $ext}]]
    set strap_hi [expr {$w - $strap_lo}]
    set top [max [expr {$strap_hi + [rule m1_space] + $hp}] \
                 [expr {$w - $tb + [rule m2_space] + $hv}]]

    set sd [dict create]
    set middle [expr {($n - 1) / 2.0}]
    set i 0
    foreach net $sdnets {
        set y0 [expr {$tb + $i * $track + ($i > $middle ? $extra : 0)}]
        set y1 [expr {$y0 + $via + ($i == $middle ? $extra : 0)}]
        dict set sd $net [list $y0 $y1]
        incr i
    }
    return [dict create sd $sd strap_lo $strap_lo strap_hi $strap_hi \
                top $top bottom [expr {$w - $top}]]
}

# ---------------------------------------------------------------- strips

# Finger list of a strip: each entry is "dummy" or the index of its group
proc drova::mos_strip_fingers {groups nd} {
    set flist [lrepeat $nd dummy]
    set i 0
    foreach g $groups {
        lappend flist $i $i
        incr i
    }
    return [concat $flist [lrepeat $nd dummy]]
}

# Diffusion regions between fingers, as {x node}. The two fingers of a
# group share its drain, and every other region is the strip's source.
proc drova::mos_strip_regions {m xs xe flist snet groups} {
    dict with m {}
    set n [llength $flist]
    set lgs [rule licon_gate_space]
    set regions {}
    for {set k 0} {$k <= $n} {incr k} {
        if {$k == 0} {
            set cx [expr {$xs + $outer - $lgs - $hc}]
        } elseif {$k == $n} {
            set cx [expr {$xe - $outer + $lgs + $hc}]
        } else {
            set cx [expr {$xs + $outer + $k * $l + ($k - 1) * $inner + $inner / 2}]
        }
        set node $snet
        if {$k > 0 && $k < $n} {
            set left  [lindex $flist [expr {$k - 1}]]
            set right [lindex $flist $k]
            if {$left eq $right && $left ne "dummy"} {
                set node [lindex $groups $left 1]
            }
        }
        lappend regions [list $cx $node]
    }
    return $regions
}

# Runs of fingers that one poly bar joins: a group, or the dummies at one end
proc drova::mos_strip_runs {flist} {
    set n [llength $flist]
    set runs {}
    set k 0
    while {$k < $n} {
        set who [lindex $flist $k]
        set j $k
        while {$j + 1 < $n && [lindex $flist [expr {$j + 1}]] eq $who} { incr j }
        lappend runs [list $who $k $j]
        set k [expr {$j + 1}]
    }
    return $runs
}

# Side on which the dummies at finger k are barred: away from the bar of
# the group beside them, so that no dummy bar runs along a gate bar.
proc drova::mos_dummy_side {flist groups k} {
    set used [lsearch -all -not -exact $flist dummy]
    if {![llength $used]} {
        return both
    }
    set first [lindex $used 0]
    set near [lindex $flist [expr {$k < $first ? $first : [lindex $used end]}]]
    return [expr {[lindex $groups $near 3] eq "top" ? "bottom" : "top"}]
}

# ---------------------------------------------------------------- one strip

# Shapes of one strip with its diffusion from x = xs, y = 0 to y = w.
# Each group is {name drain gate side}, side top or bottom for its bar.
proc drova::mos_strip_shapes {m tracks xs snet groups nd} {
    dict with m {}
    set flist [mos_strip_fingers $groups $nd]
    set n [llength $flist]
    set xe [expr {$xs + 2 * $outer + $n * $l + ($n - 1) * $inner}]
    set shapes [list [box_shape $diff $xs 0 $xe $w]]
    set fingers {}
    set endcap [rule poly_endcap]

    # Fingers, each with its poly run to the side that bars it
    for {set k 0} {$k < $n} {incr k} {
        set fx0 [expr {$xs + $outer + $k * ($l + $inner)}]
        set fx1 [expr {$fx0 + $l}]
        set who [lindex $flist $k]
        if {$who eq "dummy"} {
            set name dummy
            set side [mos_dummy_side $flist $groups $k]
        } else {
            lassign [lindex $groups $who] name
            set side [lindex $groups $who 3]
        }
        set py0 [expr {$side eq "top" ? -$endcap : -$bar_lo}]
        set py1 [expr {$side eq "bottom" ? $w + $endcap : $w + $bar_lo}]
        lappend fingers [list $name [expr {($fx0 + $fx1) / 2}] [expr {$w / 2}]]
        lappend shapes [box_shape poly $fx0 $py0 $fx1 $py1]
        lappend shapes [box_shape $gate $fx0 0 $fx1 $w]
    }

    # Source and drain columns, each strapped over the same height
    set regions [mos_strip_regions $m $xs $xe $flist $snet $groups]
    set sd [dict get $tracks sd]
    set s0 [dict get $tracks strap_lo]
    set s1 [dict get $tracks strap_hi]
    foreach region $regions {
        lassign $region cx node
        if {![dict exists $sd $node]} {
            error "drova: no track for net $node in this row"
        }
        lassign [dict get $sd $node] ty0 ty1
        set x0 [expr {$cx - $hc}]
        set x1 [expr {$cx + $hc}]
        lappend shapes [box_shape $dcon $x0 $cin $x1 [expr {$w - $cin}]]
        lappend shapes [box_shape li $x0 [expr {$cin - $li_end}] $x1 [expr {$w - $cin + $li_end}]]
        lappend shapes [box_shape mcon $x0 $cin $x1 [expr {$w - $cin}]]
        lappend shapes [box_shape m1 [expr {$cx - $hv}] $s0 [expr {$cx + $hv}] $s1]
        lappend shapes [box_shape via1 [expr {$cx - $hv}] $ty0 [expr {$cx + $hv}] $ty1]
    }

    # Gate bars and their stacks up to the gate tracks. A bar whose middle
    # falls between grid points is lifted left of it in the left half of
    # the strip and right of it in the right half, so the ends mirror.
    foreach run [mos_strip_runs $flist] {
        lassign $run who k j
        set bx0 [expr {$xs + $outer + $k * ($l + $inner)}]
        set bx1 [expr {$xs + $outer + $j * ($l + $inner) + $l}]
        set half [expr {($bx1 - $bx0) / 2}]
        set cx  [expr {$bx0 + ($k + $j > $n - 1 ? [snap_up $half] : [snap_down $half])}]
        if {$bx1 - $bx0 < $pad_w} {
            set bx0 [expr {$cx - $pad_w / 2}]
            set bx1 [expr {$bx0 + $pad_w}]
        }
        if {$who eq "dummy"} {
            set ox [lindex $regions [expr {$k == 0 ? 0 : $n}] 0]
            set side [mos_dummy_side $flist $groups $k]
            foreach one [expr {$side eq "both" ? {top bottom} : $side}] {
                lappend shapes {*}[mos_dummy_tie $m $one $bx0 $bx1 $cx $ox]
            }
            continue
        }
        set side [lindex $groups $who 3]
        lappend shapes {*}[mos_gate_stack $m $tracks $side $bx0 $bx1 $cx]
    }
    return [dict create shapes $shapes fingers $fingers x1 $xe]
}

# Bar, contact and li of a bar on one side, as y spans mirrored about the row
proc drova::mos_bar_spans {m side} {
    dict with m {}
    if {$side eq "top"} {
        return [list [expr {$w + $bar_lo}] [expr {$w + $bar_hi}] [expr {$w + $con_lo}] [expr {$w + $con_hi}]]
    }
    return [list [expr {-$bar_hi}] [expr {-$bar_lo}] [expr {-$con_hi}] [expr {-$con_lo}]]
}

# A group's bar, lifted through li, mcon, met1 and via1 to its gate track
proc drova::mos_gate_stack {m tracks side bx0 bx1 cx} {
    dict with m {}
    lassign [mos_bar_spans $m $side] b0 b1 c0 c1
    set sy [dict get $tracks $side]
    if {$side eq "top"} {
        set l0 $c0
        set l1 [expr {$sy + $hc}]
    } else {
        set l0 [expr {$sy - $hc}]
        set l1 $c1
    }
    return [list \
        [box_shape poly $bx0 $b0 $bx1 $b1] \
        [box_shape pc [expr {$cx - $hc}] $c0 [expr {$cx + $hc}] $c1] \
        [box_shape li [expr {$cx - $hc - $li_end}] $c0 [expr {$cx + $hc + $li_end}] $c1] \
        [box_shape li [expr {$cx - $hc}] $l0 [expr {$cx + $hc}] $l1] \
        [box_shape mcon [expr {$cx - $hc}] [expr {$sy - $hc}] [expr {$cx + $hc}] [expr {$sy + $hc}]] \
        [box_shape m1 [expr {$cx - $hv}] [expr {$sy - $hp}] [expr {$cx + $hv}] [expr {$sy + $hp}]] \
        [box_shape via1 [expr {$cx - $hv}] [expr {$sy - $hv}] [expr {$cx + $hv}] [expr {$sy + $hv}]]]
}

# End dummies are tied on li to the outer source column, so that all three
# of their terminals share one net.
proc drova::mos_dummy_tie {m side bx0 bx1 cx ox} {
    dict with m {}
    lassign [mos_bar_spans $m $side] b0 b1 c0 c1
    if {$side eq "top"} {
        set column [list [expr {$ox - $hc}] [expr {$w - $cin}] [expr {$ox + $hc}] $c1]
    } else {
        set column [list [expr {$ox - $hc}] $c0 [expr {$ox + $hc}] $cin]
    }
    return [list \
        [box_shape poly $bx0 $b0 $bx1 $b1] \
        [box_shape pc [expr {$cx - $hc}] $c0 [expr {$cx + $hc}] $c1] \
        [box_shape li [min [expr {$cx - $hc - $li_end}] [expr {$ox - $hc}]] $c0 \
                      [max [expr {$cx + $hc + $li_end}] [expr {$ox + $hc}]] $c1] \
        [box_shape li {*}$column]]
}

# ---------------------------------------------------------------- one row

# A row of strips side by side from x = 0, diffusion from y = 0 to w. The
# row dictionary holds strips ({source groups} each), dummies, sd (source
# and drain nets from the bottom track up), top and bottom (gate nets).
# Returns shapes, fingers, the x end, and the tracks as net -> list of
# {y0 y1}, since a net may have a track on both sides of the row.
proc drova::mos_row {m row} {
    dict with m {}
    set tracks [mos_row_tracks $m [dict get $row sd]]
    set shapes {}
    set fingers {}
    set x 0
    foreach strip [dict get $row strips] {
        lassign $strip snet groups
        set s [mos_strip_shapes $m $tracks $x $snet $groups [dict get $row dummies]]
        lappend shapes {*}[dict get $s shapes]
        lappend fingers {*}[dict get $s fingers]
        set x1 [dict get $s x1]
        set x [expr {$x1 + [rule diff_space]}]
    }

    # Tracks across the row, met2 past the end vias by their enclosure
    set spans [dict create]
    dict for {net span} [dict get $tracks sd] {
        dict lappend spans $net $span
    }
    foreach side {top bottom} {
        set sy [dict get $tracks $side]
        dict lappend spans [dict get $row $side] [list [expr {$sy - $hv}] [expr {$sy + $hv}]]
    }
    dict for {net list} $spans {
        foreach span $list {
            lassign $span a b
            lappend shapes [box_shape m2 -$over $a [expr {$x1 + $over}] $b]
        }
    }
    return [dict create shapes $shapes fingers $fingers x1 $x1 tracks $spans]
}

# ---------------------------------------------------------------- stacking

# Rows moved by their dx and dy, numbered in the order given. Returns
# shapes, fingers {name x y row}, tracks (one dictionary a row, net ->
# spans) and each row's x range.
proc drova::mos_place_rows {rows dxs dys} {
    set shapes {}
    set fingers {}
    set tracks {}
    set spans {}
    set r 0
    foreach row $rows dx $dxs dy $dys {
        lappend shapes {*}[shift_shapes [dict get $row shapes] $dx $dy]
        foreach f [dict get $row fingers] {
            lassign $f who fx fy
            lappend fingers [list $who [expr {$fx + $dx}] [expr {$fy + $dy}] $r]
        }
        set placed [dict create]
        dict for {net list} [dict get $row tracks] {
            foreach span $list {
                lassign $span a b
                dict lappend placed $net [list [expr {$a + $dy}] [expr {$b + $dy}]]
            }
        }
        lappend tracks $placed
        lappend spans [list $dx [expr {$dx + [dict get $row x1]}]]
        incr r
    }
    return [dict create shapes $shapes fingers $fingers tracks $tracks spans $spans]
}

# Least rise from a lower row to an upper one so that every layer clears.
# Each entry of pairs is a layer of the lower shapes, one of the upper and
# their space; by default every routing layer against itself.
proc drova::mos_stack_pitch {lower upper {pairs {}}} {
    if {![llength $pairs]} {
        foreach {layer gap} [list \
            ndiff [rule diff_space] pdiff [rule diff_space] poly [rule poly_space] \
            pc [rule licon_space] li [rule li_space] mcon [rule mcon_space] \
            m1 [rule m1_space] via1 [rule via_space] m2 [rule m2_space]] {
            lappend pairs [list $layer $layer $gap]
        }
    }
    set rise 0
    foreach pair $pairs {
        lassign $pair la lb gap
        set a [bbox $lower [list $la]]
        set b [bbox $upper [list $lb]]
        if {$a eq {} || $b eq {}} { continue }
        set rise [max $rise [expr {[lindex $a 3] + $gap - [lindex $b 1]}]]
    }
    return [snap_up $rise]
}

# ---------------------------------------------------------------- tap strip

# A tap strip of the ring's type from x0 to x1, centred on yc: tap, li1
# strap and contacts at the ring's pitch, which stay licon.2 clear of the
# ring's own contacts beyond both ends.
proc drova::mos_tap_strip {m x0 x1 yc} {
    dict with m {}
    set half [expr {$c / 2 + [rule diff_licon_encl_end]}]
    set pitch [nm [dict get [guard_ring_defaults] pitch]]
    set shapes [list [box_shape $tap $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]] \
                    [box_shape li  $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]]]

    set lo [expr {$x0 + [rule licon_space]}]
    set hi [expr {$x1 - [rule licon_space] - $c}]
    if {$hi < $lo} {
        error "drova: a tap strip from [um $x0] to [um $x1] holds no contact"
    }
    set n [expr {($hi - $lo) / $pitch + 1}]
    set start [expr {$lo + [snap_down [expr {($hi - $lo - ($n - 1) * $pitch) / 2}]]}]
    for {set i 0} {$i < $n} {incr i} {
        set cx [expr {$start + $i * $pitch}]
        lappend shapes [box_shape $tcon $cx [expr {$yc - $hc}] [expr {$cx + $c}] [expr {$yc + $hc}]]
    }
    return $shapes
}

# Spaces between a row's layers and a tap strip's, as pairs for
# mos_stack_pitch with the row below the strip, or above it with flip 1
proc drova::mos_strip_space {m flip} {
    dict with m {}
    set pcgap [rule [expr {$pmos ? "polycon_diff_space" : "polycon_pdiff_space"}]]
    set pairs {}
    foreach {row strip gap} [list \
        $diff $tap [rule tap_diff_space] poly $tap [rule poly_tap_space] pc $tap $pcgap \
        li li [rule li_space] pc $tcon [rule licon_space] $dcon $tcon [rule licon_space]] {
        lappend pairs [expr {$flip ? [list $strip $row $gap] : [list $row $strip $gap]}]
    }
    return $pairs
}

# Rises of a tap strip's centre and of the upper row over the lower row,
# so that the strip clears both rows and the rows clear each other
proc drova::mos_strip_rises {m lower upper} {
    set strip [mos_tap_strip $m 0 [nm 2] 0]
    set a [mos_stack_pitch $lower $strip [mos_strip_space $m 0]]
    set placed [shift_shapes $strip 0 $a]
    set b [max [mos_stack_pitch $lower $upper] [mos_stack_pitch $placed $upper [mos_strip_space $m 1]]]
    return [list $a $b]
}

# The ring with a tap strip across its inside at height y, where y is set
proc drova::mos_ring_strip {m ring y} {
    dict set ring strip $y
    if {$y ne {}} {
        lassign [dict get $ring inner] x0 - x1
        dict lappend ring shapes {*}[mos_tap_strip $m $x0 $x1 $y]
    }
    return $ring
}

# A ringed primitive's layout as its layout step draws it without a tap
# strip, or with one where the ring alone leaves a diffusion at or past
# the latch-up reach of its contacts, closed by mos_close. The step
# returns shapes, ports, ring and fingers.
proc drova::mos_strip_close {step p m} {
    set layout [$step $p $m 0]
    if {[dict get $p ring]} {
        lassign $layout shapes - ring
        if {[mos_tap_reach $m [concat $shapes [dict get $ring shapes]]] >= [rule tap_reach_max]} {
            set layout [$step $p $m 1]
        }
    }
    return [mos_close $p $m {*}$layout]
}

# Tap reach of a primitive's diffusion from the contacts of its ring type
proc drova::mos_tap_reach {m shapes} {
    return [tap_reach $shapes [dict get $m diff] [dict get $m tcon]]
}

# ---------------------------------------------------------------- tap reach

# Runs of contacts on one line, each one box: contacts on one row whose
# edges lie within gap of each other join, and the lone ones left join
# along columns in the same way.
proc drova::tap_runs {boxes gap} {
    lassign [tap_join $boxes 0 $gap] runs single
    lassign [tap_join $single 1 $gap] more lone
    return [concat $runs $more $lone]
}

# One pass of tap_runs along x (axis 0) or y (axis 1). Returns the runs
# of two or more contacts and the contacts left alone.
proc drova::tap_join {boxes axis gap} {
    set lo $axis
    set hi [expr {$axis + 2}]
    set lines [dict create]
    foreach bx $boxes {
        dict lappend lines [list [lindex $bx [expr {1 - $axis}]] [lindex $bx [expr {3 - $axis}]]] $bx
    }
    set runs {}
    set single {}
    dict for {key list} $lines {
        set list [lsort -integer -index $lo $list]
        set run [lindex $list 0]
        set count 1
        foreach bx [concat [lrange $list 1 end] [list {}]] {
            if {$bx ne {} && [lindex $bx $lo] - [lindex $run $hi] <= $gap} {
                lset run $hi [lindex $bx $hi]
                incr count
                continue
            }
            if {$count > 1} { lappend runs $run } else { lappend single $run }
            set run $bx
            set count 1
        }
    }
    return [list $runs $single]
}

# Whether covers hold every point of a box outside its holes. The box is
# cut at every edge of a cover or hole, and each piece tested at its middle.
proc drova::box_covered {bx covers holes} {
    lassign $bx x0 y0 x1 y1
    set xs [list $x0 $x1]
    set ys [list $y0 $y1]
    foreach c [concat $covers $holes] {
        lassign $c a b cc d
        foreach v [list $a $cc] { if {$v > $x0 && $v < $x1} { lappend xs $v } }
        foreach v [list $b $d]  { if {$v > $y0 && $v < $y1} { lappend ys $v } }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set mx [expr {([lindex $xs $i-1] + [lindex $xs $i]) / 2.0}]
        for {set j 1} {$j < [llength $ys]} {incr j} {
            set my [expr {([lindex $ys $j-1] + [lindex $ys $j]) / 2.0}]
            set inside 0
            foreach c $holes {
                lassign $c a b cc d
                if {$mx > $a && $mx < $cc && $my > $b && $my < $d} { set inside 1; break }
            }
            if {$inside} { continue }
            set hit 0
            foreach c $covers {
                lassign $c a b cc d
                if {$mx >= $a && $mx <= $cc && $my >= $b && $my <= $d} { set hit 1; break }
            }
            if {!$hit} { return 0 }
        }
    }
    return 1
}

# Largest distance in nm from a source or drain of the given diffusion
# layer to the centre of the nearest contact of the tap layer, taken along
# x or y as Magic's latch-up rules grow it. Gates are not diffusion there.
# Contacts whose centres lie within ring_gap_max of each other join into
# one run, which is exact for any reach of half that spacing or more.
proc drova::tap_reach {shapes diff cont} {
    set contacts {}
    set boxes {}
    set holes {}
    foreach s $shapes {
        set layer [lindex $s 0]
        if {$layer eq $cont} {
            lappend contacts [lrange $s 1 4]
        } elseif {$layer eq $diff} {
            lappend boxes [lrange $s 1 4]
        } elseif {$layer in {nmos nmoslvt pmos pmoslvt}} {
            lappend holes [lrange $s 1 4]
        }
    }
    if {![llength $contacts]} {
        error "drova: no $cont contact to measure the tap reach from"
    }
    if {![llength $boxes]} {
        error "drova: no $diff diffusion to measure the tap reach of"
    }
    set lines {}
    foreach run [tap_runs $contacts [expr {[rule ring_gap_max] - [rule licon_size]}]] {
        lassign $run x0 y0 x1 y1
        set hx [expr {[min [expr {$x1 - $x0}] [expr {$y1 - $y0}]] / 2}]
        lappend lines [list [expr {$x0 + $hx}] [expr {$y0 + $hx}] [expr {$x1 - $hx}] [expr {$y1 - $hx}]]
    }

    # Least reach that covers every box, to the nm
    lassign [bbox [concat [lmap b $boxes {concat x $b}] [lmap l $lines {concat x $l}]]] a b c d
    set lo 0
    set hi [max [expr {$c - $a}] [expr {$d - $b}]]
    while {$lo < $hi} {
        set r [expr {($lo + $hi) / 2}]
        set grown [lmap l $lines {
            lassign $l x0 y0 x1 y1
            list [expr {$x0 - $r}] [expr {$y0 - $r}] [expr {$x1 + $r}] [expr {$y1 + $r}]
        }]
        set covered 1
        foreach bx $boxes {
            if {![box_covered $bx $grown $holes]} { set covered 0; break }
        }
        if {$covered} { set hi $r } else { set lo [expr {$r + 1}] }
    }
    return $lo
}
