# ---------------------------------------------------------------------------
# mim_array.tcl : common-centroid cap_mim_m3_1 units in a dummy ring
# ---------------------------------------------------------------------------

namespace eval drova {}

proc drova::mim_array_defaults {} {
    return {
        w        4.0
        l        4.0
        ratio    {1 2}
        columns  0
        dummies  1
        rail     B
        labels   1
    }
}

proc drova::mim_array_check {params} {
    set p [merge_params mim_array [mim_array_defaults] $params]
    set prim mim_array

    set lo [expr {[rule capm_width_min] / 1000.0}]
    set hi [expr {[rule capm_width_max] / 1000.0}]
    foreach key {w l} {
        need_number $prim $key [dict get $p $key] $lo $hi
        dict set p $key [on_grid $prim $key [dict get $p $key]]
    }
    need_choice $prim labels [dict get $p labels] {0 1}

    # Dummies protect a ratio. A lone capacitor has none to protect, and its
    # value moves with the capacitance corner far more than with its edges.
    # This reason comes before the grid's own, which a ratio such as {1 1}
    # would meet first.
    set d [dict get $p dummies]
    if {[string is integer -strict $d] && $d == 0 && ![catch {llength [dict get $p ratio]} k] && $k != 1} {
        error "drova::$prim: dummies 0 draws a lone capacitor only; the ratio of\
               $k capacitors needs its ring of dummy units"
    }
    set p [need_grid $prim $p 0]

    # SPICE and LVS read names without case, and Magic names the
    # substrate VSUBS.
    set rail [dict get $p rail]
    need_net $prim rail $rail
    if {[regexp -nocase {^([PN][0-9]+|VSUBS)$} $rail]} {
        error "drova::$prim: rail '$rail' would join a plate port or the substrate"
    }

    # Every slot has a met4 track over each unit.
    if {[dict get $p dummies] == 0} {
        return $p
    }
    set slots [mim_array_slots $p]
    set need [expr {$slots * [mim_array_track_pitch]}]
    if {[nm [dict get $p w]] < $need} {
        error "drova::$prim: w = [dict get $p w] um cannot hold the $slots met4 tracks of\
               [llength [dict get $p ratio]] capacitors and their rail; it must be at least [um $need] um"
    }
    return $p
}

# met4 track that covers a top-plate contact
proc drova::mim_array_top_width {} {
    return [max [rule m4_width] [expr {[rule mimcc_width] + 2 * [rule m4_via3_encl]}]]
}

# One grid step spare, since track centres are snapped down to the grid
proc drova::mim_array_track_pitch {} {
    variable grid
    return [expr {[mim_array_top_width] + [rule m4_space] + $grid}]
}

# met3 track or bar that holds a via2 or via3
proc drova::mim_array_bottom_width {} {
    return [max [rule m3_width] [expr {[rule via2_size] + 2 * [rule m3_via2_encl]}] \
                [expr {[rule via3_size] + 2 * [rule m4_via3_encl]}]]
}

# ---------------------------------------------------------------- tracks

# Tracks over a unit, and in a channel, alternate between the rail and
# the capacitors (R C0 R C1 ... R), so that every capacitor's track has
# the rail on both sides and no capacitor's neighbour is another's.
proc drova::mim_array_slots {p} {
    return [expr {2 * [llength [dict get $p ratio]] + 1}]
}

# Slot of net t, capacitors first and the rail last. A dummy's plates go
# to the rail's middle slot.
proc drova::mim_array_slot {p t} {
    set k [llength [dict get $p ratio]]
    if {$t == $k} {
        return [expr {2 * ($k / 2)}]
    }
    return [expr {2 * $t + 1}]
}

proc drova::mim_array_rail_slot {s} {
    return [expr {$s % 2 == 0}]
}

# x of slot s's met4 track over column i
proc drova::mim_array_track_x {p i s} {
    set slots [mim_array_slots $p]
    set w [nm [dict get $p w]]
    set x0 [expr {$i * [lindex [mim_array_pitch $p] 0]}]
    return [expr {$x0 + [snap_down [expr {round(($s + 0.5) * $w / $slots)}]]}]
}

# ---------------------------------------------------------------- geometry

# Unit pitch and the height of the channel below each row. Bottom plates
# of different nets keep capm.11 from each other's capm, and the channel
# holds one met3 track per slot with capm.11 to the rows on either side.
proc drova::mim_array_pitch {p} {
    set slots [mim_array_slots $p]
    set tw [mim_array_bottom_width]
    set clear [rule capm_m3_space]
    set channel [expr {2 * $clear + $slots * $tw + ($slots - 1) * [rule m3_space]}]
    set px [expr {[nm [dict get $p w]] + $clear + [rule capm_m3_encl]}]
    return [list $px [expr {[nm [dict get $p l]] + $channel}] $channel]
}

# Units on the grid, each top plate contacted under its own net's met4
# track, each bottom plate dropped on met2 to its net's met3 track in the
# channel below its row. Every slot's tracks join on a met3 bar above the
# array (top plates) and a met2 bar to its left (bottom plates), and the
# rail's bars are joined to each other beyond the upper left corner. Nets
# 0 to k-1 are the capacitors, net k the rail that holds both plates of
# every dummy.
proc drova::mim_array_shapes {p} {
    if {[dict get $p dummies] == 0} {
        return [mim_array_lone_shapes $p]
    }
    set w  [nm [dict get $p w]]
    set l  [nm [dict get $p l]]
    set k  [llength [dict get $p ratio]]
    set slots [mim_array_slots $p]
    lassign [mim_array_pitch $p] px py channel
    lassign [dummy_grid [dict get $p ratio] [dict get $p columns] [dict get $p dummies]] nc nr cells

    set clear [rule capm_m3_space]
    set encl  [rule capm_m3_encl]
    set t4    [expr {[mim_array_top_width] / 2}]
    set tw    [mim_array_bottom_width]
    set th    [expr {$tw / 2}]
    set tstep [expr {$tw + [rule m3_space]}]
    set v2    [expr {[rule via2_size] / 2}]
    set v3    [expr {[rule via3_size] / 2}]
    set cc    [expr {[rule mimcc_width] / 2}]
    set reach [expr {$v2 + [rule m2_via2_encl_end]}]
    set m3v2  [expr {$v2 + [rule m3_via2_encl]}]
    set m3v3  [expr {$v3 + [rule m3_via3_encl_end]}]
    set mid   [snap_down [expr {$w / 2}]]

    set shapes {}
    set units {}
    for {set j 0} {$j < $nr} {incr j} {
        for {set i 0} {$i < $nc} {incr i} {
            set who [lindex $cells [expr {$j * $nc + $i}]]
            set slot [mim_array_slot $p [expr {$who < 0 ? $k : $who}]]
            set x0 [expr {$i * $px}]
            set y0 [expr {$j * $py + $channel}]
            set x1 [expr {$x0 + $w}]
            set y1 [expr {$y0 + $l}]
            lappend units [list [expr {$who < 0 ? "dummy" : "C$who"}] \
                               [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
            lappend shapes [box_shape mimcap $x0 $y0 $x1 $y1]
            lappend shapes [box_shape m3 [expr {$x0 - $encl}] [expr {$y0 - $encl}] \
                                [expr {$x1 + $encl}] [expr {$y1 + $encl}]]

            # Top plate under its net's track
            set tx [mim_array_track_x $p $i $slot]
            set e  [rule capm_mimcc_encl]
            lappend shapes [box_shape mimcc [expr {$tx - $cc}] [expr {$y0 + $e}] \
                                [expr {$tx + $cc}] [expr {$y1 - $e}]]

            # Bottom plate: a tab below the capm with a via2 kept capm.8
            # away, and a met2 drop to the channel track
            set sx [expr {$x0 + $mid}]
            set vy [expr {$y0 - [rule capm_via2_space] - $v2}]
            set ty [expr {$j * $py + $clear + $th + $slot * $tstep}]
            lappend shapes [box_shape m3 [expr {$sx - $m3v2}] [expr {$vy - $m3v2}] [expr {$sx + $m3v2}] $y0]
            lappend shapes [box_shape via2 [expr {$sx - $v2}] [expr {$vy - $v2}] [expr {$sx + $v2}] [expr {$vy + $v2}]]
            lappend shapes [box_shape via2 [expr {$sx - $v2}] [expr {$ty - $v2}] [expr {$sx + $v2}] [expr {$ty + $v2}]]
            lappend shapes [box_shape m2 [expr {$sx - $v2}] [expr {$ty - $reach}] [expr {$sx + $v2}] [expr {$vy + $reach}]]
        }
    }

    # Top bars above the array and left bars beside it, one per slot
    set top   [expr {$nr * $py + $clear + $th}]
    set gap   [expr {($px - $w) / 2}]
    set barw  [expr {[rule via2_size] + 20}]
    set right [expr {($nc - 1) * $px + $mid + $m3v2}]
    set ports [dict create]
    set rails {}
    for {set s 0} {$s < $slots} {incr s} {
        set by [expr {$top + $s * $tstep}]
        set bx [expr {-$gap - $barw / 2 - $s * ($barw + [rule m2_space])}]
        set xs {}
        for {set i 0} {$i < $nc} {incr i} {
            set tx [mim_array_track_x $p $i $s]
            lappend xs $tx
            lappend shapes [box_shape m4 [expr {$tx - $t4}] $channel [expr {$tx + $t4}] [expr {$by + $t4}]]
            lappend shapes [box_shape via3 [expr {$tx - $v3}] [expr {$by - $v3}] [expr {$tx + $v3}] [expr {$by + $v3}]]
        }
        set ty0 [expr {$clear + $th + $s * $tstep}]
        for {set j 0} {$j < $nr} {incr j} {
            set ty [expr {$j * $py + $ty0}]
            lappend shapes [box_shape m3 [expr {$bx - $m3v2}] [expr {$ty - $th}] $right [expr {$ty + $th}]]
            lappend shapes [box_shape via2 [expr {$bx - $v2}] [expr {$ty - $v2}] [expr {$bx + $v2}] [expr {$ty + $v2}]]
        }
        set bx0 [expr {[lindex $xs 0] - $m3v3}]
        set bx1 [expr {[lindex $xs end] + $m3v3}]
        set by0 [expr {$ty0 - $reach}]
        set by1 [expr {($nr - 1) * $py + $ty0 + $reach}]
        if {[mim_array_rail_slot $s]} {
            lappend rails [list $bx $by $bx0 $bx1 $by0]
            continue
        }
        set net [expr {($s - 1) / 2}]
        lappend shapes [box_shape m3 $bx0 [expr {$by - $th}] $bx1 [expr {$by + $th}]]
        lappend shapes [box_shape m2 [expr {$bx - $barw / 2}] $by0 [expr {$bx + $barw / 2}] $by1]
        dict set ports P$net [list m3 [expr {$bx1 - $tw}] [expr {$by - $th}] $bx1 [expr {$by + $th}]]
        dict set ports N$net [list m2 [expr {$bx - $barw / 2}] $by0 [expr {$bx + $barw / 2}] [expr {$by0 + $barw}]]
    }

    # The rail's top bars run on to the left of every rail bar there, and
    # the rail's left bars up past every rail top bar, with a via2 where
    # they cross. No other net's bar reaches beyond the upper left corner.
    set far  [lindex $rails end 0]
    set high [lindex $rails end 1]
    foreach rail $rails {
        lassign $rail bx by bx0 bx1 by0
        lappend shapes [box_shape m3 [expr {$far - $m3v2}] [expr {$by - $th}] $bx1 [expr {$by + $th}]]
        lappend shapes [box_shape m2 [expr {$bx - $barw / 2}] $by0 [expr {$bx + $barw / 2}] [expr {$high + $reach}]]
        foreach other $rails {
            set oy [lindex $other 1]
            lappend shapes [box_shape via2 [expr {$bx - $v2}] [expr {$oy - $v2}] [expr {$bx + $v2}] [expr {$oy + $v2}]]
        }
    }
    lassign [lindex $rails end] - by - bx1
    dict set ports [dict get $p rail] [list m3 [expr {$bx1 - $tw}] [expr {$by - $th}] $bx1 [expr {$by + $th}]]
    set outer [bbox $shapes]

    lappend shapes {*}[port_labels $p $ports]
    return [dict create shapes $shapes ports $ports outer $outer units $units]
}

# A lone capacitor: units at the capm.2a spacing on one met3 bottom plate,
# each contacted over its whole top plate to one met4 sheet
proc drova::mim_array_lone_shapes {p} {
    set w [nm [dict get $p w]]
    set l [nm [dict get $p l]]
    set cols [dict get $p columns]
    set rows [expr {[lindex [dict get $p ratio] 0] / $cols}]
    set px [expr {$w + [rule capm_space]}]
    set py [expr {$l + [rule capm_space]}]
    set e  [rule capm_mimcc_encl]

    set shapes {}
    set units {}
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $cols} {incr i} {
            set x0 [expr {$i * $px}]
            set y0 [expr {$j * $py}]
            set x1 [expr {$x0 + $w}]
            set y1 [expr {$y0 + $l}]
            lappend units [list C0 [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
            lappend shapes [box_shape mimcap $x0 $y0 $x1 $y1]
            lappend shapes [box_shape mimcc [expr {$x0 + $e}] [expr {$y0 + $e}] [expr {$x1 - $e}] [expr {$y1 - $e}]]
        }
    }
    lassign [bbox $shapes mimcap] x0 y0 x1 y1
    set encl [rule capm_m3_encl]
    set bottom [list m3 [expr {$x0 - $encl}] [expr {$y0 - $encl}] [expr {$x1 + $encl}] [expr {$y1 + $encl}]]
    set top    [list m4 $x0 $y0 $x1 $y1]
    lappend shapes [box_shape {*}$bottom] [box_shape {*}$top]
    set ports [dict create P0 $top N0 $bottom]
    set outer [bbox $shapes]

    lappend shapes {*}[port_labels $p $ports]
    return [dict create shapes $shapes ports $ports outer $outer units $units]
}

proc drova::mim_array_draw {p} {
    return [paint_at_origin [mim_array_shapes $p]]
}

proc drova::mim_array {{params {}}} {
    return [mim_array_draw [mim_array_check $params]]
}
