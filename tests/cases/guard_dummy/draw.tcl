# ---------------------------------------------------------------------------
# draw.tcl : shared drawing steps of the guard_dummy cases
# ---------------------------------------------------------------------------

namespace eval cases {
    variable root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
    variable out  [file join $root build tests guard_dummy]
}
lappend auto_path [file join $cases::root lib]
package require drova

# ---------------------------------------------------------------- cell files

# Draw one case and write build/tests/guard_dummy/NAME.mag and .gds, then
# leave Magic. Magic exits 0 after a script error, so every error is
# caught here and turned into exit 1.
proc cases::build {name body} {
    variable out
    if {[catch {
        drova::cell_open $name
        uplevel 1 $body
        drova::cell_save $name $out tests/cases/guard_dummy/$name.tcl
    } message]} {
        puts stderr "case $name failed: $message"
        exit 1
    }
    quit -noprompt
}

# ---------------------------------------------------------------- shape edits

# Whether a shape of the given layers holds the point inside its edges.
# Shapes are the generators' {layer x0 y0 x1 y1} boxes in nm.
proc cases::hits {shape layers x y} {
    lassign $shape layer x0 y0 x1 y1
    return [expr {$layer in $layers && $x > $x0 && $x < $x1 && $y > $y0 && $y < $y1}]
}

# Shapes without those of the given layers that hold the point
proc cases::drop {shapes layers x y} {
    set kept {}
    set dropped 0
    foreach s $shapes {
        if {[hits $s $layers $x $y]} {
            incr dropped
        } else {
            lappend kept $s
        }
    }
    if {!$dropped} {
        error "no [join $layers /] shape holds ($x, $y)"
    }
    return $kept
}

# Shapes with those of the given layers that hold the point moved
proc cases::move {shapes layers x y dx dy} {
    set moved {}
    set count 0
    foreach s $shapes {
        if {[hits $s $layers $x $y]} {
            set s [lindex [drova::shift_shapes [list $s] $dx $dy] 0]
            incr count
        }
        lappend moved $s
    }
    if {!$count} {
        error "no [join $layers /] shape holds ($x, $y)"
    }
    return $moved
}

# Shapes without those of the given layers that lie wholly in the box
proc cases::drop_within {shapes layers box} {
    lassign $box bx0 by0 bx1 by1
    set kept {}
    set dropped 0
    foreach s $shapes {
        lassign $s layer x0 y0 x1 y1
        if {$layer in $layers && $x0 >= $bx0 && $y0 >= $by0 && $x1 <= $bx1 && $y1 <= $by1} {
            incr dropped
        } else {
            lappend kept $s
        }
    }
    if {!$dropped} {
        error "no [join $layers /] shape lies in $box"
    }
    return $kept
}

# Box of the first shape of a layer that holds the point
proc cases::box_at {shapes layer x y} {
    foreach s $shapes {
        if {[hits $s [list $layer] $x $y]} {
            return [lrange $s 1 4]
        }
    }
    error "no $layer shape holds ($x, $y)"
}

# Contact boxes of one layer on the lowest row, from the left
proc cases::bottom_row {shapes layer} {
    set boxes [lmap s [lsearch -all -inline -index 0 $shapes $layer] {lrange $s 1 4}]
    set low [tcl::mathfunc::min {*}[lmap b $boxes {lindex $b 1}]]
    return [lsort -integer -index 0 [lsearch -all -inline -index 1 $boxes $low]]
}

# Centre of the dummy finger at the left or right end of the first row
proc cases::end_dummy {fingers end} {
    set xs {}
    foreach f $fingers {
        lassign $f name x y row
        if {$name eq "dummy" && $row == 0} {
            lappend xs [list $x $y]
        }
    }
    set xs [lsort -integer -index 0 $xs]
    return [lindex $xs [expr {$end eq "left" ? 0 : "end"}]]
}

# Poly contact box over the dummy finger at one end of the first row
proc cases::dummy_contact {shapes fingers end} {
    lassign [end_dummy $fingers $end] x
    foreach s $shapes {
        lassign $s layer x0 y0 x1 y1
        if {$layer eq "pc" && $x0 < $x && $x1 > $x} {
            return [list $x0 $y0 $x1 $y1]
        }
    }
    error "no poly contact over the $end dummy at x $x"
}

# A dummy's tie cut: the li from its poly contact to the outer source
# column goes, so the dummy gate floats.
proc cases::cut_tie {shapes fingers end} {
    lassign [dummy_contact $shapes $fingers $end] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2}]
    set side [expr {$end eq "left" ? $x0 - 20 : $x1 + 20}]
    return [drop $shapes li $side $y]
}

# ---------------------------------------------------------------- pair and rings

# NMOS pair of one row, 10 fingers with its dummies, in its p-tap ring
proc cases::pair {{more {}}} {
    set p [drova::pair_cc_check [concat {device nfet_01v8 w 0.5 l 0.15 nf 4 rows 1 labels 0} $more]]
    return [drova::pair_cc_shapes $p]
}

# The same pair without its ring, whose outer box is then the ring's inner box
proc cases::bare_pair {} {
    return [pair {ring 0}]
}

# Width of the pair's ring
proc cases::ring_width {} {
    return [drova::nm [dict get [drova::pair_cc_defaults] ring_width]]
}

# n-tap ring without n-well fill round a pair, grow nm clear of its outer box
proc cases::ntap_ring_round {pair grow} {
    lassign [dict get $pair outer] x0 y0 x1 y1
    set inner [list [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]]
    set p [drova::guard_ring_check [list inner [inner_um $inner] type n fill 0 width 0.48]]
    return [dict get [drova::guard_ring_shapes $p] shapes]
}

# Inner box in um, as the ring generators take it
proc cases::inner_um {box} {
    return [lmap v $box {drova::um $v}]
}

# Ring shapes on a dictionary built here, so that a pitch which
# guard_ring_check refuses can still be drawn. The inner box grows to
# whole pitches in the way guard_ring_check grows it.
proc cases::ring_at_pitch {inner type width pitch} {
    set w [drova::nm $width]
    set step [drova::nm $pitch]
    set corner [drova::ring_corner_offset $w]
    lassign [lmap v $inner {drova::nm $v}] x0 y0 x1 y1
    foreach {lo hi run} [list x0 x1 [expr {2 * $w - 2 * $corner}] y0 y1 $w] {
        set length [expr {[set $hi] - [set $lo] + $run}]
        set grow [expr {int(ceil($length / double($step))) * $step - $length}]
        set half [drova::snap_down [expr {$grow / 2}]]
        set $lo [expr {[set $lo] - $half}]
        set $hi [expr {[set $hi] + $grow - $half}]
    }
    set p [dict merge [drova::guard_ring_defaults] [dict create \
        inner [lmap v [list $x0 $y0 $x1 $y1] {drova::um $v}] type $type width $width pitch $pitch]]
    return [drova::guard_ring_shapes $p]
}

# Bare pair in a p-tap ring at a pitch of 0.38 um, with the middle contact
# of the bottom run moved right so that the gap on its left is gap nm. The
# gap on its right shrinks by as much and stays within the limit.
proc cases::gap_ring {gap} {
    set pair [bare_pair]
    set ring [drova::guard_ring_shapes [drova::guard_ring_check \
        [list inner [inner_um [dict get $pair outer]] type p pitch 0.38]]]
    set shapes [dict get $ring shapes]
    set row [bottom_row $shapes psc]
    set middle [expr {[llength $row] / 2}]
    lassign [lindex $row $middle-1] a
    lassign [lindex $row $middle] x0 y0 x1 y1
    set shift [expr {$a + $gap - $x0}]
    set shapes [move $shapes {psc mcon} [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] $shift 0]
    return [concat [dict get $pair shapes] $shapes]
}

# ---------------------------------------------------------------- arrays

# Middle unit of the bottom row of a grid array, a dummy in every array
# drawn here. Units are listed row by row from the lower left.
proc cases::bottom_middle {units} {
    set ys [lmap u $units {lindex $u 2}]
    set low [tcl::mathfunc::min {*}$ys]
    set row [lsearch -all -inline -index 2 $units $low]
    set unit [lindex $row [expr {[llength $row] / 2}]]
    if {[lindex $unit 0] ne "dummy"} {
        error "unit $unit is not a dummy"
    }
    return $unit
}

# res_array with the dummy segment at one end erased: its body, heads and
# their mcon go, and the met1 that tied the heads to the ring stays.
proc cases::res_without_dummy {end} {
    set p [drova::res_array_check {labels 0}]
    set g [drova::res_array_shapes $p]
    set segments [lsort -integer -index 1 [dict get $g segments]]
    lassign [lindex $segments [expr {$end eq "left" ? 0 : "end"}]] name x
    if {$name ne "dummy"} {
        error "the $end end segment is $name, not a dummy"
    }
    set half [expr {[drova::nm [dict get $p w]] / 2}]
    set head [drova::rule res_head_length]
    set body [expr {[drova::nm [dict get $p l]] - [drova::rule res_length_extra]}]
    set box [list [expr {$x - $half}] -$head [expr {$x + $half}] [expr {$body + $head}]]
    return [drop_within [dict get $g shapes] {uhrpoly xpc mcon} $box]
}

# ---------------------------------------------------------------- spacing

# Two lone 4 x 4 um MiM capacitors, the second gap_x nm right of the first
# and gap_y nm above it, level where a gap is left empty. Each has its own
# plates, so the two are different capacitors.
proc cases::lone_mims {gap_x gap_y} {
    set p [drova::mim_array_check {w 4 l 4 ratio {1} dummies 0 labels 0}]
    set shapes [dict get [drova::mim_array_shapes $p] shapes]
    set dx [expr {$gap_x eq "" ? 0 : [drova::nm [dict get $p w]] + $gap_x}]
    set dy [expr {$gap_y eq "" ? 0 : [drova::nm [dict get $p l]] + $gap_y}]
    return [concat $shapes [drova::shift_shapes $shapes $dx $dy]]
}

# Two res_xhigh_po segments of 0.69 x 4 um side by side, their bodies gap
# nm apart, in one p-tap ring. Nothing joins their heads, so every head is
# a net of its own and neither segment is a dummy.
proc cases::res_segments {gap} {
    set w    [drova::nm 0.69]
    set body [expr {[drova::nm 4.0] - [drova::rule res_length_extra]}]
    set head [drova::rule res_head_length]
    set shapes {}
    foreach x0 [list 0 [expr {$w + $gap}]] {
        set x1 [expr {$x0 + $w}]
        lappend shapes [list uhrpoly $x0 0 $x1 $body] \
                       [list xpc $x0 -$head $x1 0] \
                       [list xpc $x0 $body $x1 [expr {$body + $head}]]
    }
    set ring [drova::ring_around $shapes 0 1 [dict get [drova::res_array_defaults] ring_width] ""]
    return [concat $shapes [dict get $ring shapes]]
}

# ---------------------------------------------------------------- hand-placed MiM grids

# A 4 x 3 grid of lone 4 x 4 um MiM units at the mim_array pitch of
# 5.48 um, the two in the middle active and each on plates of its own.
# Every outer unit is a dummy, its plates shorted by a via3 on a tab to
# its left. With join 1, met3 straps between neighbouring dummies put the
# whole ring on one net. The last column stands shift nm further right.
proc cases::mim_grid {join {shift 0}} {
    set p [drova::mim_array_check {w 4 l 4 ratio {1} dummies 0 labels 0}]
    set unit [dict get [drova::mim_array_shapes $p] shapes]
    set pitch 5480
    set places {}
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 4} {incr column} {
            set x [expr {$column * $pitch + ($column == 3 ? $shift : 0)}]
            dict set places [list $column $row] [list $x [expr {$row * $pitch}]]
        }
    }
    set shapes {}
    dict for {key xy} $places {
        lassign $xy x y
        lappend shapes {*}[drova::shift_shapes $unit $x $y]
        lassign $key column row
        if {$row == 1 && $column in {1 2}} { continue }
        lappend shapes [list m3 [expr {$x - 700}] [expr {$y + 1800}] [expr {$x - 100}] [expr {$y + 2200}]] \
                       [list m4 [expr {$x - 700}] [expr {$y + 1800}] [expr {$x + 100}] [expr {$y + 2200}]] \
                       [list via3 [expr {$x - 620}] [expr {$y + 1840}] [expr {$x - 300}] [expr {$y + 2160}]]
    }
    if {!$join} {
        return $shapes
    }

    # Straps along the bottom and top rows and up the end columns
    foreach row {0 2} {
        for {set column 0} {$column < 3} {incr column} {
            lassign [dict get $places [list $column $row]] xa y
            lassign [dict get $places [list [expr {$column + 1}] $row]] xb
            lappend shapes [list m3 [expr {$xa + 4100}] [expr {$y + 2600}] [expr {$xb - 100}] [expr {$y + 3400}]]
        }
    }
    foreach column {0 3} {
        for {set row 0} {$row < 2} {incr row} {
            lassign [dict get $places [list $column $row]] x ya
            lassign [dict get $places [list $column [expr {$row + 1}]]] - yb
            lappend shapes [list m3 [expr {$x + 1600}] [expr {$ya + 4100}] [expr {$x + 2400}] [expr {$yb - 100}]]
        }
    }
    return $shapes
}

# Two lone MiM capacitors side by side 1.48 um apart, the second 0.1 um lower
proc cases::mixed_mims {} {
    set first [dict get [drova::mim_array_shapes [drova::mim_array_check {w 4 l 4 ratio {1} dummies 0 labels 0}]] shapes]
    set second [dict get [drova::mim_array_shapes [drova::mim_array_check {w 4 l 3.9 ratio {1} dummies 0 labels 0}]] shapes]
    return [concat $first [drova::shift_shapes $second 5480 0]]
}
