# ---------------------------------------------------------------------------
# harness.tcl : pass and fail counting for the Tcl tests
# ---------------------------------------------------------------------------

set passed 0
set failed 0
set missed {}

proc result {name ok {why ""}} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $why"
    }
}

# A case known to fail, kept in with its reason. It is printed and counted
# apart while it fails, and fails the run once it passes, so that the list
# of misses stays true.
proc listed_miss {name ok reason {why ""}} {
    global failed missed
    if {$ok} {
        incr failed
        puts "FAIL $name: listed as a miss ($reason) but now passes; take it off the list"
    } else {
        lappend missed $name
        puts "MISS $name: $reason${why}"
    }
}

# A value within a relative tolerance of the one wanted
proc within {value want {tolerance 1e-9}} {
    return [expr {abs($value - $want) <= $tolerance * max(abs($want), 1e-30)}]
}

# Closing line in the form CI reads, and the exit status that goes with it
proc finish {} {
    global passed failed missed
    puts "[llength $missed] listed misses"
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
