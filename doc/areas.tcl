# ---------------------------------------------------------------------------
# areas.tcl : test instance areas against the kit device generators
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set out  [file join $root build doc]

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
    mirror         {{pfet_01v8_lvt {w 2.0  l 1.0 nf 4}} {pfet_01v8_lvt {w 2.0  l 1.0 nf 4}}
                    {pfet_01v8_lvt {w 2.0  l 1.0 nf 4}} {pfet_01v8_lvt {w 2.0  l 0.5 nf 4}}
                    {pfet_01v8_lvt {w 2.0  l 0.5 nf 4}} {pfet_01v8_lvt {w 2.0  l 0.5 nf 4}}}
    mirror_nmin    {{nfet_01v8     {w 0.42 l 0.15 nf 2}} {nfet_01v8    {w 0.42 l 0.15 nf 4}}}
    res_array      {{res_xhigh_po_0p69 {w 0.69 l 4.0 nx 4}} {res_xhigh_po_0p69 {w 0.69 l 4.0 nx 4}}}
    res_array_min  {{res_xhigh_po_0p35 {w 0.35 l 0.51 nx 3}} {res_xhigh_po_0p35 {w 0.35 l 0.51 nx 6}}}
    res_array_wide {{res_xhigh_po_5p73 {w 5.73 l 2.0 nx 2}} {res_xhigh_po_5p73 {w 5.73 l 2.0 nx 1}}}
    mim_array      {{cap_mim_m3_1 {w 4.0 l 4.0 nx 1}} {cap_mim_m3_1 {w 4.0 l 4.0 nx 2}}}
    mim_array_tall {{cap_mim_m3_1 {w 3.2 l 6.0 nx 4}} {cap_mim_m3_1 {w 3.2 l 6.0 nx 4}}}
    pnp_array      {{pnp_05v5_W0p68L0p68 {nx 1}} {pnp_05v5_W0p68L0p68 {nx 8}}}
    pnp_array_wide {{pnp_05v5_W3p40L3p40 {nx 2}} {pnp_05v5_W3p40L3p40 {nx 2}}}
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

# ---------------------------------------------------------------- table

proc main {} {
    global root out instances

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
        lappend rows [list $name [format %.4f $own] [format %.4f $kit] \
                          [format %.3f [expr {$own / $kit}]]]
    }

    set csv [open [file join $out areas.csv] w]
    puts $csv "cell,own_um2,kit_um2,ratio"
    foreach row $rows {
        puts $csv [join $row ,]
    }
    close $csv

    foreach row $rows {
        puts [format "%-14s %10s %10s %6s" {*}$row]
    }
}

if {[catch main message]} {
    puts stderr "areas.tcl: $message"
    exit 1
}
quit -noprompt
