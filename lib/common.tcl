# ---------------------------------------------------------------------------
# common.tcl : grid, parameter and painting helpers for the generators
# ---------------------------------------------------------------------------

namespace eval drova {}

# ---------------------------------------------------------------- units

# Geometry is held in integer nm so that sums stay on the 5 nm grid.
proc drova::nm {um} {
    return [expr {round($um * 1000.0)}]
}

proc drova::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc drova::snap_up {nm} {
    variable grid
    return [expr {int(ceil($nm / double($grid))) * $grid}]
}

proc drova::snap_down {nm} {
    variable grid
    return [expr {int(floor($nm / double($grid))) * $grid}]
}

proc drova::max {args} {
    return [tcl::mathfunc::max {*}$args]
}

proc drova::min {args} {
    return [tcl::mathfunc::min {*}$args]
}

# ---------------------------------------------------------------- parameters

# Merge a caller's dictionary over the defaults, refusing what is garbled.
proc drova::merge_params {prim defaults params} {
    if {[catch {dict size $params}]} {
        error "drova::$prim: parameters are not a dictionary (odd length or bad quoting): $params"
    }
    dict for {key value} $params {
        if {![dict exists $defaults $key]} {
            error "drova::$prim: unknown parameter '$key' (known: [dict keys $defaults])"
        }
    }
    return [dict merge $defaults $params]
}

proc drova::need_number {prim key value lo hi} {
    if {![string is double -strict $value]} {
        error "drova::$prim: $key must be a number, got '$value'"
    }
    if {$value < $lo || $value > $hi} {
        error "drova::$prim: $key = $value is outside $lo to $hi"
    }
}

proc drova::need_int {prim key value lo hi} {
    if {![string is integer -strict $value]} {
        error "drova::$prim: $key must be an integer, got '$value'"
    }
    if {$value < $lo || $value > $hi} {
        error "drova::$prim: $key = $value is outside $lo to $hi"
    }
}

proc drova::need_choice {prim key value choices} {
    if {[lsearch -exact $choices $value] < 0} {
        error "drova::$prim: $key must be one of [join $choices {, }], got '$value'"
    }
}

# A ratio list holds from least to 8 whole numbers of 1 to 16. Returns
# each member's ratio times unit, refusing a total over most.
proc drova::need_ratio {prim ratio least unit most noun} {
    if {[catch {llength $ratio} n] || $n < $least || $n > 8} {
        error "drova::$prim: ratio must list $least to 8 whole numbers, got '$ratio'"
    }
    set counts {}
    foreach r $ratio {
        need_int $prim ratio $r 1 16
        lappend counts [expr {$r * $unit}]
    }
    set total [tcl::mathop::+ {*}$counts]
    if {$total > $most} {
        error "drova::$prim: $total $noun are over the $most that one array holds"
    }
    return $counts
}

# Counts that centre_order can place about a common centre
proc drova::need_centred {prim counts noun advice} {
    set odd [lsearch -all -inline -not [lmap c $counts {expr {$c % 2}}] 0]
    if {[llength $odd] > 1} {
        error "drova::$prim: the ratio gives [join $counts {, }] $noun, and at most one member\
               may have an odd count to sit about the common centre$advice"
    }
}

proc drova::need_net {prim key value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "drova::$prim: $key '$value' is not a plain net name"
    }
}

# A size that must be one of the kit's modelled values, matched as a
# number so that 3.4 finds 3.40. Returns the kit's spelling.
proc drova::need_model_size {prim key value sizes noun} {
    if {![string is double -strict $value]} {
        error "drova::$prim: $key must be a number, got '$value'"
    }
    set match [lsearch -inline -exact -real $sizes $value]
    if {$match eq ""} {
        error "drova::$prim: $key = $value is not one of the kit's $noun [join $sizes {, }]"
    }
    return $match
}

# Ratio, dummy rings and columns of a grid array in common centroid.
# Returns the dictionary with the columns fixed.
proc drova::need_grid {prim p {least 1}} {
    need_int $prim dummies [dict get $p dummies] $least 2
    set counts [need_ratio $prim [dict get $p ratio] 1 1 64 units]
    need_centred $prim $counts units ""
    set total [tcl::mathop::+ {*}$counts]
    dict set p columns [grid_columns $prim $total [dict get $p columns]]
    return $p
}

# Width and length of a MOS finger within the kit's bins, snapped to the
# grid. Returns the dictionary with both values snapped.
proc drova::need_mos_size {prim p wkey lkey} {
    set device [dict get $p device]
    set wmin [expr {[rule mos_width_min] / 1000.0}]
    set wmax [expr {[rule wmax_mos] / 1000.0}]
    set lmin [expr {[rule lmin_$device] / 1000.0}]
    set lmax [expr {[rule lmax_mos] / 1000.0}]
    need_number $prim $wkey [dict get $p $wkey] $wmin $wmax
    need_number $prim $lkey [dict get $p $lkey] $lmin $lmax
    dict set p $wkey [on_grid $prim $wkey [dict get $p $wkey]]
    dict set p $lkey [on_grid $prim $lkey [dict get $p $lkey]]
    return $p
}

# Round a length in um to the grid, refusing values that move by more than
# rounding error, so 0.4201 is taken as 0.420 but 0.4213 is refused.
proc drova::on_grid {prim key value} {
    variable grid
    set nm [expr {$value * 1000.0}]
    set snapped [expr {round($nm / $grid) * $grid}]
    if {abs($nm - $snapped) > 0.5} {
        error "drova::$prim: $key = $value is off the [expr {$grid / 1000.0}] um grid"
    }
    return [um $snapped]
}

# ---------------------------------------------------------------- shapes

# A shape list holds {layer x0 y0 x1 y1} boxes and {label name layer x0 y0 x1 y1}.
proc drova::box_shape {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "drova: empty $layer box $x0 $y0 $x1 $y1"
    }
    return [list $layer $x0 $y0 $x1 $y1]
}

proc drova::label_shape {name layer x0 y0 x1 y1} {
    return [list label $name $layer $x0 $y0 $x1 $y1]
}

# Move shapes: x becomes x + dx and y becomes dy + sign * y, so sign -1
# also mirrors them about the x axis. A box or label ends in its corners.
proc drova::shift_shapes {shapes dx dy {sign 1}} {
    set out {}
    foreach s $shapes {
        set head [lrange $s 0 end-4]
        lassign [lrange $s end-3 end] x0 y0 x1 y1
        set a [expr {$dy + $sign * $y0}]
        set b [expr {$dy + $sign * $y1}]
        lappend out [concat $head [list [expr {$x0 + $dx}] [min $a $b] [expr {$x1 + $dx}] [max $a $b]]]
    }
    return $out
}

proc drova::bbox {shapes {layers {}}} {
    set bx {}
    foreach s $shapes {
        if {[lindex $s 0] eq "label"} { continue }
        lassign $s layer x0 y0 x1 y1
        if {[llength $layers] && [lsearch -exact $layers $layer] < 0} { continue }
        if {$bx eq {}} {
            set bx [list $x0 $y0 $x1 $y1]
        } else {
            lassign $bx a b c d
            set bx [list [min $a $x0] [min $b $y0] [max $c $x1] [max $d $y1]]
        }
    }
    return $bx
}

# ---------------------------------------------------------------- painting

# Paint order matters in Magic: wells and diffusion first, then transistor
# gates over them, then contacts, so that no later paint erases a device.
proc drova::paint_shapes {shapes} {
    set order {nwell pnp ndiff pdiff psd nsd poly uhrpoly nmos nmoslvt pmos pmoslvt
               ndc pdc psc nsc pc xpc li mcon m1 via1 m2 via2 m3 mimcap mimcc via3 m4}
    foreach s $shapes {
        set layer [lindex $s 0]
        if {$layer ne "label" && [lsearch -exact $order $layer] < 0} {
            error "drova: no paint order for layer '$layer'"
        }
    }
    foreach layer $order {
        foreach s $shapes {
            if {[lindex $s 0] ne $layer} { continue }
            lassign $s layer x0 y0 x1 y1
            box [um $x0]um [um $y0]um [um $x1]um [um $y1]um
            paint $layer
        }
    }
    foreach s $shapes {
        if {[lindex $s 0] ne "label"} { continue }
        lassign $s tag name layer x0 y0 x1 y1
        box [um $x0]um [um $y0]um [um $x1]um [um $y1]um
        label $name FreeSans 0.1um 0 0 0 c $layer
        port make
    }
}

proc drova::shift_ports {ports dx dy} {
    set out [dict create]
    dict for {name bx} $ports {
        lassign $bx layer x0 y0 x1 y1
        dict set out $name [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
                                [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }
    return $out
}

# Label shapes of a primitive's ports, with labels 1, but for those that
# its ring labels itself
proc drova::port_labels {p ports {skip {}}} {
    set out {}
    if {[dict get $p labels]} {
        dict for {net bx} $ports {
            if {$net ni $skip} {
                lappend out [label_shape $net {*}$bx]
            }
        }
    }
    return $out
}

# Close a MOS primitive: its ring's shapes, B on the ring, and a label on
# every other port. The ring draws its own label. A ringed primitive must
# keep every diffusion inside the latch-up reach of its taps.
proc drova::mos_close {p m shapes ports ring fingers} {
    lappend shapes {*}[dict get $ring shapes]
    set reach {}
    if {[dict get $p ring]} {
        dict set ports B [dict get $ring port]
        set reach [mos_tap_reach $m $shapes]
        if {$reach >= [rule tap_reach_max]} {
            error "drova: a diffusion lies [um $reach] um from the nearest tap contact, at or past\
                   the [um [rule tap_reach_max]] um of LU.2 and LU.3"
        }
    }
    lappend shapes {*}[port_labels $p $ports B]
    return [dict create shapes $shapes ports $ports outer [dict get $ring outer] fingers $fingers \
                reach $reach strip [dict get $ring strip]]
}

# Paint a primitive's shapes with its outer box's lower-left corner at the
# origin, and return its ports moved the same way.
proc drova::paint_at_origin {g} {
    lassign [dict get $g outer] ox0 oy0
    paint_shapes [shift_shapes [dict get $g shapes] [expr {-$ox0}] [expr {-$oy0}]]
    return [shift_ports [dict get $g ports] [expr {-$ox0}] [expr {-$oy0}]]
}

# ---------------------------------------------------------------- cell files

# Open a fresh cell for a generator to draw into.
proc drova::cell_open {name} {
    snap internal
    load $name -silent
    if {[llength [cellname list self]] && [cellname list self] ne $name} {
        error "drova: could not open cell $name"
    }
    return $name
}

# Save the edit cell as DIR/NAME.mag and .gds. Magic stamps every .mag with
# the time of saving, so the stamp is pinned to 0 to let two builds compare.
proc drova::cell_save {name dir generator} {
    file mkdir $dir
    property GENERATED "by $generator, do not edit"
    select top cell

    # A path given to save would become the cell's name in the GDS.
    set here [pwd]
    cd $dir
    save $name
    gds write $name.gds
    cd $here
    set path [file join $dir $name.mag]
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {![regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text]} {
        error "drova: no timestamp line in $path"
    }
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Build one cell from a script body and leave Magic. Magic exits 0 after a
# script error, so every error is caught here and turned into exit 1.
proc drova::cell_build {name script body} {
    if {[catch {
        cell_open $name
        uplevel 1 $body
        cell_save $name build/cells $script
    } message]} {
        puts stderr "drova: building $name failed: $message"
        exit 1
    }
    quit -noprompt
}

# ---------------------------------------------------------------- placement

# Members' halves in one order: half of each member's units spread evenly
# over it, ties to the higher index first. Returns that order and the one
# member with an odd count, if any.
proc drova::centre_halves {counts} {
    set odd {}
    set keys {}
    set i 0
    foreach n $counts {
        if {$n % 2} {
            lappend odd $i
        }
        set half [expr {$n / 2}]
        for {set j 0} {$j < $half} {incr j} {
            lappend keys [list [expr {($j + 0.5) / $half}] [expr {-$i}] $i]
        }
        incr i
    }
    if {[llength $odd] > 1} {
        error "drova: members [join $odd {, }] have odd unit counts ($counts); at most one may"
    }
    return [list [lmap key [lsort -real -index 0 [lsort -integer -index 1 $keys]] {lindex $key 2}] $odd]
}

# Order of units along a line so that every member's centroid lies at the
# centre: the halves of centre_halves, the one odd unit in the middle, and
# the halves mirrored. counts holds each member's unit count, and the
# result lists member indices. Member 0 (a mirror's reference) sits
# nearest the middle.
proc drova::centre_order {counts} {
    lassign [centre_halves $counts] first odd
    return [concat $first $odd [lreverse $first]]
}

# Columns of a grid that holds total units: the given count, which must
# divide the total, or with 0 the most nearly square shape.
proc drova::grid_columns {prim total columns} {
    need_int $prim columns $columns 0 16
    if {$columns == 0} {
        set columns $total
        for {set c 1} {$c <= $total} {incr c} {
            if {$total % $c == 0 && $c * $c >= $total} {
                set columns $c
                break
            }
        }
    }
    if {$total % $columns} {
        error "drova::$prim: $total units do not fill $columns columns"
    }
    if {$total / $columns > 16 || $columns > 16} {
        error "drova::$prim: $total units on $columns columns need more than 16 rows or columns"
    }
    return $columns
}

# Members of each cell of a cols x rows grid, row by row from the lower
# left, so that every member is point-symmetric about the grid's centre.
# The one member with an odd count takes the centre cell. Mirrored pairs
# of cells are taken from the centre outwards, each member's pairs in the
# order of centre_halves.
proc drova::centre_grid {counts cols rows} {
    set total [tcl::mathop::+ {*}$counts]
    if {$total != $cols * $rows} {
        error "drova: [join $counts {+}] units do not fill $cols x $rows"
    }
    lassign [centre_halves $counts] who odd

    # Doubled offsets from the centre keep every distance an integer.
    set pairs {}
    for {set y 0} {$y < $rows} {incr y} {
        for {set x 0} {$x < $cols} {incr x} {
            set dx [expr {2 * $x - $cols + 1}]
            set dy [expr {2 * $y - $rows + 1}]
            if {$dy < 0 || ($dy == 0 && $dx <= 0)} { continue }
            set mate [expr {($rows - 1 - $y) * $cols + ($cols - 1 - $x)}]
            lappend pairs [list [expr {$dx * $dx + $dy * $dy}] [expr {atan2($dy, $dx)}] \
                               [expr {$y * $cols + $x}] $mate]
        }
    }
    set pairs [lsort -integer -index 0 [lsort -real -index 1 $pairs]]

    set cells [lrepeat $total {}]
    if {[llength $odd]} {
        lset cells [expr {$total / 2}] [lindex $odd 0]
    }
    foreach pair $pairs member $who {
        lset cells [lindex $pair 2] $member
        lset cells [lindex $pair 3] $member
    }
    return $cells
}

# Grid of a common-centroid array inside rings of dummy units: columns,
# rows and the member of every cell row by row from the lower left, with
# -1 for a dummy.
proc drova::dummy_grid {counts cols rings} {
    set rows [expr {[tcl::mathop::+ {*}$counts] / $cols}]
    set core [centre_grid $counts $cols $rows]
    set cells {}
    for {set j -$rings} {$j < $rows + $rings} {incr j} {
        for {set i -$rings} {$i < $cols + $rings} {incr i} {
            if {$i < 0 || $j < 0 || $i >= $cols || $j >= $rows} {
                lappend cells -1
            } else {
                lappend cells [lindex $core [expr {$j * $cols + $i}]]
            }
        }
    }
    return [list [expr {$cols + 2 * $rings}] [expr {$rows + 2 * $rings}] $cells]
}
