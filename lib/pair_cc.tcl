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

    set wmin [expr {[rule mos_width_min] / 1000.0}]
    set wmax [expr {[rule wmax_mos] / 1000.0}]
    set lmin [expr {[rule lmin_$device] / 1000.0}]
    set lmax [expr {[rule lmax_mos] / 1000.0}]
    need_number $prim w [dict get $p w] $wmin $wmax
    need_number $prim l [dict get $p l] $lmin $lmax
    dict set p w [on_grid $prim w [dict get $p w]]
    dict set p l [on_grid $prim l [dict get $p l]]

    need_int $prim rows    [dict get $p rows]    1 2
    need_int $prim dummies [dict get $p dummies] 0 4
    need_int $prim nf      [dict get $p nf]      4 64
    set nf [dict get $p nf]
    if {$nf % 4} {
        error "drova::$prim: nf = $nf must be a multiple of 4, because every row is built\
               from two-finger groups in ABBA order so that each group ends on the source"
    }
    set rw [dict get [guard_ring_check [list width [dict get $p ring_width]]] width]
    dict set p ring_width $rw
    return $p
}

# Group order on each row, as letters A and B, one letter a two-finger group.
proc drova::pair_cc_pattern {nf rows} {
    set groups [expr {$nf / 2}]
    set unit {A B B A}
    set seq {}
    for {set i 0} {$i < 2 * $groups} {incr i} {
        lappend seq [lindex $unit [expr {$i % 4}]]
    }
    if {$rows == 1} {
        return [list $seq]
    }
    set top [lrange $seq 0 [expr {$groups - 1}]]
    set bottom [string map {A b B a} $top]
    return [list $top [string toupper $bottom]]
}

# Split a row's groups into diffusion strips. A split source breaks the
# diffusion wherever the device changes. On one row that would leave A with
# both row-end strips and B with the long inner ones, a systematic offset,
# so there every group gets a strip of its own. On two rows the second row
# repeats the first's strips with the devices swapped, which is symmetric.
proc drova::pair_cc_strips {row source {rows 2}} {
    if {$source eq "common"} {
        return [list [list S $row]]
    }
    set strips {}
    set current {}
    foreach g $row {
        if {[llength $current] && ([lindex $current end] ne $g || $rows == 1)} {
            lappend strips [list S[lindex $current 0] $current]
            set current {}
        }
        lappend current $g
    }
    lappend strips [list S[lindex $current 0] $current]
    return $strips
}

# Geometry of a checked pair, in nm, before the shift to the origin.
proc drova::pair_cc_shapes {p} {
    set device [dict get $p device]
    set w  [nm [dict get $p w]]
    set l  [nm [dict get $p l]]
    set nd [dict get $p dummies]
    set pmos [string match pfet* $device]
    set gate [dict get {nfet_01v8 nmos nfet_01v8_lvt nmoslvt pfet_01v8 pmos pfet_01v8_lvt pmoslvt} $device]
    set diff [expr {$pmos ? "pdiff" : "ndiff"}]
    set dcon [expr {$pmos ? "pdc" : "ndc"}]

    # ------------------------------------------------------------ pitches
    set c     [rule licon_size]
    set hc    [expr {$c / 2}]
    set inner [expr {$c + 2 * [rule licon_gate_space]}]
    set outer [expr {[rule licon_gate_space] + $c + [rule diff_licon_encl_end]}]

    # Straps, tracks and via1 landings are all one via1 pad wide, and the
    # metal runs on past a via by the rest of its end enclosure.
    set via   [expr {[rule via_size] + 2 * [rule m1_via_encl]}]
    set hv    [expr {$via / 2}]
    set strap $via
    set hs    $hv
    set track [expr {$via + [rule m2_space]}]
    set ext   [expr {[rule m1_via_encl_end] - [rule m1_via_encl]}]
    set over  [expr {[rule m2_via_encl_end] - [rule m2_via_encl]}]
    set pad_h [expr {[rule via_size] + 2 * [rule m1_via_encl_end]}]
    set hp    [expr {$pad_h / 2}]
    set cin   [rule diff_licon_encl_end]

    # Poly bars and their contacts sit licon.14 clear of n diffusion, and
    # further from p diffusion so that the contact's n implant clears it.
    set con_lo [rule [expr {$pmos ? "polycon_pdiff_space" : "polycon_diff_space"}]]
    set bar_lo [expr {$con_lo - [rule poly_licon_encl_end]}]
    set con_hi [expr {$con_lo + $c}]
    set bar_hi [expr {$con_hi + [rule poly_licon_encl_end]}]
    set pad_w  [expr {$c + 2 * [rule poly_licon_encl]}]
    set li_end [rule li_licon_encl_end]

    set shapes {}
    set fingers {}
    set ports [dict create]

    set pattern [pair_cc_pattern [dict get $p nf] [dict get $p rows]]
    set source  [dict get $p source]
    if {$source eq "common"} {
        set sdnets {DA S DB}
    } else {
        set sdnets {DA SA SB DB}
    }
    set ntracks [llength $sdnets]
    set track0 $ext
    set top_track [expr {$track0 + ($ntracks - 1) * $track + $via}]
    set strap_top [max $w [expr {$top_track + $ext}]]
    set clear [expr {$hp + [rule m1_space]}]
    set ygac [max [expr {$w + $clear}] [expr {$strap_top + [rule m1_space] + $hp}] \
                  [expr {$top_track + [rule m2_space] + $hv}]]
    set nrows [llength $pattern]

    # Two rows face each other across their B sides, the second row drawn
    # mirrored, so both rows' B gates land on one GB track between them. The
    # gap keeps each row's B bars poly.2 clear of the other row's A endcaps.
    if {$nrows == 2} {
        set gap  [snap_up [max [expr {2 * $clear}] [expr {[rule poly_endcap] + [rule poly_space] + $bar_hi}]]]
        set gap  [expr {$gap + $gap % 10}]
        set ygbc [expr {-$gap / 2}]
    } else {
        set gap  0
        set ygbc [expr {-$clear}]
    }
    set row_lo [min [expr {$ygbc - $hp}] [expr {-$bar_hi}]]
    set row_hi [max [expr {$ygac + $hp}] [expr {$w + $bar_hi}]]

    # ------------------------------------------------------------ rows
    # Each row is drawn with its B side edge at y = 0, then placed: the top
    # row shifted up by the gap, the bottom row mirrored about y = 0.
    if {$nrows == 2} {
        set places [list [list 1 $gap] [list -1 0]]
    } else {
        set places [list [list 1 0]]
    }
    set rowtracks {}
    for {set r 0} {$r < $nrows} {incr r} {
        set row [lindex $pattern $r]
        lassign [lindex $places $r] sign offset
        set y0 0
        set yt $w
        set x 0
        set rshapes {}
        set rfingers {}
        foreach strip [pair_cc_strips $row $source $nrows] {
            lassign $strip snet groups
            set flist {}
            for {set i 0} {$i < $nd} {incr i} { lappend flist dummy }
            foreach g $groups { lappend flist $g $g }
            for {set i 0} {$i < $nd} {incr i} { lappend flist dummy }
            set n [llength $flist]
            set xs $x
            set xe [expr {$xs + 2 * $outer + $n * $l + ($n - 1) * $inner}]
            lappend rshapes [box_shape $diff $xs $y0 $xe $yt]

            # Regions between fingers, with the node each one carries
            set regions {}
            for {set k 0} {$k <= $n} {incr k} {
                if {$k == 0} {
                    set cx [expr {$xs + $outer - [rule licon_gate_space] - $hc}]
                } elseif {$k == $n} {
                    set cx [expr {$xe - $outer + [rule licon_gate_space] + $hc}]
                } else {
                    set cx [expr {$xs + $outer + $k * $l + ($k - 1) * $inner + $inner / 2}]
                }
                set node $snet
                if {$k > 0 && $k < $n} {
                    set left  [lindex $flist [expr {$k - 1}]]
                    set right [lindex $flist $k]
                    set pos   [expr {$k - $nd}]
                    if {$left eq $right && $left ne "dummy" && $pos % 2 == 1} {
                        set node D$left
                    }
                }
                lappend regions [list $cx $node]
            }

            # Fingers, each with its poly run to the side that contacts it
            for {set k 0} {$k < $n} {incr k} {
                set fx0 [expr {$xs + $outer + $k * ($l + $inner)}]
                set fx1 [expr {$fx0 + $l}]
                set who [lindex $flist $k]
                lappend rfingers [list $who [expr {($fx0 + $fx1) / 2}] [expr {$w / 2}] $r]
                if {$who eq "B"} {
                    set py0 [expr {$y0 - $bar_lo}]
                    set py1 [expr {$yt + [rule poly_endcap]}]
                } else {
                    set py0 [expr {$y0 - [rule poly_endcap]}]
                    set py1 [expr {$yt + $bar_lo}]
                }
                lappend rshapes [box_shape poly $fx0 $py0 $fx1 $py1]
                lappend rshapes [box_shape $gate $fx0 $y0 $fx1 $yt]
            }

            # Source and drain contacts, straps and their vias
            foreach reg $regions {
                lassign $reg cx node
                lappend rshapes [box_shape $dcon [expr {$cx - $hc}] [expr {$y0 + $cin}] \
                                     [expr {$cx + $hc}] [expr {$yt - $cin}]]
                lappend rshapes [box_shape li [expr {$cx - $hc}] [expr {$y0 + $cin - $li_end}] \
                                     [expr {$cx + $hc}] [expr {$yt - $cin + $li_end}]]
                lappend rshapes [box_shape mcon [expr {$cx - $hc}] [expr {$y0 + $cin}] \
                                     [expr {$cx + $hc}] [expr {$yt - $cin}]]
                set t [lsearch -exact $sdnets $node]
                set ty [expr {$y0 + $track0 + $t * $track}]
                set top [max $yt [expr {$ty + $via + $ext}]]
                lappend rshapes [box_shape m1 [expr {$cx - $hs}] $y0 [expr {$cx + $hs}] $top]
                lappend rshapes [box_shape via1 [expr {$cx - $hv}] $ty [expr {$cx + $hv}] [expr {$ty + $via}]]
            }

            # Gate bars: A groups on the far side, B groups on the near side.
            # End dummies are barred on the far side and tied on li to the
            # outer source region, so that all three of their terminals share
            # one net.
            set k 0
            set runs {}
            while {$k < $n} {
                set who [lindex $flist $k]
                set j $k
                if {$who eq "dummy"} {
                    while {$j + 1 < $n && [lindex $flist [expr {$j + 1}]] eq "dummy"} { incr j }
                } else {
                    incr j
                }
                lappend runs [list $who $k $j]
                set k [expr {$j + 1}]
            }
            foreach run $runs {
                lassign $run who k j
                set bx0 [expr {$xs + $outer + $k * ($l + $inner)}]
                set bx1 [expr {$xs + $outer + $j * ($l + $inner) + $l}]
                set cx  [expr {$bx0 + [snap_down [expr {($bx1 - $bx0) / 2}]]}]
                if {$bx1 - $bx0 < $pad_w} {
                    set bx0 [expr {$cx - $pad_w / 2}]
                    set bx1 [expr {$bx0 + $pad_w}]
                }
                if {$who eq "B"} {
                    set b0 [expr {$y0 - $bar_hi}]; set b1 [expr {$y0 - $bar_lo}]
                    set c0 [expr {$y0 - $con_hi}]; set c1 [expr {$y0 - $con_lo}]
                    set sy [expr {$y0 + $ygbc}]
                    set s0 [expr {$sy - $hc}];     set s1 $c1
                } else {
                    set b0 [expr {$yt + $bar_lo}]; set b1 [expr {$yt + $bar_hi}]
                    set c0 [expr {$yt + $con_lo}]; set c1 [expr {$yt + $con_hi}]
                    set sy [expr {$y0 + $ygac}]
                    set s0 $c0;                    set s1 [expr {$sy + $hc}]
                }
                lappend rshapes [box_shape poly $bx0 $b0 $bx1 $b1]
                lappend rshapes [box_shape pc [expr {$cx - $hc}] $c0 [expr {$cx + $hc}] $c1]
                if {$who eq "dummy"} {
                    set ox [lindex [lindex $regions [expr {$k == 0 ? 0 : $n}]] 0]
                    lappend rshapes [box_shape li [min [expr {$cx - $hc - $li_end}] [expr {$ox - $hc}]] $c0 \
                                         [max [expr {$cx + $hc + $li_end}] [expr {$ox + $hc}]] $c1]
                    lappend rshapes [box_shape li [expr {$ox - $hc}] [expr {$yt - $cin}] [expr {$ox + $hc}] $c1]
                    continue
                }
                lappend rshapes [box_shape li [expr {$cx - $hc - $li_end}] $c0 \
                                     [expr {$cx + $hc + $li_end}] $c1]
                lappend rshapes [box_shape li [expr {$cx - $hc}] $s0 [expr {$cx + $hc}] $s1]
                lappend rshapes [box_shape mcon [expr {$cx - $hc}] [expr {$sy - $hc}] \
                                     [expr {$cx + $hc}] [expr {$sy + $hc}]]
                lappend rshapes [box_shape m1 [expr {$cx - $hs}] [expr {$sy - $hp}] \
                                     [expr {$cx + $hs}] [expr {$sy + $hp}]]
                lappend rshapes [box_shape via1 [expr {$cx - $hv}] [expr {$sy - $hv}] \
                                     [expr {$cx + $hv}] [expr {$sy + $hv}]]
            }
            set x [expr {$xe + [rule diff_space]}]
        }
        set x1 $xe

        # The row's tracks, with the nets that they carry
        set tracks [dict create]
        set t 0
        foreach net $sdnets {
            dict set tracks $net [expr {$track0 + $t * $track}]
            incr t
        }
        dict set tracks GA [expr {$ygac - $hv}]
        dict set tracks GB [expr {$ygbc - $hv}]
        dict for {net ty} $tracks {
            lappend rshapes [box_shape m2 -$over $ty [expr {$x1 + $over}] [expr {$ty + $via}]]
        }

        # Place the row
        set shapes [concat $shapes [shift_shapes $rshapes 0 $offset $sign]]
        foreach f $rfingers {
            lassign $f who fx fy row
            lappend fingers [list $who $fx [expr {$offset + $sign * $fy}] $row]
        }
        set placed [dict create]
        dict for {net ty} $tracks {
            set a [expr {$offset + $sign * $ty}]
            set b [expr {$offset + $sign * ($ty + $via)}]
            dict set placed $net [list [min $a $b] [max $a $b]]
        }
        lappend rowtracks $placed
    }
    if {$nrows == 2} {
        set ylo [expr {-$row_hi}]
        set yhi [expr {$gap + $row_hi}]
    } else {
        set ylo $row_lo
        set yhi $row_hi
    }

    # ------------------------------------------------------------ jumpers
    # Two rows share the GB track, and the other nets are joined by met1
    # jumpers at the row ends, split between the two ends.
    if {$source eq "common"} {
        set left {DA S}; set right {DB GA}
    } else {
        set left {DA SA GA}; set right {DB SB}
    }
    set edge [expr {$outer - [rule licon_gate_space] - $hc - $hs}]
    set jumpers [dict create]
    if {$nrows == 2} {
        set i 0
        foreach net $left {
            dict set jumpers $net [expr {$edge - [rule m1_space] - $hs - $i * $track}]
            incr i
        }
        set i 0
        foreach net $right {
            dict set jumpers $net [expr {$x1 - $edge + [rule m1_space] + $hs + $i * $track}]
            incr i
        }
    }
    dict for {net jx} $jumpers {
        set spans {}
        foreach placed $rowtracks {
            lassign [dict get $placed $net] a b
            lappend spans $a $b
            lappend shapes [box_shape via1 [expr {$jx - $hv}] $a [expr {$jx + $hv}] $b]
            lappend shapes [box_shape m2 [min -$over [expr {$jx - $hv - $over}]] $a \
                                [max [expr {$x1 + $over}] [expr {$jx + $hv + $over}]] $b]
        }
        lappend shapes [box_shape m1 [expr {$jx - $hs}] [expr {[min {*}$spans] - $ext}] \
                            [expr {$jx + $hs}] [expr {[max {*}$spans] + $ext}]]
    }
    set jx [concat 0 $x1 [dict values $jumpers]]
    set jx0 [expr {[min {*}$jx] - $hv}]
    set jx1 [expr {[max {*}$jx] + $hv}]

    # Ports on the top row's tracks, at their left ends
    dict for {net span} [lindex $rowtracks 0] {
        lassign $span a b
        set px -$over
        if {[dict exists $jumpers $net]} {
            set px [min $px [expr {[dict get $jumpers $net] - $hv - $over}]]
        }
        dict set ports $net [list m2 $px $a [expr {$px + $via}] $b]
    }

    # Ring inner box: clear of the diffusion by difftap.3, of metal by m1.2
    set ix0 [min [expr {-[rule tap_diff_space]}] [expr {$jx0 - [rule m1_space]}]]
    set ix1 [max [expr {$x1 + [rule tap_diff_space]}] [expr {$jx1 + [rule m1_space]}]]
    set iy0 [expr {$ylo - [rule m1_space]}]
    set iy1 [expr {$yhi + [rule m1_space]}]
    set ring {}
    if {[dict get $p ring]} {
        set rp [guard_ring_check [list inner [list [um $ix0] [um $iy0] [um $ix1] [um $iy1]] \
                    type [expr {$pmos ? "n" : "p"}] width [dict get $p ring_width] \
                    label [expr {[dict get $p labels] ? "B" : ""}]]]
        set ring [guard_ring_shapes $rp]
        lassign [dict get $rp inner] ix0 iy0 ix1 iy1
        set ix0 [nm $ix0]; set iy0 [nm $iy0]; set ix1 [nm $ix1]; set iy1 [nm $iy1]
    }

    # ------------------------------------------------------------ well, ring, labels
    if {[dict get $p ring]} {
        set shapes [concat $shapes [dict get $ring shapes]]
        set outline [dict get $ring outer]
        dict set ports B [dict get [dict get $ring ports] ring]
    } else {
        set outline [list $ix0 $iy0 $ix1 $iy1]
        if {$pmos} {
            set e [rule nwell_pdiff_encl]
            set dbox [bbox $shapes [list $diff]]
            lassign $dbox a b cc d
            lappend shapes [box_shape nwell [expr {$a - $e}] [expr {$b - $e}] [expr {$cc + $e}] [expr {$d + $e}]]
        }
    }
    if {[dict get $p labels]} {
        dict for {net bx} $ports {
            if {$net eq "B" && [dict get $p ring]} { continue }
            lappend shapes [label_shape $net {*}$bx]
        }
    }
    return [dict create shapes $shapes ports $ports outer $outline fingers $fingers]
}

proc drova::pair_cc_draw {p} {
    set g [pair_cc_shapes $p]
    lassign [dict get $g outer] ox0 oy0
    set dx [expr {-$ox0}]
    set dy [expr {-$oy0}]
    paint_shapes [shift_shapes [dict get $g shapes] $dx $dy]
    return [shift_ports [dict get $g ports] $dx $dy]
}

proc drova::pair_cc {{params {}}} {
    return [pair_cc_draw [pair_cc_check $params]]
}
