# ---------------------------------------------------------------------------
# run.tcl : unit tests of the primitive generators
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require drova

source [file join [file dirname [file normalize [info script]]] harness.tcl]

# ---------------------------------------------------------------- parameter cases

proc run_params {file} {
    set fh [open $file r]
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        if {[regexp {^\s*(#|$)} $line]} { continue }
        if {![regexp {^(\S+)\s+(ok|error)\s+(\S+)\s+(.*)$} $line -> prim want word params]} {
            result "$file:$n" 0 "unparsed case line: $line"
            continue
        }
        set params [string trim $params]
        if {[string index $params 0] eq "\{" && [string index $params end] eq "\}"} {
            set params [string range $params 1 end-1]
        } elseif {[string index $params 0] eq "\""} {
            set params [subst -nocommands -novariables [string range $params 1 end-1]]
        }
        set bad [catch {drova::${prim}_check $params} msg]
        if {$want eq "ok"} {
            result "$prim {$params}" [expr {!$bad}] "refused: $msg"
        } elseif {!$bad} {
            result "$prim {$params}" 0 "accepted, expected an error about '$word'"
        } else {
            result "$prim {$params}" [string match *$word* $msg] "message lacks '$word': $msg"
        }
    }
    close $fh
}

run_params [file join $root tests cases params.txt]

# A missing case file must fail, never pass silently.
result "missing case file" [catch {run_params [file join $root tests cases no_such_file.txt]}] \
    "a missing case file was read without error"

# ---------------------------------------------------------------- worst picks

# ring_corner_offset takes the larger of half the ring and the licon.7 reach.
result "corner offset, narrow ring" [expr {[drova::ring_corner_offset 290] == 205}] \
    "got [drova::ring_corner_offset 290]"
result "corner offset, wide ring" [expr {[drova::ring_corner_offset 500] == 250}] \
    "got [drova::ring_corner_offset 500]"
result "max of two, both orders" [expr {[drova::max 3 7] == 7 && [drova::max 7 3] == 7}]
result "min of two, both orders" [expr {[drova::min 3 7] == 3 && [drova::min 7 3] == 3}]

# ---------------------------------------------------------------- common centroid

proc centroid {fingers who} {
    set n 0; set sx 0.0; set sy 0.0
    foreach f $fingers {
        lassign $f name x y row
        if {$name ne $who} { continue }
        incr n
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    if {$n == 0} { return {0 0 0} }
    return [list $n [expr {$sx / $n}] [expr {$sy / $n}]]
}

foreach params {
    {nf 4 rows 1}
    {nf 8 rows 1}
    {nf 16 rows 1}
    {nf 4 rows 2}
    {nf 8 rows 2}
    {nf 12 rows 2}
    {nf 8 rows 2 source split}
    {nf 16 rows 2 source split}
    {nf 24 rows 2 source split}
    {nf 8 rows 2 dummies 2 device pfet_01v8_lvt l 0.35}
} {
    set p [drova::pair_cc_check $params]
    set g [drova::pair_cc_shapes $p]
    set fingers [dict get $g fingers]
    lassign [centroid $fingers A] na xa ya
    lassign [centroid $fingers B] nb xb yb
    set nf [dict get $p nf]
    result "pair_cc {$params} finger count" [expr {$na == $nf && $nb == $nf}] "A $na, B $nb, want $nf"
    result "pair_cc {$params} centroid" [expr {abs($xa - $xb) < 5 && abs($ya - $yb) < 5}] \
        "A at $xa $ya, B at $xb $yb (nm)"

    # Every strip starts and ends on its dummies.
    set rows {}
    foreach f $fingers {
        dict lappend rows [lindex $f 3] $f
    }
    set nd [dict get $p dummies]
    dict for {row list} $rows {
        set list [lsort -integer -index 1 $list]
        set names [lmap f $list {lindex $f 0}]
        set head [lrange $names 0 [expr {$nd - 1}]]
        set tail [lrange $names end-[expr {$nd - 1}] end]
        set want [lrepeat $nd dummy]
        result "pair_cc {$params} row $row ends" [expr {$nd == 0 || ($head eq $want && $tail eq $want)}] \
            "row reads $names"
    }
}

# The split form breaks the diffusion at every change of device.
set strips [drova::pair_cc_strips [lindex [drova::pair_cc_pattern 16 2 split] 0] split]
result "split strips in blocks" [expr {[lmap s $strips {lindex $s 0}] eq {SA SB SA}}] "got $strips"
set strips [drova::pair_cc_strips {A B B A} split]
result "split strips, one group each" [expr {[lmap s $strips {lindex $s 0}] eq {SA SB SA}}] "got $strips"
set strips [drova::pair_cc_strips {A B B A} common]
result "common strip" [expr {[llength $strips] == 1}] "got $strips"

# A and B must see the same strips: per device, the sorted lengths of the
# strips it owns, counted in fingers.
proc strip_census {p} {
    set census [dict create A {} B {}]
    set pattern [drova::pair_cc_pattern [dict get $p nf] [dict get $p rows] [dict get $p source]]
    foreach row $pattern {
        foreach strip [drova::pair_cc_strips $row [dict get $p source]] {
            lassign $strip net groups
            dict lappend census [string index $net end] [expr {2 * [llength $groups]}]
        }
    }
    dict for {who sizes} $census {
        dict set census $who [lsort -integer $sizes]
    }
    return $census
}
foreach params {
    {nf 8 rows 2 source split}
    {nf 16 rows 2 source split}
    {nf 24 rows 2 source split}
    {nf 64 rows 2 source split}
} {
    set census [strip_census [drova::pair_cc_check $params]]
    result "pair_cc {$params} strips alike" [expr {[dict get $census A] eq [dict get $census B]}] \
        "A strips [dict get $census A], B strips [dict get $census B]"
}

# The census itself must see a difference: ABBA split on one row.
set old [dict create A {} B {}]
foreach strip [drova::pair_cc_strips {A B B A} split] {
    lassign $strip net groups
    dict lappend old [string index $net end] [expr {2 * [llength $groups]}]
}
result "census sees unequal strips" [expr {[lsort [dict get $old A]] ne [lsort [dict get $old B]]}] \
    "A [dict get $old A] and B [dict get $old B] read as alike"

# Patterns: ABBA BAAB on one row, ABBA over BAAB, AB over BA, and blocks
# of nf/8 groups for a split pair
foreach {nf rows source want} {
    4  1 common {{A B B A}}
    8  1 common {{A B B A B A A B}}
    8  2 common {{A B B A} {B A A B}}
    4  2 common {{A B} {B A}}
    8  2 split  {{A B B A} {B A A B}}
    16 2 split  {{A A B B B B A A} {B B A A A A B B}}
} {
    set got [drova::pair_cc_pattern $nf $rows $source]
    result "pattern nf $nf rows $rows $source" [expr {$got eq $want}] "got $got"
}

# One row of a multiple of 8 reads the same turned by 180 degrees with A
# and B swapped, and its A and B positions agree in sum and sum of squares.
foreach nf {8 16 24} {
    set row [lindex [drova::pair_cc_pattern $nf 1] 0]
    set turned [string map {A B B A} [lreverse $row]]
    result "pattern nf $nf turns onto itself" [expr {$turned eq $row}] "row $row"
    set moments [dict create A {0 0} B {0 0}]
    set i 0
    foreach g $row {
        lassign [dict get $moments $g] m1 m2
        dict set moments $g [list [expr {$m1 + $i}] [expr {$m2 + $i * $i}]]
        incr i
    }
    result "pattern nf $nf gradients" [expr {[dict get $moments A] eq [dict get $moments B]}] "$moments"
}

# ---------------------------------------------------------------- symmetry

# The balanced forms draw the same shapes when turned by 180 degrees about
# the centre of the layout. With the patterns above that turn also maps
# A's fingers, tracks and vias onto B's, so A and B see the same wiring.
proc turned_alike {params} {
    set g [drova::pair_cc_shapes [drova::pair_cc_check $params]]
    set boxes [lsearch -all -inline -not -index 0 [dict get $g shapes] label]
    lassign [drova::bbox $boxes] x0 y0 x1 y1
    set turned {}
    foreach box $boxes {
        lassign $box layer a b c d
        lappend turned [list $layer [expr {$x0 + $x1 - $c}] [expr {$y0 + $y1 - $d}] \
                            [expr {$x0 + $x1 - $a}] [expr {$y0 + $y1 - $b}]]
    }
    return [expr {[lsort $boxes] eq [lsort $turned]}]
}
foreach params {
    {nf 8 rows 1}
    {nf 16 rows 1 dummies 3 w 0.6}
    {nf 8 rows 2}
    {nf 16 rows 2 device pfet_01v8_lvt w 2.5 l 0.35}
    {nf 8 rows 2 source split}
    {nf 24 rows 2 source split w 3.1 dummies 2}
    {nf 8 rows 2 source split device pfet_01v8 w 0.42 l 0.15 dummies 2 ring_width 0.26}
    {nf 32 rows 2 device nfet_01v8 w 14.195 l 2.0}
    {nf 48 rows 2 device pfet_01v8_lvt w 20 l 0.5}
} {
    result "pair_cc {$params} turns onto itself" [turned_alike $params]
}

# Finger widths and lengths that are odd multiples of the grid, whose
# centre lines fall between grid points
foreach params {
    {nf 8 rows 2 w 1.005}
    {nf 8 rows 2 l 0.505}
    {nf 8 rows 1 l 0.505}
    {nf 16 rows 2 source split w 2.505 l 0.355 dummies 3}
} {
    result "pair_cc {$params} turns onto itself" [turned_alike $params]
}

# One row has no second row to move by a grid step, so with w an odd
# multiple of the grid its ring stands 5 nm nearer one side of the row.
listed_miss "pair_cc {nf 8 rows 1 w 1.005} turns onto itself" [turned_alike {nf 8 rows 1 w 1.005}] \
    "one row of odd width cannot be centred in its ring on the 5 nm grid"

# The comparison must see a difference: ABBA on one row is not symmetric.
result "symmetry test sees ABBA" [expr {![turned_alike {nf 4 rows 1}]}] "ABBA read as symmetric"

# ---------------------------------------------------------------- row helper

# A row whose top and bottom gate tracks carry one net (a mirror's shared
# gate) keeps both tracks.
set m [drova::mos_metrics nfet_01v8 1.0 0.5]
set row [drova::mos_row $m {strips {{S {{A DA G top} {B DB G bottom}}}} dummies 1 sd {DB S DA} top G bottom G}]
set m2 [llength [lsearch -all -index 0 [dict get $row shapes] m2]]
result "mos_row shared gate keeps two tracks" \
    [expr {[llength [dict get $row tracks G]] == 2 && $m2 == 5}] "G spans [dict get $row tracks G], $m2 met2 tracks"
result "mos_row refuses a net twice among the tracks" \
    [catch {drova::mos_row_tracks $m {DA S DA}}]

# ---------------------------------------------------------------- mirror placement

# Every device's fingers centre on the middle of its row, for unequal
# ratios in both orders, and every row ends in its dummies.
proc row_centre {fingers row} {
    set xs {}
    foreach f $fingers {
        if {[lindex $f 3] == $row} { lappend xs [lindex $f 1] }
    }
    return [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
}

foreach params {
    {ratio {1 2} fpu 2}
    {ratio {2 1} fpu 2}
    {ratio {1 1 2} fpu 4}
    {ratio {2 1 1} fpu 4}
    {ratio {1 3} fpu 4 cascode 1}
    {ratio {3 1} fpu 4 cascode 1 dummies 2}
    {ratio {1 1 1} fpu 4 cascode 1 device nfet_01v8 l 0.5 lc 0.15}
} {
    set p [drova::mirror_check $params]
    set fingers [dict get [drova::mirror_shapes $p] fingers]
    set centre [row_centre $fingers 0]
    set i 0
    foreach r [dict get $p ratio] {
        set want [expr {$r * [dict get $p fpu]}]
        lassign [centroid $fingers M$i] n x y
        result "mirror {$params} M$i fingers" [expr {$n == $want}] "$n fingers, want $want"
        result "mirror {$params} M$i centroid" [expr {abs($x - $centre) < 5}] "at $x nm, centre $centre nm"
        if {[dict get $p cascode]} {
            lassign [centroid $fingers C$i] n
            result "mirror {$params} C$i fingers" [expr {$n == $want}] "$n fingers, want $want"
        }
        incr i
    }
    set names [lmap f [lsort -integer -index 1 [lsearch -all -inline -index 3 $fingers 0]] {lindex $f 0}]
    set nd [dict get $p dummies]
    result "mirror {$params} row ends" \
        [expr {[lrange $names 0 [expr {$nd - 1}]] eq [lrepeat $nd dummy] && [lrange $names end-[expr {$nd - 1}] end] eq [lrepeat $nd dummy]}] \
        "row reads $names"
}

# A centroid that is off must be seen: ABB about its own middle.
set off [list {A 0 0 0} {B 1000 0 0} {B 2000 0 0}]
result "centroid test sees an offset" [expr {abs([lindex [centroid $off A] 1] - [row_centre $off 0]) >= 5}]

# The order helper itself, for unequal counts in both orders
foreach {counts want} {
    {1 2}   {1 0 1}
    {2 1}   {0 1 0}
    {2 2 4} {2 1 0 2 2 0 1 2}
    {4 2 2} {0 2 1 0 0 1 2 0}
} {
    result "centre_order {$counts}" [expr {[drova::centre_order $counts] eq $want}] \
        "got [drova::centre_order $counts]"
}
result "centre_order refuses two odd counts" [catch {drova::centre_order {1 1 2}}]

# Each cascode is a strip of its own, the reference's in the middle.
result "cascode order of 3" [expr {[drova::mirror_cascode_order 3] eq {2 0 1}}] \
    "got [drova::mirror_cascode_order 3]"
result "cascode order of 4" [expr {[drova::mirror_cascode_order 4] eq {2 0 1 3}}] \
    "got [drova::mirror_cascode_order 4]"

# The copies' tracks sit alike on both sides of the reference's.
set p [drova::mirror_check {ratio {1 1 1} cascode 1}]
result "mirror tracks, first row" [expr {[dict get [drova::mirror_row $p] sd] eq {N1 N0 S N2}}] \
    "got [dict get [drova::mirror_row $p] sd]"
result "mirror tracks, cascode row" \
    [expr {[dict get [drova::mirror_cascode_row $p] sd] eq {D1 N1 N0 D0 N2 D2}}] \
    "got [dict get [drova::mirror_cascode_row $p] sd]"

# Every port is labelled once, and nothing else is.
foreach params {
    {}
    {ratio {1 1 1} fpu 4 cascode 1}
    {ratio {1 2} fpu 2 ring 0 device nfet_01v8}
    {ratio {1 1 1 1 1} fpu 4 cascode 1}
} {
    set p [drova::mirror_check $params]
    set labels [lmap s [lsearch -all -inline -index 0 [dict get [drova::mirror_shapes $p] shapes] label] {lindex $s 1}]
    result "mirror {$params} labels" [expr {[lsort $labels] eq [lsort [drova::mirror_ports $p]]}] \
        "labels [lsort $labels], ports [lsort [drova::mirror_ports $p]]"
}

# ---------------------------------------------------------------- res_array placement

foreach params {
    {ratio {1 2} segments 2}
    {ratio {2 1} segments 2}
    {ratio {1 1 2} segments 2}
    {ratio {2 1 1} segments 2}
    {ratio {1 2} segments 3 connect parallel dummies 2}
} {
    set p [drova::res_array_check $params]
    set segments [dict get [drova::res_array_shapes $p] segments]
    set xs [lmap s $segments {lindex $s 1}]
    set centre [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set i 0
    foreach r [dict get $p ratio] {
        set want [expr {$r * [dict get $p segments]}]
        lassign [centroid [lmap s $segments {concat $s 0}] R$i] n x
        result "res_array {$params} R$i segments" [expr {$n == $want}] "$n segments, want $want"
        result "res_array {$params} R$i centroid" [expr {abs($x - $centre) < 5}] "at $x nm, centre $centre nm"
        incr i
    }
    set names [lmap s $segments {lindex $s 0}]
    set nd [dict get $p dummies]
    result "res_array {$params} row ends" \
        [expr {[lrange $names 0 [expr {$nd - 1}]] eq [lrepeat $nd dummy] && [lrange $names end-[expr {$nd - 1}] end] eq [lrepeat $nd dummy]}] \
        "row reads $names"
}

# Each resistor's segments, followed head to head, run from Pi to Ni
# through every one of its segments once (series), or all lie between
# Pi and Ni (parallel).
proc chain_ok {p} {
    set order [drova::centre_order [drova::res_array_counts $p]]
    set heads [drova::res_array_heads $p $order]
    set i 0
    foreach n [drova::res_array_counts $p] {
        set mine {}
        foreach r $order h $heads {
            if {$r == $i} { lappend mine $h }
        }
        if {[dict get $p connect] eq "parallel"} {
            foreach h $mine {
                if {[lsort $h] ne [lsort [list P$i N$i]]} { return 0 }
            }
        } else {
            set at P$i
            set left $mine
            for {set k 0} {$k < $n} {incr k} {
                set hit [lsearch -index 0 $left $at]
                set far 1
                if {$hit < 0} {
                    set hit [lsearch -index 1 $left $at]
                    set far 0
                }
                if {$hit < 0} { return 0 }
                set at [lindex $left $hit $far]
                set left [lreplace $left $hit $hit]
            }
            if {$at ne "N$i"} { return 0 }
        }
        incr i
    }
    return 1
}
foreach params {
    {}
    {segments 3 ratio {1 2}}
    {segments 1 ratio {2 1}}
    {segments 5 ratio {1}}
    {segments 2 ratio {1 1 1} connect parallel}
} {
    result "res_array {$params} chain" [chain_ok [drova::res_array_check $params]]
}

# Every dummy head is joined on met1 to the body net: the ring, or
# without one the frame that carries the B label. Boxes that overlap or
# abut are one piece.
proc m1_pieces {shapes} {
    set boxes [lsearch -all -inline -index 0 $shapes m1]
    set n [llength $boxes]
    set root {}
    for {set i 0} {$i < $n} {incr i} { lappend root $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $boxes $i] - a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $boxes $j] - c0 d0 c1 d1
            if {$a0 > $c1 || $c0 > $a1 || $b0 > $d1 || $d0 > $b1} { continue }
            set ri $i
            while {[lindex $root $ri] != $ri} { set ri [lindex $root $ri] }
            set rj $j
            while {[lindex $root $rj] != $rj} { set rj [lindex $root $rj] }
            lset root $ri $rj
        }
    }
    set piece {}
    for {set i 0} {$i < $n} {incr i} {
        set r $i
        while {[lindex $root $r] != $r} { set r [lindex $root $r] }
        lappend piece $r
    }
    return [list $boxes $piece]
}

# Piece of the m1 box at the centre of a primitive's port
proc m1_piece_of_port {pieces ports name} {
    lassign [dict get $ports $name] - x0 y0 x1 y1
    return [m1_piece_at $pieces [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
}

# Piece of the m1 box that covers point x y
proc m1_piece_at {pieces x y} {
    lassign $pieces boxes piece
    foreach box $boxes p $piece {
        lassign $box - x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} { return $p }
    }
    return -1
}

proc dummies_on_body {params} {
    set p [drova::res_array_check $params]
    set g [drova::res_array_shapes $p]
    set pieces [m1_pieces [dict get $g shapes]]
    set body [m1_piece_of_port $pieces [dict get $g ports] B]
    set length [expr {[drova::nm [dict get $p l]] - [drova::rule res_length_extra]}]
    set bad 0
    foreach s [dict get $g segments] {
        lassign $s who x
        set ends [list [m1_piece_at $pieces $x -100] [m1_piece_at $pieces $x [expr {$length + 100}]]]
        if {$who eq "dummy" && $ends ne [list $body $body]} { incr bad }
        if {$who ne "dummy" && $body in $ends} { incr bad }
    }
    return [expr {$body >= 0 && $bad == 0}]
}
foreach params {
    {}
    {ring 0}
    {ring 0 dummies 2 w 5.73 l 2.0 segments 1 ratio {2 1}}
    {dummies 3 w 0.35 l 0.51 connect parallel}
} {
    result "res_array {$params} dummies on the body net" [dummies_on_body $params]
}

# The check must see an open dummy: the frame's right side taken away.
set p [drova::res_array_check {ring 0}]
set g [drova::res_array_shapes $p]
lassign [drova::bbox [dict get $g shapes] m1] - - fx1
set side [expr {$fx1 - [drova::rule via_size] - 2 * [drova::rule m1_via_encl]}]
set cut [lsearch -all -inline -not -regexp [dict get $g shapes] "^m1 $side \\S+ $fx1 "]
result "open dummy cut takes one box" [expr {[llength $cut] == [llength [dict get $g shapes]] - 1}]
set pieces [m1_pieces $cut]
set body [m1_piece_of_port $pieces [dict get $g ports] B]
set last [lindex [dict get $g segments] end 1]
result "open dummy is seen" [expr {$body >= 0 && [m1_piece_at $pieces $last -100] != $body}]

set g [drova::mirror_shapes [drova::mirror_check {ring 0}]]
result "mirror without ring keeps its n-well" [expr {[llength [drova::bbox [dict get $g shapes] nwell]] == 4}]

# ---------------------------------------------------------------- grid arrays

# Every member of a centre_grid is point-symmetric about the grid's centre,
# so its doubled offsets from the centre sum to zero in x and in y.
proc grid_ok {counts cols rows} {
    set cells [drova::centre_grid $counts $cols $rows]
    set i 0
    foreach n $counts {
        set seen 0; set sx 0; set sy 0
        for {set c 0} {$c < [llength $cells]} {incr c} {
            if {[lindex $cells $c] != $i} { continue }
            incr seen
            incr sx [expr {2 * ($c % $cols) - $cols + 1}]
            incr sy [expr {2 * ($c / $cols) - $rows + 1}]
        }
        if {$seen != $n || $sx != 0 || $sy != 0} {
            return "member $i: $seen cells, offsets $sx $sy"
        }
        incr i
    }
    return ""
}
foreach {counts cols rows} {
    {1 2} 3 1   {2 1} 3 1   {1 2} 1 3
    {1 8} 3 3   {8 1} 3 3
    {2 4 2} 4 2 {2 2 4} 4 2 {4 2 2} 4 2
    {4 4} 4 2   {2 6 8} 4 4 {8 6 2} 4 4
    {1 2 6} 3 3 {6 2 1} 3 3 {2 2 2 2 2 2 2 2} 4 4
} {
    set why [grid_ok $counts $cols $rows]
    result "centre_grid $counts on $cols x $rows" [expr {$why eq ""}] $why
}
result "centre_grid refuses two odd members" [catch {drova::centre_grid {1 1 2} 2 2}]
result "centre_grid refuses a grid it does not fill" [catch {drova::centre_grid {2 2} 3 2}]

# The most nearly square grid, whichever divisor lies on which side
foreach {total want} {1 1 3 3 7 7 9 3 12 4 16 4 18 6 64 8} {
    set got [drova::grid_columns test $total 0]
    result "grid_columns $total" [expr {$got == $want}] "got $got, want $want"
}

# Units of each member centred on the array, and dummies exactly on the
# outer rings of the grid
proc array_units_ok {prim params} {
    set p [drova::${prim}_check $params]
    set units [dict get [drova::${prim}_shapes $p] units]
    set xs [lmap u $units {lindex $u 1}]
    set ys [lmap u $units {lindex $u 2}]
    set cx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    set cy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set tag [expr {$prim eq "mim_array" ? "C" : "Q"}]
    set i 0
    foreach r [dict get $p ratio] {
        lassign [centroid [lmap u $units {concat $u 0}] $tag$i] n x y
        if {$n != $r} { return "$tag$i has $n units, want $r" }
        if {abs($x - $cx) > 2.5 || abs($y - $cy) > 2.5} {
            return "$tag$i centred at $x $y nm, array at $cx $cy nm"
        }
        incr i
    }
    set cols [lsort -unique -integer $xs]
    set rows [lsort -unique -integer $ys]
    set nd [dict get $p dummies]
    foreach u $units {
        lassign $u who x y
        set ci [lsearch $cols $x]
        set ri [lsearch $rows $y]
        set edge [expr {$ci < $nd || $ri < $nd || $ci >= [llength $cols] - $nd || $ri >= [llength $rows] - $nd}]
        if {$edge != ($who eq "dummy")} { return "$who at column $ci, row $ri" }
    }
    return ""
}
foreach {prim params} {
    mim_array {}
    mim_array {ratio {2 1}}
    mim_array {ratio {1 2} columns 1}
    mim_array {ratio {4 4} columns 4 dummies 2 w 3.2 l 6.0}
    mim_array {ratio {2 4 2} w 4.5}
    mim_array {ratio {2 2 4} w 4.5 dummies 2}
    mim_array {ratio {4} dummies 0}
    mim_array {ratio {6} dummies 0 columns 3 w 2.0 l 3.0}
    pnp_array {}
    pnp_array {ratio {8 1}}
    pnp_array {ratio {2 2} emitter 3.40}
    pnp_array {ratio {1 2 6} dummies 2}
    pnp_array {ratio {6 2 1}}
} {
    set why [array_units_ok $prim $params]
    result "$prim {$params} units" [expr {$why eq ""}] $why
}

# mim_array: each top-plate contact lies under its net's met4 track and
# each bottom-plate drop lands on its net's met3 track; a dummy's net is
# the rail.
proc mim_wiring_ok {params} {
    set p [drova::mim_array_check $params]
    set g [drova::mim_array_shapes $p]
    set k [llength [dict get $p ratio]]
    lassign [drova::mim_array_pitch $p] px py channel
    set half [expr {[drova::nm [dict get $p w]] / 2}]
    set tw [drova::mim_array_bottom_width]
    set step [expr {$tw + [drova::rule m3_space]}]
    set shapes [dict get $g shapes]
    foreach u [dict get $g units] {
        lassign $u who x y
        set net [expr {$who eq "dummy" ? $k : [string range $who 1 end]}]
        set x0 [expr {$x - $half}]
        set want [drova::mim_array_track_x $p [expr {$x0 / $px}] [drova::mim_array_slot $p $net]]
        set hit [lsearch -all -inline -index 0 $shapes mimcc]
        set mine {}
        foreach s $hit {
            lassign $s - a b c d
            if {$a >= $x0 && $c <= $x0 + 2 * $half && $b < $y && $d > $y} { lappend mine [expr {($a + $c) / 2}] }
        }
        if {$mine ne [list $want]} { return "$who at $x $y: contact at $mine, track at $want" }
        set row [expr {int(($y - $channel) / $py)}]
        set ty [expr {$row * $py + [drova::rule capm_m3_space] + $tw / 2 + [drova::mim_array_slot $p $net] * $step}]
        set drops 0
        foreach s [lsearch -all -inline -index 0 $shapes via2] {
            lassign $s - a b c d
            if {($a + $c) / 2 == $x && ($b + $d) / 2 == $ty} { incr drops }
        }
        if {$drops != 1} { return "$who at $x $y: $drops drops on the track at $ty" }
    }
    return ""
}
foreach params {
    {}
    {ratio {2 1} dummies 2}
    {ratio {2 2 4} w 4.5}
    {ratio {1}}
} {
    set why [mim_wiring_ok $params]
    result "mim_array {$params} plates on their nets" [expr {$why eq ""}] $why
}

# A lone capacitor: each unit's top-plate contact lies capm.4 inside its
# capm, the units stand capm.2a apart, one met3 plate holds them all with
# capm.3 to spare and one met4 sheet covers them. The two plates are the
# only ports and labels. A given shape list stands in for the generator's,
# so that the check can be shown a wrong layout.
proc mim_lone_ok {params {g {}}} {
    set p [drova::mim_array_check $params]
    if {$g eq {}} { set g [drova::mim_array_shapes $p] }
    set shapes [dict get $g shapes]
    set caps [lsearch -all -inline -index 0 $shapes mimcap]
    set contacts [lsearch -all -inline -index 0 $shapes mimcc]
    set n [lindex [dict get $p ratio] 0]
    if {[llength $caps] != $n || [llength $contacts] != $n} {
        return "[llength $caps] units and [llength $contacts] contacts, want $n"
    }
    set e [drova::rule capm_mimcc_encl]
    foreach cap $caps contact $contacts {
        lassign $cap - x0 y0 x1 y1
        if {$contact ne [list mimcc [expr {$x0 + $e}] [expr {$y0 + $e}] [expr {$x1 - $e}] [expr {$y1 - $e}]]} {
            return "contact $contact in $cap"
        }
    }
    set xs [lsort -unique -integer [lmap c $caps {lindex $c 1}]]
    set step [expr {[drova::nm [dict get $p w]] + [drova::rule capm_space]}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] - [lindex $xs $i-1] != $step} { return "columns at $xs" }
    }
    lassign [drova::bbox $caps] x0 y0 x1 y1
    set c [drova::rule capm_m3_encl]
    set bottom [list m3 [expr {$x0 - $c}] [expr {$y0 - $c}] [expr {$x1 + $c}] [expr {$y1 + $c}]]
    set top [list m4 $x0 $y0 $x1 $y1]
    if {[lsearch -all -inline -index 0 $shapes m3] ne [list $bottom]} { return "met3 is not one plate" }
    if {[lsearch -all -inline -index 0 $shapes m4] ne [list $top]} { return "met4 is not one sheet" }
    if {[dict get $g ports] ne [list P0 $top N0 $bottom]} { return "ports [dict get $g ports]" }
    set labels [lmap s [lsearch -all -inline -index 0 $shapes label] {lindex $s 1}]
    if {[lsort $labels] ne {N0 P0}} { return "labels $labels" }
    return ""
}
foreach params {
    {ratio {1} dummies 0 w 5.75 l 5.75}
    {ratio {4} dummies 0 w 2.0 l 3.0}
    {ratio {6} dummies 0 columns 3 w 2.005 l 2.005}
} {
    set why [mim_lone_ok $params]
    result "mim_array {$params} lone capacitor" [expr {$why eq ""}] $why
}

# The check must fail on a contact moved by one grid step, on a missing
# met4 sheet and on a second met3 plate.
set params {ratio {1} dummies 0}
set g [drova::mim_array_shapes [drova::mim_array_check $params]]
set moved [lmap s [dict get $g shapes] {
    expr {[lindex $s 0] eq "mimcc" ? [lreplace $s 1 1 [expr {[lindex $s 1] + 5}]] : $s}
}]
set bare [lsearch -all -inline -not -index 0 [dict get $g shapes] m4]
set split [concat [dict get $g shapes] [list {m3 0 0 100 100}]]
foreach {what shapes} [list "a moved contact" $moved "no met4 sheet" $bare "a second met3 plate" $split] {
    set why [mim_lone_ok $params [dict replace $g shapes $shapes]]
    result "lone capacitor check fails on $what" [expr {$why ne ""}] "passed"
}

# The kit model's capacitance at tt against the hand sum of 2.0 fF/um2
# over (w - 0.025)^2 and 0.19 fF/um over 4 (w - 0.025), from camimc,
# cpmimc and m3_dw of the tt parameters
set dir [file join $root build tests mim_unit]
file mkdir $dir
set here [pwd]
cd $dir
set bad [catch {exec ngspice -b [file join $root doc mim_unit.spice] 2>@1} out]
cd $here
foreach {name w} {c_4x4 4.0 c_5p75 5.75} {
    set a [expr {$w - 0.025}]
    set hand [expr {(2.0 * $a * $a + 0.19 * 4 * $a) * 1e-15}]
    if {$bad || ![regexp -line "^$name = (\\S+)\$" $out -> got] || ![string is double -strict $got]} {
        result "mim unit $name against hand" 0 "no $name in the ngspice output"
        continue
    }
    result "mim unit $name against hand" [expr {abs($got - $hand) < 0.001 * $hand}] \
        "ngspice [format %.4g $got] F, hand [format %.4g $hand] F"
}

# Every capacitor's track has the rail's on both sides, and no two nets
# share a slot.
foreach params {{ratio {1}} {ratio {1 2}} {ratio {2 2 2} w 4.5}} {
    set p [drova::mim_array_check $params]
    set k [llength [dict get $p ratio]]
    set slots [drova::mim_array_slots $p]
    set caps [lmap t [lrange {0 1 2 3 4 5 6 7} 0 $k-1] {drova::mim_array_slot $p $t}]
    set ok [expr {[llength [lsort -unique $caps]] == $k}]
    foreach s $caps {
        if {$s < 1 || $s > $slots - 2 || ![drova::mim_array_rail_slot [expr {$s - 1}]] \
                || ![drova::mim_array_rail_slot [expr {$s + 1}]] || [drova::mim_array_rail_slot $s]} {
            set ok 0
        }
    }
    set rail [drova::mim_array_slot $p $k]
    result "mim_array {$params} capacitor tracks between rail tracks" \
        [expr {$ok && [drova::mim_array_rail_slot $rail] && $rail < $slots}] "capacitors in slots $caps, rail in $rail of $slots"
}

# Every shape on the 5 nm grid, also for sizes that are odd multiples of it
proc on_grid_5 {shapes} {
    foreach s $shapes {
        foreach v [lrange $s end-3 end] {
            if {$v % 5} { return $s }
        }
    }
    return ""
}
foreach {prim params} {
    mim_array {w 2.005 l 2.005 ratio {1}}
    mim_array {w 5.715 l 3.335 ratio {1 2}}
    pnp_array {}
    pnp_array {emitter 3.40 ratio {2 2 2}}
} {
    set bad [on_grid_5 [dict get [drova::${prim}_shapes [drova::${prim}_check $params]] shapes]]
    result "$prim {$params} on the grid" [expr {$bad eq ""}] "off the grid: $bad"
}

# The base ring is square about the emitter, at least the kit cells' gap
# from it: 0.68 + 2 x 0.355 + 0.41 = 5 x 0.36 and 3.40 + 2 x 0.345 + 0.41
# = 12 x 0.375, the nearest whole pitches.
foreach {e want} {0.68 {355 360} 3.40 {345 375}} {
    set p [drova::pnp_array_check [list emitter $e]]
    set got [drova::pnp_array_base $p]
    result "pnp_array base ring for $e um" [expr {$got eq $want}] "gap and pitch $got, want $want"
    lassign [dict get [drova::pnp_array_unit $p] ring] x0 y0 x1 y1
    set half [expr {[drova::nm $e] / 2 + [lindex $want 0] + [drova::rule pnp_base_width]}]
    result "pnp_array base ring for $e um is square and not grown" \
        [expr {$x0 == -$half && $y0 == -$half && $x1 == $half && $y1 == $half}] "ring $x0 $y0 $x1 $y1, want +-$half"
}

# pnp_array: every dummy's emitter shares met1 with the collector ring,
# and no active emitter does.
proc pnp_dummies_ok {params} {
    set p [drova::pnp_array_check $params]
    set g [drova::pnp_array_shapes $p]
    set pieces [m1_pieces [dict get $g shapes]]
    set ring [m1_piece_of_port $pieces [dict get $g ports] B]
    set bad {}
    foreach u [dict get $g units] {
        lassign $u who x y
        set on [expr {[m1_piece_at $pieces $x $y] == $ring}]
        if {$on != ($who eq "dummy")} { lappend bad "$who at $x $y" }
    }
    return [expr {$ring >= 0 && ![llength $bad]}]
}
foreach params {
    {}
    {ratio {2 2} emitter 3.40}
    {ratio {1 2 6} dummies 2}
} {
    result "pnp_array {$params} dummies on the collector" [pnp_dummies_ok $params]
}

# The check must see an open dummy: the dummy in the lower left corner
# loses the met1 that ties its emitter to its base ring.
set p [drova::pnp_array_check {}]
set g [drova::pnp_array_shapes $p]
set u [lindex [dict get $g units] 0]
lassign $u who x y
set e [drova::nm [dict get $p emitter]]
set cut {}
set dropped 0
foreach s [dict get $g shapes] {
    lassign $s layer a b c d
    if {$layer eq "m1" && $a < $x && $c > $x && $b < $y && $d > $y && $c - $a > $e} {
        incr dropped
        continue
    }
    lappend cut $s
}
set pieces [m1_pieces $cut]
set ring [m1_piece_of_port $pieces [dict get $g ports] B]
result "open pnp dummy is seen" [expr {$who eq "dummy" && $dropped == 1 && [m1_piece_at $pieces $x $y] >= 0 \
                                      && [m1_piece_at $pieces $x $y] != $ring}]

# ---------------------------------------------------------------- ring contacts

# Licon centres of a ring, from its shapes
proc ring_contacts {shapes} {
    set out {}
    foreach s $shapes {
        if {[lindex $s 0] in {psc nsc}} {
            lassign $s layer x0 y0 x1 y1
            lappend out [list [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}]]
        }
    }
    return $out
}

foreach params {
    {inner {0 0 3.1 2.05} type p}
    {inner {0 0 1.0 7.3} type n width 0.5 pitch 0.38}
    {inner {-2 -1 2 1} type p width 0.41 pitch 0.40}
} {
    set p [drova::guard_ring_check $params]
    set g [drova::guard_ring_shapes $p]
    set cs [ring_contacts [dict get $g shapes]]
    set pitch [drova::nm [dict get $p pitch]]

    # Each contact's nearest neighbour lies within ring_gap_max, and no two are
    # closer than the least pitch that licon and mcon allow.
    set worst 0; set least 1e9
    foreach a $cs {
        set near 1e9
        foreach b $cs {
            if {$a eq $b} { continue }
            set d [expr {hypot([lindex $a 0] - [lindex $b 0], [lindex $a 1] - [lindex $b 1])}]
            set near [expr {min($near, $d)}]
        }
        set worst [expr {max($worst, $near)}]
        set least [expr {min($least, $near)}]
    }
    result "guard_ring {$params} contact gap" [expr {$worst <= [drova::rule ring_gap_max]}] "widest gap $worst nm"
    result "guard_ring {$params} contact spacing" \
        [expr {$least >= [drova::rule mcon_size] + [drova::rule mcon_space]}] "closest pair $least nm"
    lassign [dict get $p inner] x0 y0 x1 y1
    result "guard_ring {$params} inner grown" [expr {$x0 <= [lindex [dict get $params inner] 0]}] "inner $x0"
}

# ---------------------------------------------------------------- rebuilds

# Each cell is built twice in separate folders and the files compared byte for byte.
set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
set scratch [file join $root build tests rebuild]
file delete -force $scratch
foreach script [lsort [glob -directory [file join $root cells] *.tcl]] {
    set cell [file rootname [file tail $script]]
    set copies {}
    foreach copy {first second} {
        set dir [file join $scratch $copy]
        file mkdir $dir
        set here [pwd]
        cd $dir
        set bad [catch {exec {*}$magic $script < /dev/null > $cell.log 2>@1} msg]
        cd $here
        set mag [file join $dir build cells $cell.mag]
        if {$bad || ![file exists $mag]} {
            result "rebuild $cell ($copy)" 0 "magic failed: see [file join $dir $cell.log]"
            continue
        }
        set fh [open $mag rb]
        lappend copies [read $fh]
        close $fh
    }
    if {[llength $copies] == 2} {
        result "rebuild $cell" [expr {[lindex $copies 0] eq [lindex $copies 1]}] "the two builds differ"
        result "rebuild $cell timestamp" [regexp -line {^timestamp 0$} [lindex $copies 0]] "timestamp not pinned"
    }
}

# A generator error inside Magic must end the build with a non-zero exit.
set dir [file join $scratch bad]
file mkdir $dir
set here [pwd]
cd $dir
set bad [catch {exec {*}$magic [file join $root tests cases bad_cell.tcl] < /dev/null > bad_cell.log 2>@1}]
cd $here
result "failed build exits non-zero" $bad "magic exited 0 after a generator error"
result "failed build leaves no cell" [expr {![file exists [file join $dir build cells bad_cell.mag]]}] \
    "a cell file was written"

# ---------------------------------------------------------------- wiring balance

source [file join $root tests balance.tcl]

# ---------------------------------------------------------------- latch-up

source [file join $root tests latchup.tcl]

finish
