# ---------------------------------------------------------------------------
# conditions.tcl : named process, temperature and supply points
# ---------------------------------------------------------------------------

namespace eval conditions {}

# ---------------------------------------------------------------- locked corners

# The MOS part of the DDCC's locked corners; slow_hot and slow_hot_rlow
# differ only in the passive corner, which no deck run here holds.
proc conditions::locked {} {
    return {
        {name tt            process tt temp 27   vdd 1.80}
        {name slow_hot      process ss temp 125  vdd 1.62}
        {name fast_cold     process ff temp -40  vdd 1.98}
        {name slow_hot_rlow process ss temp 125  vdd 1.62}
        {name fast_hot_low  process ff temp 125  vdd 1.62}
    }
}

# ---------------------------------------------------------------- grids

proc conditions::point {process temp vdd} {
    if {![string is integer -strict $temp]} {
        error "temperature $temp is not a whole number of degrees"
    }
    set t [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    set v [string map {. v} [format %.2f $vdd]]
    return [list name ${process}_${t}_$v process $process temp $temp vdd $vdd]
}

# Both temperature ends at both supply ends, for each process given
proc conditions::ends {processes} {
    set points {}
    foreach process $processes {
        foreach temp {-40 125} {
            foreach vdd {1.62 1.98} {
                lappend points [point $process $temp $vdd]
            }
        }
    }
    return $points
}

# Every MOS condition that the DDCC's rows are judged at, with the typical
# point first: tt at 27 C and both supply ends, then every process at both
# temperature and supply ends. The locked corners all fall on this grid.
proc conditions::grid {} {
    set points [list [point tt 27 1.80] [point tt 27 1.62] [point tt 27 1.98]]
    return [concat $points [ends {tt ss ff sf fs}]]
}

proc conditions::find {points name} {
    foreach point $points {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    error "no condition named $name"
}
