# ---------------------------------------------------------------------------
# harness.tcl : pass and fail counting for the Tcl tests
# ---------------------------------------------------------------------------

set passed 0
set failed 0

proc result {name ok {why ""}} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $why"
    }
}

# Closing line in the form CI reads, and the exit status that goes with it
proc finish {} {
    global passed failed
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
