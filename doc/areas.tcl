# ---------------------------------------------------------------------------
# areas.tcl : test instance areas against the kit device generators
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build doc]
lappend auto_path [file join $root lib]
package require drova

# Devices of each test instance as {device parameters}, with w per finger
# or segment, each drawn by the kit generator with its own guard ring
set instances {
    guard_ring     {{nfet_01v8     {w 0.84 l 0.3 nf 4}} {nfet_01v8     {w 0.84 l 0.3 nf 4}}}
    pair_cc        {{nfet_01v8_lvt {w 1.0  l 0.5 nf 8}} {nfet_01v8_lvt {w 1.0  l 0.5 nf 8}}}
    pair_cc_p      {{pfet_01v8_lvt {w 2.0  l 0.5 nf 4}} {pfet_01v8_lvt {w 2.0  l 0.5 nf 4}}}
    pair_cc_split  {{nfet_01v8_lvt {w 1.0  l 0.5 nf 8}} {nfet_01v8_lvt {w 1.0  l 0.5 nf 8}}}
    pair_cc_pmin   {{pfet_01v8     {w 0.42 l 0.15 nf 8}} {pfet_01v8    {w 0.42 l 0.15 nf 8}}}
    pair_cc_nwide  {{nfet_01v8     {w 4.0  l 2.0 nf 16}} {nfet_01v8    {w 4.0  l 2.0 nf 16}}}
    pair_cc_tail   {{nfet_01v8     {w 2.0  l 2.0 nf 8}} {nfet_01v8     {w 2.0  l 2.0 nf 8}}}
    pair_cc_tall   {{pfet_01v8_lvt {w 20.0 l 0.5 nf 48}} {pfet_01v8_lvt {w 20.0 l 0.5 nf 48}}}
    mirror         {{pfet_01v8_lvt {w 2.0  l 1.0 nf 4}} {pfet_01v8_lvt {w 2.0  l 1.0 nf 4}}
                    {pfet_01v8_lvt {w 2.0  l 1.0 nf 4}} {pfet_01v8_lvt {w 2.0  l 0.5 nf 4}}
                    {pfet_01v8_lvt {w 2.0  l 0.5 nf 4}} {pfet_01v8_lvt {w 2.0  l 0.5 nf 4}}}
    mirror_nmin    {{nfet_01v8     {w 0.42 l 0.15 nf 2}} {nfet_01v8    {w 0.42 l 0.15 nf 4}}}
    mirror_tall    {{pfet_01v8_lvt {w 20.0 l 0.5 nf 16}} {pfet_01v8_lvt {w 20.0 l 0.5 nf 16}}
                    {pfet_01v8_lvt {w 20.0 l 0.5 nf 16}} {pfet_01v8_lvt {w 20.0 l 0.5 nf 16}}
                    {pfet_01v8_lvt {w 20.0 l 0.5 nf 16}} {pfet_01v8_lvt {w 20.0 l 0.5 nf 16}}}
    res_array      {{res_xhigh_po_0p69 {w 0.69 l 4.0 nx 4}} {res_xhigh_po_0p69 {w 0.69 l 4.0 nx 4}}}
    res_array_min  {{res_xhigh_po_0p35 {w 0.35 l 0.51 nx 3}} {res_xhigh_po_0p35 {w 0.35 l 0.51 nx 6}}}
    res_array_wide {{res_xhigh_po_5p73 {w 5.73 l 2.0 nx 2}} {res_xhigh_po_5p73 {w 5.73 l 2.0 nx 1}}}
    mim_array      {{cap_mim_m3_1 {w 4.0 l 4.0 nx 1}} {cap_mim_m3_1 {w 4.0 l 4.0 nx 2}}}
    mim_array_tall {{cap_mim_m3_1 {w 3.2 l 6.0 nx 4}} {cap_mim_m3_1 {w 3.2 l 6.0 nx 4}}}
    mim_array_cc   {{cap_mim_m3_1 {w 5.75 l 5.75 nx 1}}}
    pnp_array      {{pnp_05v5_W0p68L0p68 {nx 1}} {pnp_05v5_W0p68L0p68 {nx 8}}}
    pnp_array_wide {{pnp_05v5_W3p40L3p40 {nx 2}} {pnp_05v5_W3p40L3p40 {nx 2}}}
}

# Generator calls of the test instances that take a tap strip, as in
# their cell scripts
set strips {
    pair_cc_tall {pair_cc {device pfet_01v8_lvt w 20.0 l 0.5 nf 48 rows 2 dummies 1 source common}}
    mirror_tall  {mirror  {device pfet_01v8_lvt w 20.0 l 0.5 fpu 16 ratio {1 1 1} cascode 1 wc 20.0 lc 0.5 dummies 1}}
}

# ---------------------------------------------------------------- measuring

# Magic moves edges off its 10 nm grid outward when it reads a GDS back
# (pair_cc grows by 0.3 %), so the box of all layers is taken with KLayout.
proc gds_area {path cell} {
    set script {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
print(layout.cell(sys.argv[2]).dbbox().area())
}
    set area [exec $::env(PYTHON_EXE) -c $script $path $cell 2>@ stderr]
    if {![string is double -strict $area] || $area <= 0} {
        error "$cell in $path has no area ($area)"
    }
    return $area
}

# ---------------------------------------------------------------- kit devices

# The kit check clamps a value it refuses and only warns, so any change
# to w, l or nf is taken as a generator failure.
proc draw_kit {cell device asked} {
    set kit sky130::sky130_fd_pr__$device
    set params [${kit}_check [dict merge [${kit}_defaults] $asked]]
    dict for {key value} $asked {
        if {[dict get $params $key] != $value} {
            error "$device: kit check changed $key from $value to [dict get $params $key]"
        }
    }

    cellname create $cell
    load $cell
    box 0 0 0 0
    if {[catch {${kit}_draw $params} message]} {
        error "$device: kit generator failed: $message"
    }
    gds write [file join $::out $cell.gds]
}

# Area that the tap strip adds: the outer box of the layout with its strip
# against the same layout drawn without one, in um2
proc strip_area {prim params} {
    set p [drova::${prim}_check $params]
    set m [drova::mos_metrics [dict get $p device] [dict get $p w] [dict get $p l]]
    set areas {}
    foreach strip {1 0} {
        lassign [dict get [lindex [drova::${prim}_layout $p $m $strip] 2] outer] x0 y0 x1 y1
        lappend areas [expr {($x1 - $x0) * ($y1 - $y0) / 1e6}]
    }
    return [expr {[lindex $areas 0] - [lindex $areas 1]}]
}

# ---------------------------------------------------------------- table

proc main {} {
    global root out instances strips

    foreach {name devices} $instances {
        set gds [file join $root build cells $name.gds]
        if {![file exists $gds]} {
            error "$gds is missing, build it first with cells/$name.tcl"
        }
    }
    file mkdir $out

    set rows {}
    foreach {name devices} $instances {
        set own [gds_area [file join $root build cells $name.gds] $name]
        set kit 0.0
        set index 0
        foreach device $devices {
            incr index
            set cell ${name}_kit_$index
            draw_kit $cell {*}$device
            set kit [expr {$kit + [gds_area [file join $out $cell.gds] $cell]}]
        }
        set strip 0.0
        if {[dict exists $strips $name]} {
            set strip [strip_area {*}[dict get $strips $name]]
        }
        lappend rows [list $name [format %.4f $own] [format %.4f $kit] \
                          [format %.3f [expr {$own / $kit}]] [format %.4f $strip]]
    }

    set csv [open [file join $out areas.csv] w]
    puts $csv "cell,own_um2,kit_um2,ratio,strip_um2"
    foreach row $rows {
        puts $csv [join $row ,]
    }
    close $csv

    foreach row $rows {
        puts [format "%-14s %10s %10s %6s %9s" {*}$row]
    }
}

if {[catch main message]} {
    puts stderr "areas.tcl: $message"
    exit 1
}
quit -noprompt
