# ---------------------------------------------------------------------------
# xref.tcl : characterises the bias reference, writes its factor table
# ---------------------------------------------------------------------------
# tclsh benches/xref.tcl ?jobs?   (from the repository's root)

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here conditions.tcl]
source [file join $here xref_figures.tcl]

set jobs    [expr {$argc > 0 ? [lindex $argv 0] : 2}]
set out     build/xref
set runs    build/xref/runs
set dc      build/benches/xref_dc.spice
set ramp    build/benches/xref_ramp.spice
set netlist build/netlists/ddcc_xref.spice
set samples 30

file delete -force $runs
file mkdir $runs

# ---------------------------------------------------------------- runs

set grid [conditions::grid]
set ends {}
foreach point [conditions::ends {tt ss ff sf fs}] {
    if {[dict get $point vdd] == 1.62} {
        lappend ends $point
    }
}

set list {}
foreach point $grid {
    lappend list [list $runs/dc_[dict get $point name] $dc $point 0 {} $xref::dc_names]
}
foreach point $ends {
    lappend list [list $runs/ramp_[dict get $point name] $ramp $point 0 {} $xref::ramp_names]
}
set typical [conditions::find $grid tt_27_1v80]
for {set seed 1} {$seed <= $samples} {incr seed} {
    lappend list [list $runs/mc_$seed $dc $typical $seed {} $xref::dc_names]
}

set results [spice::run_all $list $jobs]

# ---------------------------------------------------------------- tables

set count  [llength $grid]
set dc_results   [lrange $results 0 [expr {$count - 1}]]
set ramp_results [lrange $results $count [expr {$count + [llength $ends] - 1}]]
set mc_results   [lrange $results [expr {$count + [llength $ends]}] end]

set rows    [xref::dc_rows $grid $dc_results]
set settles [xref::ramp_rows $ends $ramp_results]
set spread  [xref::mismatch $mc_results]
set area    [xref::gate_area $netlist]

xref::write_factors $out/factors.tbl $rows
set channel [open $out/report.txt w]
puts $channel [xref::report $rows $settles $spread $area]
close $channel
puts [xref::report $rows $settles $spread $area]
