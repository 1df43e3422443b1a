# ---------------------------------------------------------------------------
# latchup.tcl : tap reach and tap strips of the MOS primitives
# ---------------------------------------------------------------------------

set limit [drova::rule tap_reach_max]

# ---------------------------------------------------------------- reach by hand

# One contact centred at (85, 85) and a diffusion from x 1000 to 3000 and
# y 500 to 6085. Its far corner lies 2915 nm away in x and 6000 nm in y,
# and the reach is the larger of the two.
set contact {psc 0 0 170 170}
set near    {ndiff 1000 500 3000 6085}
set far     {ndiff 1000 500 3000 9085}
set got [drova::tap_reach [list $contact $near] ndiff psc]
result "reach of one box" [expr {$got == 6000}] "got $got nm, 6000 by hand"

# The farther of two diffusions sets the reach, in either order.
foreach {name shapes} [list \
    "near first" [list $contact $near $far] \
    "far first"  [list $contact $far $near]] {
    set got [drova::tap_reach $shapes ndiff psc]
    result "reach of two boxes, $name" [expr {$got == 9000}] "got $got nm, 9000 by hand"
}

# The nearer of two contacts counts, in either order. With contacts
# centred at y 85 and 12085 the point of the far box that lies worst is
# at y 6085, 6000 nm from both.
set top {psc 0 12000 170 12170}
foreach {name shapes} [list \
    "low first"  [list $contact $top $far] \
    "high first" [list $top $contact $far]] {
    set got [drova::tap_reach $shapes ndiff psc]
    result "reach to two contacts, $name" [expr {$got == 6000}] "got $got nm, 6000 by hand"
}

# A gate is not diffusion, so a gate over the far part of the box does
# not count; one a grid step short of the top leaves that step.
set got [drova::tap_reach [list $contact $far {nmos 1000 6085 3000 9085}] ndiff psc]
result "reach skips a gate" [expr {$got == 6000}] "got $got nm, 6000 by hand"
set got [drova::tap_reach [list $contact $far {nmos 1000 6085 3000 9080}] ndiff psc]
result "reach sees diffusion past a gate" [expr {$got == 9000}] "got $got nm, 9000 by hand"

# Other layers are neither taps nor diffusion.
set got [drova::tap_reach [list $contact $near {pdiff 0 0 40000 40000} {nsc 2000 9000 2170 9170}] ndiff psc]
result "reach reads only its own layers" [expr {$got == 6000}] "got $got nm"

# Missing taps or diffusion fail.
result "reach without a contact fails" [catch {drova::tap_reach [list $near] ndiff psc}]
result "reach without diffusion fails" [catch {drova::tap_reach [list $contact] ndiff psc}]

# Contacts in a row join into one run, and an edge gap past the one given
# keeps them apart; lone contacts join along columns.
set gap [expr {[drova::rule ring_gap_max] - [drova::rule licon_size]}]
foreach {name boxes want} [list \
    "row at 0.36 um"       {{0 0 170 170} {360 0 530 170} {720 0 890 170}} {{0 0 890 170}} \
    "row split past gap"   [list {0 0 170 170} [list [expr {170 + $gap + 5}] 0 [expr {340 + $gap + 5}] 170]] \
                           [list {0 0 170 170} [list [expr {170 + $gap + 5}] 0 [expr {340 + $gap + 5}] 170]] \
    "column at 0.36 um"    {{0 0 170 170} {0 360 170 530}} {{0 0 170 530}} \
    "row and column"       {{0 0 170 170} {360 0 530 170} {0 360 170 530}} {{0 0 530 170} {0 360 170 530}}] {
    set got [lsort [drova::tap_runs $boxes $gap]]
    result "tap runs, $name" [expr {$got eq [lsort $want]}] "got $got"
}

# The closing step refuses a ringed primitive whose diffusion lies past
# the reach.
set m [drova::mos_metrics nfet_01v8 1.0 0.5]
set ring [dict create shapes [list $contact] outer {0 0 1 1} port {m1 0 0 1 1} strip {}]
set bad [list [list ndiff 1000 500 3000 [expr {$limit + 200}]]]
result "closing refuses a diffusion past the reach" \
    [catch {drova::mos_close {ring 1 labels 0} $m $bad {} $ring {}} msg] "accepted"
result "closing message names LU.2" [string match *LU.2* $msg] $msg
set ok [list [list ndiff 1000 500 3000 [expr {$limit - 100}]]]
result "closing takes a diffusion inside the reach" \
    [expr {![catch {drova::mos_close {ring 1 labels 0} $m $ok {} $ring {}} msg]}] $msg

# ---------------------------------------------------------------- tap strips

# Reach of a primitive's layout drawn without a strip, as its generator
# first draws it
proc bare_reach {prim params} {
    set p [drova::${prim}_check $params]
    set m [drova::mos_metrics [dict get $p device] [dict get $p w] [dict get $p l]]
    lassign [drova::${prim}_layout $p $m 0] shapes ports ring
    return [drova::mos_tap_reach $m [concat $shapes [dict get $ring shapes]]]
}

# Just below and just past the point where the strip appears, found by
# stepping w or wc by 5 nm. The reach moves in steps of half a contact
# pitch, as the ring grows by whole pitches.
foreach {prim params bare strip} {
    pair_cc {device nfet_01v8 w 14.015 l 2.0 nf 32 rows 2} 14935 0
    pair_cc {device nfet_01v8 w 14.195 l 2.0 nf 32 rows 2} 15115 1
    mirror  {device pfet_01v8_lvt w 20 l 0.5 fpu 16 ratio {1 1 1} cascode 1 wc 7.21 lc 0.5}  14940 0
    mirror  {device pfet_01v8_lvt w 20 l 0.5 fpu 16 ratio {1 1 1} cascode 1 wc 7.215 lc 0.5} 15120 1
} {
    set got [bare_reach $prim $params]
    result "$prim {$params} reach without a strip" [expr {$got == $bare}] "got $got nm, want $bare nm"
    set g [drova::${prim}_shapes [drova::${prim}_check $params]]
    result "$prim {$params} strip" [expr {([dict get $g strip] ne {}) == $strip}] "strip at '[dict get $g strip]'"
    result "$prim {$params} within reach" [expr {[dict get $g reach] < $limit}] "reach [dict get $g reach] nm"
}

# Over a grid of sizes every ringed pair and mirror stays within the reach,
# and takes a strip exactly where its ring alone would not do.
set cases {}
foreach device {nfet_01v8 pfet_01v8_lvt} {
    foreach w {0.42 10 14.2 20} {
        foreach rows {1 2} {
            foreach nf {8 48} {
                lappend cases pair_cc [list device $device w $w l 0.5 nf $nf rows $rows]
            }
        }
    }
}
foreach w {2 20} {
    foreach wc {0.42 7.21 7.215 20} {
        foreach fpu {4 16} {
            lappend cases mirror [list device pfet_01v8_lvt w $w l 0.5 fpu $fpu ratio {1 1 1} cascode 1 wc $wc lc 0.5]
        }
    }
}
lappend cases mirror {device nfet_01v8 w 20 l 0.5 fpu 32 ratio {1 1} cascode 0}
set strips 0
foreach {prim params} $cases {
    set g [drova::${prim}_shapes [drova::${prim}_check $params]]
    set want [expr {[bare_reach $prim $params] >= $limit}]
    incr strips $want
    result "$prim {$params} within reach" [expr {[dict get $g reach] < $limit}] "reach [dict get $g reach] nm"
    result "$prim {$params} strip where needed" [expr {([dict get $g strip] ne {}) == $want}] \
        "strip at '[dict get $g strip]', wanted $want"
}
result "tap strip grid holds cases with and without strips" [expr {$strips > 0 && $strips < [llength $cases] / 2}] \
    "$strips strips in [expr {[llength $cases] / 2}] cases"

# The strip is a tap of the ring's type across the ring's inside, joined
# to both sides, and contacted along its length at the ring's pitch.
proc strip_ok {prim params tap cont} {
    set g [drova::${prim}_shapes [drova::${prim}_check $params]]
    set y [dict get $g strip]
    set taps [lsearch -all -inline -index 0 [dict get $g shapes] $tap]
    set sides {}
    set strip {}
    foreach bx $taps {
        lassign $bx - x0 y0 x1 y1
        if {$y0 < $y && $y1 > $y && $x1 - $x0 > $y1 - $y0} {
            lappend strip $bx
        } else {
            lappend sides $bx
        }
    }
    if {[llength $strip] != 1} { return "[llength $strip] tap boxes across y $y" }
    lassign [lindex $strip 0] - sx0 sy0 sx1 sy1
    set left 0
    set right 0
    foreach bx $sides {
        lassign $bx - x0 y0 x1 y1
        if {$y0 <= $sy0 && $y1 >= $sy1 && $x1 == $sx0} { incr left }
        if {$y0 <= $sy0 && $y1 >= $sy1 && $x0 == $sx1} { incr right }
    }
    if {$left != 1 || $right != 1} { return "strip $sx0 to $sx1 meets $left left and $right right sides" }
    set xs {}
    foreach bx [lsearch -all -inline -index 0 [dict get $g shapes] $cont] {
        lassign $bx - x0 y0 x1 y1
        if {$y0 > $sy0 && $y1 < $sy1 && $x0 > $sx0 && $x1 < $sx1} { lappend xs $x0 }
    }
    set xs [lsort -integer $xs]
    set pitch [drova::nm [dict get [drova::guard_ring_defaults] pitch]]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {[lindex $xs $i] - [lindex $xs $i-1] != $pitch} { return "contacts at $xs" }
    }
    set space [drova::rule licon_space]
    set c [drova::rule licon_size]
    set first [expr {[lindex $xs 0] - $sx0}]
    set last  [expr {$sx1 - [lindex $xs end] - $c}]
    if {[llength $xs] < 2 || $first < $space || $last < $space || $first + $last > 2 * $space + $pitch} {
        return "[llength $xs] contacts from $first nm to [expr {$sx1 - $sx0 - $last}] nm along [expr {$sx1 - $sx0}] nm"
    }
    return ""
}
foreach {prim params tap cont} {
    pair_cc {device pfet_01v8_lvt w 20 l 0.5 nf 48 rows 2}                                      nsd nsc
    pair_cc {device nfet_01v8 w 14.195 l 2.0 nf 32 rows 2 source split}                        psd psc
    mirror  {device pfet_01v8_lvt w 20 l 0.5 fpu 16 ratio {1 1 1} cascode 1 wc 20 lc 0.5}       nsd nsc
    mirror  {device nfet_01v8_lvt w 18 l 0.15 fpu 32 ratio {1 2} cascode 1 wc 19 lc 4 ring_width 3.5} psd psc
} {
    set why [strip_ok $prim $params $tap $cont]
    result "$prim {$params} strip joins the ring" [expr {$why eq ""}] $why
}

# Without a ring the level above draws the taps, so no strip is drawn and
# no reach is taken.
set g [drova::pair_cc_shapes [drova::pair_cc_check {device pfet_01v8_lvt w 20 l 0.5 nf 48 rows 2 ring 0}]]
result "pair_cc without a ring takes no strip" [expr {[dict get $g strip] eq {} && [dict get $g reach] eq {}}] \
    "strip '[dict get $g strip]', reach '[dict get $g reach]'"

# A parent's taps lie no nearer than a ring drawn round the cell at the
# least spacing, so the cell without a ring is out of reach wherever the
# same cell with a ring needs a strip. No strip is drawn there yet.
set params {device pfet_01v8_lvt w 20 l 0.5 nf 48 rows 2}
set want [expr {[bare_reach pair_cc $params] >= $limit}]
result "pair_cc {$params} needs a strip with its ring" $want "bare reach [bare_reach pair_cc $params] nm"
set g [drova::pair_cc_shapes [drova::pair_cc_check [concat $params ring 0]]]
listed_miss "pair_cc {$params ring 0} takes the strip that its ringed twin needs" \
    [expr {[dict get $g strip] ne {}}] \
    "a cell without a ring draws no strip, and its parent cannot reach the middle of two long rows"
