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
# tracks sit at equal distances above and below.
proc drova::mos_row_tracks {m sdnets} {
    dict with m {}
    if {[llength [lsort -unique $sdnets]] != [llength $sdnets]} {
        error "drova: a net appears twice among the source and drain tracks: $sdnets"
    }
    set n    [llength $sdnets]
    set span [expr {($n - 1) * $track + $via}]
    set tb   [snap_down [expr {($w - $span) / 2}]]
    set strap_lo [min 0 [expr {$tb - $ext}]]
    set strap_hi [expr {$w - $strap_lo}]
    set top [max [expr {$strap_hi + [rule m1_space] + $hp}] \
                 [expr {$w - $tb + [rule m2_space] + $hv}]]

    set sd [dict create]
    set i 0
    foreach net $sdnets {
        dict set sd $net [expr {$tb + $i * $track}]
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
        set ty [dict get $sd $node]
        set x0 [expr {$cx - $hc}]
        set x1 [expr {$cx + $hc}]
        lappend shapes [box_shape $dcon $x0 $cin $x1 [expr {$w - $cin}]]
        lappend shapes [box_shape li $x0 [expr {$cin - $li_end}] $x1 [expr {$w - $cin + $li_end}]]
        lappend shapes [box_shape mcon $x0 $cin $x1 [expr {$w - $cin}]]
        lappend shapes [box_shape m1 [expr {$cx - $hv}] $s0 [expr {$cx + $hv}] $s1]
        lappend shapes [box_shape via1 [expr {$cx - $hv}] $ty [expr {$cx + $hv}] [expr {$ty + $via}]]
    }

    # Gate bars and their stacks up to the gate tracks
    foreach run [mos_strip_runs $flist] {
        lassign $run who k j
        set bx0 [expr {$xs + $outer + $k * ($l + $inner)}]
        set bx1 [expr {$xs + $outer + $j * ($l + $inner) + $l}]
        set cx  [expr {$bx0 + [snap_down [expr {($bx1 - $bx0) / 2}]]}]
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
    dict for {net ty} [dict get $tracks sd] {
        dict lappend spans $net [list $ty [expr {$ty + $via}]]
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

# Least rise from a lower row to an upper one so that every layer clears
proc drova::mos_stack_pitch {lower upper} {
    set space [dict create \
        ndiff [rule diff_space] pdiff [rule diff_space] poly [rule poly_space] \
        pc [rule licon_space] li [rule li_space] mcon [rule mcon_space] \
        m1 [rule m1_space] via1 [rule via_space] m2 [rule m2_space]]
    set rise 0
    dict for {layer gap} $space {
        set a [bbox $lower [list $layer]]
        set b [bbox $upper [list $layer]]
        if {$a eq {} || $b eq {}} { continue }
        set rise [max $rise [expr {[lindex $a 3] + $gap - [lindex $b 1]}]]
    }
    return [snap_up $rise]
}
