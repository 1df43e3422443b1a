# ---------------------------------------------------------------------------
# harness.tcl : pass and fail counting for the Tcl tests
# ---------------------------------------------------------------------------

set passed 0
set failed 0
set missed 0

proc result {name ok {why ""}} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $why"
    }
}

# A case known to fail is printed and counted apart, and fails CI only
# once it passes, so that the list of misses is kept current.
proc listed_miss {name ok} {
    global missed
    if {$ok} {
        result $name 0 "listed as a miss but passes; take it off the list"
    } else {
        incr missed
        puts "MISS $name"
    }
}

# Closing lines in the form CI reads, and the exit status that goes with them
proc finish {} {
    global passed failed missed
    puts "$missed listed misses"
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
