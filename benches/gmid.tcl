# ---------------------------------------------------------------------------
# gmid.tcl : gm/Id tables from the sweep deck at every condition
# ---------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here gmid_tables.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh benches/gmid.tcl DECK FOLDER"
    exit 2
}
lassign $argv deck folder

# ---------------------------------------------------------------- runs

# Old tables go first, so that a failed run leaves none to be read.
file mkdir $folder
foreach path [glob -nocomplain -directory $folder *.tbl tables.list] {
    file delete $path
}

set runs {}
foreach point [gmid::conditions] {
    lappend runs [list [file join $folder runs [dict get $point name]] $deck $point 0 {} points]
}
set results [spice::run_all $runs 2]

# ---------------------------------------------------------------- tables

set sweeps [dict create]
foreach run $runs result $results {
    lassign $run run_folder deck point
    set sweep [gmid::read_sweep [file join $run_folder gmid.dat]]
    set printed [lindex [dict get $result points] end]
    if {[llength [dict get $sweep vgs]] != round($printed)} {
        error "$run_folder: gmid.dat holds [llength [dict get $sweep vgs]] points, ngspice swept $printed"
    }
    dict set sweeps [dict get $point name] $sweep
}

regexp {ngspice-\S+} [exec ngspice -v] version
set paths [gmid::write_all $folder $sweeps "make gmid, benches/gmid.tcl, $version"]

set channel [open [file join $folder tables.list] w]
foreach path $paths {
    puts $channel [file tail $path]
}
close $channel
puts "[llength $paths] tables written to $folder"
foreach hump $gmid::humps {
    puts $hump
}
