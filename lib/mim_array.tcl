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
    need_int $prim dummies [dict get $p dummies] 1 2
    set counts [need_ratio $prim [dict get $p ratio] 1 1 64 units]
    need_centred $prim $counts units ""
    set total [tcl::mathop::+ {*}$counts]
    dict set p columns [grid_columns $prim $total [dict get $p columns]]

    set rail [dict get $p rail]
    need_net $prim rail $rail
    if {[regexp {^[PN][0-9]+$} $rail]} {
        error "drova::$prim: rail '$rail' would join a plate port"
    }

    # Every net has a met4 track over each unit, so the unit must be wide
    # enough for one track per capacitor and one for the rail.
    set nets [expr {[llength $counts] + 1}]
    set need [expr {$nets * [mim_array_track_pitch]}]
    if {[nm [dict get $p w]] < $need} {
        error "drova::$prim: w = [dict get $p w] um holds no $nets met4 tracks;\
               it must be at least [um $need] um"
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

# ---------------------------------------------------------------- geometry

# Unit pitch and the height of the channel below each row. Bottom plates
# of different nets keep capm.11 from each other's capm, and the channel
# holds one met3 track per net with capm.11 to the rows on either side.
proc drova::mim_array_pitch {p} {
    set nets [expr {[llength [dict get $p ratio]] + 1}]
    set tw [mim_array_bottom_width]
    set clear [rule capm_m3_space]
    set channel [expr {2 * $clear + $nets * $tw + ($nets - 1) * [rule m3_space]}]
    set px [expr {[nm [dict get $p w]] + $clear + [rule capm_m3_encl]}]
    return [list $px [expr {[nm [dict get $p l]] + $channel}] $channel]
}

# Place of net t among the tracks over a unit or in a channel. The rail
# takes the middle, so that with two capacitors it screens one from the
# other.
proc drova::mim_array_slot {p t} {
    set k [llength [dict get $p ratio]]
    set half [expr {($k + 1) / 2}]
    if {$t == $k} {
        return $half
    }
    return [expr {$t < $half ? $t : $t + 1}]
}

# x of net t's met4 track over column i. Odd columns take the tracks in
# reverse, so that across each gap a net's track faces its own.
proc drova::mim_array_track_x {p i t} {
    set nets [expr {[llength [dict get $p ratio]] + 1}]
    set w [nm [dict get $p w]]
    set s [mim_array_slot $p $t]
    if {$i % 2} {
        set s [expr {$nets - 1 - $s}]
    }
    set x0 [expr {$i * [lindex [mim_array_pitch $p] 0]}]
    return [expr {$x0 + [snap_down [expr {round(($s + 0.5) * $w / $nets)}]]}]
}

# Units on the grid, each top plate contacted under its own net's met4
# track, each bottom plate dropped on met2 to its net's met3 track in the
# channel below its row. Tracks join on met3 bars above the array (top
# plates) and met2 bars to its left (bottom plates). Nets 0 to k-1 are
# the capacitors, net k the rail that holds both plates of every dummy.
proc drova::mim_array_shapes {p} {
    set w  [nm [dict get $p w]]
    set l  [nm [dict get $p l]]
    set k  [llength [dict get $p ratio]]
    set nets [expr {$k + 1}]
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

    set shapes {}
    set units {}
    for {set j 0} {$j < $nr} {incr j} {
        for {set i 0} {$i < $nc} {incr i} {
            set who [lindex $cells [expr {$j * $nc + $i}]]
            set net [expr {$who < 0 ? $k : $who}]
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
            set tx [mim_array_track_x $p $i $net]
            set e  [rule capm_mimcc_encl]
            lappend shapes [box_shape mimcc [expr {$tx - $cc}] [expr {$y0 + $e}] \
                                [expr {$tx + $cc}] [expr {$y1 - $e}]]

            # Bottom plate: a tab below the capm with a via2 kept capm.8
            # away, and a met2 drop to the channel track
            set sx [expr {($x0 + $x1) / 2}]
            set vy [expr {$y0 - [rule capm_via2_space] - $v2}]
            set ty [expr {$j * $py + $clear + $th + [mim_array_slot $p $net] * $tstep}]
            lappend shapes [box_shape m3 [expr {$sx - $m3v2}] [expr {$vy - $m3v2}] [expr {$sx + $m3v2}] $y0]
            lappend shapes [box_shape via2 [expr {$sx - $v2}] [expr {$vy - $v2}] [expr {$sx + $v2}] [expr {$vy + $v2}]]
            lappend shapes [box_shape via2 [expr {$sx - $v2}] [expr {$ty - $v2}] [expr {$sx + $v2}] [expr {$ty + $v2}]]
            lappend shapes [box_shape m2 [expr {$sx - $v2}] [expr {$ty - $reach}] [expr {$sx + $v2}] [expr {$vy + $reach}]]
        }
    }

    # Top bars above the array, one per net in the tracks' order
    set top [expr {$nr * $py + $clear + $th}]
    set gap   [expr {($px - $w) / 2}]
    set ports [dict create]
    for {set t 0} {$t < $nets} {incr t} {
        set by [expr {$top + [mim_array_slot $p $t] * $tstep}]
        set xs {}
        for {set i 0} {$i < $nc} {incr i} {
            set tx [mim_array_track_x $p $i $t]
            lappend xs $tx
            lappend shapes [box_shape m4 [expr {$tx - $t4}] $channel [expr {$tx + $t4}] [expr {$by + $t4}]]
            lappend shapes [box_shape via3 [expr {$tx - $v3}] [expr {$by - $v3}] [expr {$tx + $v3}] [expr {$by + $v3}]]
        }
        set bx1 [expr {[lindex $xs end] + $m3v3}]
        set bx0 [expr {[lindex $xs 0] - $m3v3}]
        set name [expr {$t < $k ? "P$t" : [dict get $p rail]}]
        dict set ports $name [list m3 [expr {$bx1 - $tw}] [expr {$by - $th}] $bx1 [expr {$by + $th}]]
        if {$t < $k} {
            lappend shapes [box_shape m3 $bx0 [expr {$by - $th}] $bx1 [expr {$by + $th}]]
        } else {
            set railtop [list $bx0 $by $bx1]
        }
    }

    # Channel tracks and the left bars that join them
    set barw  [expr {[rule via2_size] + 20}]
    set right [expr {($nc - 1) * $px + $w / 2 + $m3v2}]
    for {set t 0} {$t < $nets} {incr t} {
        set bx [expr {-$gap - $barw / 2 - [mim_array_slot $p $t] * ($barw + [rule m2_space])}]
        set ty0 [expr {$clear + $th + [mim_array_slot $p $t] * $tstep}]
        for {set j 0} {$j < $nr} {incr j} {
            set ty [expr {$j * $py + $ty0}]
            lappend shapes [box_shape m3 [expr {$bx - $m3v2}] [expr {$ty - $th}] $right [expr {$ty + $th}]]
            lappend shapes [box_shape via2 [expr {$bx - $v2}] [expr {$ty - $v2}] [expr {$bx + $v2}] [expr {$ty + $v2}]]
        }
        set by0 [expr {$ty0 - $reach}]
        set by1 [expr {($nr - 1) * $py + $ty0 + $reach}]
        if {$t < $k} {
            dict set ports N$t [list m2 [expr {$bx - $barw / 2}] $by0 [expr {$bx + $barw / 2}] [expr {$by0 + $barw}]]
        } else {
            # The rail's bars meet beyond the upper left corner of the
            # array, where no other net's bar reaches.
            lassign $railtop rx0 ry rx1
            set by1 [expr {$ry + $reach}]
            lappend shapes [box_shape m3 [expr {$bx - $m3v2}] [expr {$ry - $th}] $rx1 [expr {$ry + $th}]]
            lappend shapes [box_shape via2 [expr {$bx - $v2}] [expr {$ry - $v2}] [expr {$bx + $v2}] [expr {$ry + $v2}]]
        }
        lappend shapes [box_shape m2 [expr {$bx - $barw / 2}] $by0 [expr {$bx + $barw / 2}] $by1]
    }
    set outer [bbox $shapes]

    if {[dict get $p labels]} {
        dict for {net bx} $ports {
            lappend shapes [label_shape $net {*}$bx]
        }
    }
    return [dict create shapes $shapes ports $ports outer $outer units $units]
}

proc drova::mim_array_draw {p} {
    return [paint_at_origin [mim_array_shapes $p]]
}

proc drova::mim_array {{params {}}} {
    return [mim_array_draw [mim_array_check $params]]
}
