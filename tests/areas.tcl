# ---------------------------------------------------------------------------
# areas.tcl : pair_cc area in areas.csv against the sign-off figure
# ---------------------------------------------------------------------------

package require json

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases areas]
set limit 0.01

source [file join [file dirname [file normalize [info script]]] harness.tcl]

# ---------------------------------------------------------------- readers

# Every line is checked, not only the cell's own, so a file cut short fails.
proc csv_area {path cell} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set fh [open $path r]
    set lines [split [string trim [read $fh]] \n]
    close $fh

    set header [split [lindex $lines 0] ,]
    set column [lsearch -exact $header own_um2]
    if {[lindex $header 0] ne "cell" || $column < 0} {
        error "$path has no cell,own_um2 header"
    }

    set area ""
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "$path has a garbled line: $line"
        }
        foreach value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "$path has a garbled line: $line"
            }
        }
        if {[lindex $fields 0] eq $cell} {
            set area [lindex $fields $column]
        }
    }
    if {$area eq ""} {
        error "$path has no row for $cell"
    }
    return $area
}

proc figure {path key} {
    if {![file exists $path]} {
        error "$path is missing"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh

    if {[catch {json::json2dict $text} report]} {
        error "$path is not JSON: $report"
    }
    if {![dict exists $report figures $key]} {
        error "$path has no figure $key"
    }
    set value [dict get $report figures $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "$path gives $key as '$value'"
    }
    return $value
}

# ---------------------------------------------------------------- comparison

proc compare_area {csv report cell} {
    global limit
    set own    [csv_area $csv $cell]
    set signed [figure $report $cell.area_um2]
    set apart  [expr {abs($own - $signed) / $signed}]
    set text   [format "%s is %s um2 in %s and %s um2 in %s, %.2f %% apart" \
                    $cell $own [file tail $csv] $signed [file tail $report] [expr {100 * $apart}]]
    if {$apart > $limit} {
        error "$text, above the [expr {100 * $limit}] % limit"
    }
    return $text
}

# ---------------------------------------------------------------- cases

# A failing case must fail for its own reason, named by a word of the message.
proc expect {name want word csv report} {
    global cases
    set bad [catch {compare_area [file join $cases $csv] [file join $cases $report] pair_cc} message]
    if {$want eq "pass"} {
        result $name [expr {!$bad}] $message
    } elseif {!$bad} {
        result $name 0 "accepted, expected a failure about '$word': $message"
    } else {
        result $name [string match *$word* $message] "message lacks '$word': $message"
    }
}

expect "factor of 2"     fail  limit        double.csv   report.json
expect "0.5 % apart"     pass  {}           close.csv    report.json
expect "garbled line"    fail  garbled      garbled.csv  report.json
expect "missing figure"  fail  "no figure"  close.csv    report_no_figure.json
expect "missing csv"     fail  missing      no_such.csv  report.json

# ---------------------------------------------------------------- build

set csv    [file join $root build doc areas.csv]
set report [file join $root build signoff primitives report.json]
if {[catch {compare_area $csv $report pair_cc} message]} {
    result "pair_cc against sign-off" 0 $message
} else {
    puts $message
    result "pair_cc against sign-off" 1
}

finish
