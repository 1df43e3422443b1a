# ---------------------------------------------------------------------------
# spice.tcl : ngspice runs of own decks at named conditions
# ---------------------------------------------------------------------------

namespace eval spice {
    variable timeout 1800
    variable error_pattern {(?i)^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file|too (few|many) parameters for subcircuit|singular matrix|gmin stepping failed.*\n.*source stepping failed}
}

# ---------------------------------------------------------------- header

# Models as sign-off loads them: the combined library's section for the
# process, its mismatch twin when a seed is drawn. Only MOS decks run here,
# so no passive corner is swapped in, and a deck that holds one is refused.
proc spice::header {condition {seed 0}} {
    foreach key {process temp vdd} {
        if {![dict exists $condition $key]} {
            error "condition [dict get $condition name] has no $key"
        }
    }
    set process [dict get $condition process]
    if {$process ni {tt ss ff sf fs}} {
        error "condition [dict get $condition name]: unknown process $process"
    }
    if {![string is integer -strict $seed] || $seed < 0} {
        error "seed $seed is not a count"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "model library $library is not readable"
    }
    set section [expr {$seed > 0 ? "${process}_mm" : $process}]
    return [join [list \
        ".lib $library $section" \
        ".option seed=[expr {max($seed, 1)}]" \
        ".temp [dict get $condition temp]" \
        ".param vdd=[dict get $condition vdd]"] \n]
}

# ---------------------------------------------------------------- deck

# The deck's title line stays first; the header and the cell netlists follow.
proc spice::deck {bench condition seed includes} {
    if {![file readable $bench]} {
        error "bench deck $bench is not readable"
    }
    set text [read [set channel [open $bench]]]
    close $channel
    if {[regexp -line -nocase {^\s*x\S*\s.*\ssky130_fd_pr__(res|cap)_} $text]} {
        error "$bench holds a resistor or capacitor, whose corner these runs do not set"
    }
    if {[regexp -line -nocase {^\s*\.lib\s} $text]} {
        error "$bench loads a model library of its own"
    }
    set lines [split $text \n]
    set body [list [lindex $lines 0] [header $condition $seed]]
    foreach netlist $includes {
        if {![file readable $netlist]} {
            error "netlist $netlist is not readable"
        }
        lappend body ".include [file normalize $netlist]"
    }
    return [join [concat $body [lrange $lines 1 end]] \n]
}

# ---------------------------------------------------------------- figures

# Every expected name must be printed as "name = number", at least once.
# Any ngspice error or a value that is not a number voids the run.
proc spice::figures {log expected} {
    if {[regexp -line $spice::error_pattern $log line]} {
        error "ngspice failed: [string trim $line]"
    }
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]
                && $name in $expected} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict lappend found $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $found $name]} {
            error "figure $name was not printed"
        }
    }
    return $found
}

# ---------------------------------------------------------------- runs

proc spice::start {folder bench condition seed includes} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set channel [open [file join $folder run.sp] w]
    puts $channel [deck $bench $condition $seed $includes]
    puts $channel ".end"
    close $channel
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]
    set command [list timeout $spice::timeout ngspice -b run.sp]
    set here [pwd]
    cd $folder
    try {
        set pipe [open "|$command 2>@1" r]
    } finally {
        cd $here
    }
    return $pipe
}

# Runs a list of jobs, each {folder bench condition seed includes expected},
# at most "jobs" at once, and returns their figures in the same order. Every
# run is waited for, and the first failure is raised after the last one ends.
proc spice::run_all {runs {jobs 2}} {
    set results [lrepeat [llength $runs] {}]
    set failures {}
    set active [dict create]
    set next 0
    while {$next < [llength $runs] || [dict size $active] > 0} {
        while {$next < [llength $runs] && [dict size $active] < $jobs} {
            lassign [lindex $runs $next] folder bench condition seed includes expected
            if {[catch {start $folder $bench $condition $seed $includes} pipe]} {
                lappend failures "$folder: $pipe"
            } else {
                dict set active $pipe [list $next $folder $expected]
            }
            incr next
        }
        if {[dict size $active] == 0} {
            continue
        }
        set pipe [lindex [dict keys $active] 0]
        lassign [dict get $active $pipe] index folder expected
        set log [read $pipe]
        set status [catch {close $pipe} message]
        dict unset active $pipe
        set channel [open [file join $folder run.log] w]
        puts -nonewline $channel $log
        close $channel
        if {$status} {
            lappend failures "$folder: ngspice ended with an error ([lindex [split $message \n] end])"
        } elseif {[catch {figures $log $expected} found]} {
            lappend failures "$folder: $found"
        } else {
            lset results $index $found
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $results
}
