# ---------------------------------------------------------------------------
# xref_figures.tcl : bias reference figures, factor table and report
# ---------------------------------------------------------------------------

namespace eval xref {
    variable dc_names   {inb ipb idd inb_low inb_high}
    variable ramp_names {settle_fast_us ratio_fast settle_slow_us ratio_slow}

    # Factors that the DDCC's studies scaled their bias by (architecture
    # section 4.3), against tt at 27 C, at either supply end
    variable plan {ss_125 1.128 ff_125 1.372 ff_m40 0.860}

    # Time left after the end of each ramp, as the ramp bench runs it
    variable ramp_window {fast 100.0 slow 100.0}
}

# ---------------------------------------------------------------- rows

# One row per condition: the NB and PB rail currents in uA per 4/4 unit,
# their factors against tt at 27 C and 1.8 V, the supply current and the
# rail current from both starts.
proc xref::dc_rows {points results} {
    if {[llength $points] != [llength $results] || [llength $points] == 0} {
        error "dc results do not match the conditions"
    }
    set typical {}
    foreach point $points result $results {
        if {[dict get $point name] eq "tt_27_1v80"} {
            set typical $result
        }
    }
    if {$typical eq {}} {
        error "no result at tt_27_1v80 to take factors against"
    }
    set rows {}
    foreach point $points result $results {
        foreach name $xref::dc_names {
            set $name [lindex [dict get $result $name] 0]
        }
        lappend rows [dict create \
            name      [dict get $point name] \
            process   [dict get $point process] \
            temp      [dict get $point temp] \
            vdd       [dict get $point vdd] \
            inb       $inb \
            ipb       $ipb \
            nb_factor [expr {$inb / [lindex [dict get $typical inb] 0]}] \
            pb_factor [expr {$ipb / [lindex [dict get $typical ipb] 0]}] \
            idd       $idd \
            states    [expr {max(abs($inb_low / $inb - 1), abs($inb_high / $inb - 1))}]]
    }
    return $rows
}

# A ramp has settled when its final rail current is within 1 % of the
# static one and the time it gives ends before the run does.
proc xref::ramp_rows {points results} {
    if {[llength $points] != [llength $results] || [llength $points] == 0} {
        error "ramp results do not match the conditions"
    }
    set rows {}
    foreach point $points result $results {
        set row [dict create name [dict get $point name]]
        foreach speed {fast slow} {
            set settle [lindex [dict get $result settle_${speed}_us] 0]
            set ratio  [lindex [dict get $result ratio_$speed] 0]
            set window [dict get $xref::ramp_window $speed]
            dict set row $speed $settle
            dict set row ${speed}_settled [expr {abs($ratio - 1) <= 0.01 && $settle < 0.99 * $window}]
        }
        lappend rows $row
    }
    return $rows
}

# ---------------------------------------------------------------- statistics

proc xref::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a sigma needs two values or more"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($sum / ($count - 1))}]]
}

# Relative sigma of each rail over the mismatch samples, in percent
proc xref::mismatch {results} {
    set spread {}
    foreach name {inb ipb idd} {
        set values {}
        foreach result $results {
            lappend values [lindex [dict get $result $name] 0]
        }
        lassign [sigma $values] mean sigma
        dict set spread $name [list $mean [expr {100 * $sigma / $mean}] \
            [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
    }
    dict set spread samples [llength $results]
    return $spread
}

# ---------------------------------------------------------------- picks

# The row with the greatest value of a key
proc xref::greatest {rows key} {
    if {[llength $rows] == 0} {
        error "no rows to pick from"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row $key] > [dict get $best $key]} {
            set best $row
        }
    }
    return $best
}

# Each plan point at each supply end for both rails: the condition, the
# rail, the measured and the plan's factor and the deviation in percent,
# worst first
proc xref::plan_deviations {rows} {
    set found {}
    foreach {prefix factor} $xref::plan {
        set seen 0
        foreach row $rows {
            if {![string match ${prefix}_* [dict get $row name]]} {
                continue
            }
            foreach rail {nb pb} {
                set measured [dict get $row ${rail}_factor]
                lappend found [list [dict get $row name] [string toupper $rail] $measured $factor \
                    [expr {100 * ($measured / $factor - 1)}]]
            }
            incr seen
        }
        if {$seen == 0} {
            error "no condition for the plan point $prefix"
        }
    }
    return [lsort -decreasing -command {apply {{a b} {
        set x [expr {abs([lindex $a 4])}]
        set y [expr {abs([lindex $b 4])}]
        expr {$x < $y ? -1 : $x > $y}
    }}} $found]
}

# The largest move of either rail from 1.62 to 1.98 V at one process and
# temperature, as {process_temp rail percent}
proc xref::supply_dependence {rows} {
    set low [dict create]
    foreach row $rows {
        if {[dict get $row vdd] == 1.62} {
            dict set low [dict get $row process]_[dict get $row temp] $row
        }
    }
    set worst {}
    foreach row $rows {
        set key [dict get $row process]_[dict get $row temp]
        if {[dict get $row vdd] != 1.98 || ![dict exists $low $key]} {
            continue
        }
        foreach rail {nb pb} {
            set move [expr {100 * abs([dict get $row ${rail}_factor] / [dict get $low $key ${rail}_factor] - 1)}]
            if {$worst eq {} || $move > [lindex $worst 2]} {
                set worst [list $key [string toupper $rail] $move]
            }
        }
    }
    if {$worst eq {}} {
        error "no process and temperature at both supply ends"
    }
    return $worst
}

# ---------------------------------------------------------------- gate area

# Sum of W times L over the devices of a netlist, in um2
proc xref::gate_area {netlist} {
    if {![file readable $netlist]} {
        error "netlist $netlist is not readable"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set area 0.0
    set devices 0
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s.*\ssky130_fd_pr__[np]fet_\S+\s(.*)$} $line -> params]} {
            continue
        }
        if {![regexp -nocase {(?:^|\s)W=([0-9.eE+-]+)} $params -> width]
                || ![regexp -nocase {(?:^|\s)L=([0-9.eE+-]+)} $params -> length]} {
            error "device line without W or L: $line"
        }
        if {[regexp -nocase {(?:^|\s)m=([0-9]+)} $params -> multiplier] && $multiplier != 1} {
            error "device line with a multiplier: $line"
        }
        set area [expr {$area + $width * $length}]
        incr devices
    }
    if {$devices == 0} {
        error "no MOS device in $netlist"
    }
    return $area
}

# ---------------------------------------------------------------- factor table

proc xref::write_factors {path rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel "# factors.tbl : bias reference rail currents against tt, 27 C, 1.8 V"
    puts $channel "# generated by benches/xref.tcl"
    puts $channel [format "%-14s %-7s %6s %5s %9s %9s %8s" \
        condition process temp vdd nb_factor pb_factor idd_ua]
    foreach row $rows {
        puts $channel [format "%-14s %-7s %6s %5.2f %9.4f %9.4f %8.3f" \
            [dict get $row name] [dict get $row process] [dict get $row temp] \
            [dict get $row vdd] [dict get $row nb_factor] [dict get $row pb_factor] \
            [dict get $row idd]]
    }
    close $channel
}

# Rows of a factor table, refusing a missing file, a garbled line or a
# condition asked for but not there
proc xref::read_factors {path {wanted {}}} {
    if {![file readable $path]} {
        error "factor table $path is not readable"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows [dict create]
    set header 0
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        if {!$header} {
            if {[lindex $line 0] ne "condition" || [llength $line] != 7} {
                error "$path line $number: header expected"
            }
            set header 1
            continue
        }
        if {[llength $line] != 7} {
            error "$path line $number: seven columns expected"
        }
        lassign $line name process temp vdd nb pb idd
        foreach value [list $temp $vdd $nb $pb $idd] {
            if {![string is double -strict $value]} {
                error "$path line $number: $value is not a number"
            }
        }
        if {[dict exists $rows $name]} {
            error "$path line $number: $name repeated"
        }
        dict set rows $name [dict create process $process temp $temp vdd $vdd \
            nb_factor $nb pb_factor $pb idd $idd]
    }
    if {!$header || [dict size $rows] == 0} {
        error "factor table $path holds no rows"
    }
    foreach name $wanted {
        if {![dict exists $rows $name]} {
            error "factor table $path has no condition $name"
        }
    }
    return $rows
}

# ---------------------------------------------------------------- report

proc xref::report {rows settles spread area} {
    set lines {}
    lappend lines "condition       NB uA  NB factor  PB factor  supply uA  starts"
    foreach row $rows {
        lappend lines [format "%-14s %6.3f %10.4f %10.4f %10.3f  %.1e" \
            [dict get $row name] [dict get $row inb] [dict get $row nb_factor] \
            [dict get $row pb_factor] [dict get $row idd] [dict get $row states]]
    }
    lappend lines ""
    lappend lines "condition      fast ramp us  slow ramp us"
    foreach row $settles {
        set cells {}
        foreach speed {fast slow} {
            lappend cells [expr {[dict get $row ${speed}_settled]
                ? [format %.2f [dict get $row $speed]] : "not settled"}]
        }
        lappend lines [format "%-14s %12s %13s" [dict get $row name] {*}$cells]
    }
    lappend lines ""
    foreach {name label} {inb "NB rail" ipb "PB rail" idd "supply"} {
        lassign [dict get $spread $name] mean sigma least most
        lappend lines [format "mismatch %-8s mean %.4f  sigma %.2f %%  range %.4f to %.4f  (%d samples)" \
            $label $mean $sigma $least $most [dict get $spread samples]]
    }
    lappend lines ""
    set most [greatest $rows idd]
    lappend lines [format "largest supply current  %.3f uA at %s" [dict get $most idd] [dict get $most name]]
    set slowest {}
    foreach row $settles {
        foreach speed {fast slow} {
            lappend slowest [dict create name "[dict get $row name] $speed" settle [dict get $row $speed]]
        }
    }
    set slow [greatest $slowest settle]
    lappend lines [format "slowest start           %.2f us at %s" [dict get $slow settle] [dict get $slow name]]
    set dependence [supply_dependence $rows]
    lappend lines [format "largest supply move     %.1f %% at %s, %s rail (1.62 to 1.98 V)" \
        [lindex $dependence 2] [lindex $dependence 0] [lindex $dependence 1]]
    set worst [greatest $rows states]
    lappend lines [format "largest start spread    %.1e at %s" [dict get $worst states] [dict get $worst name]]
    lassign [lindex [plan_deviations $rows] 0] name rail measured planned deviation
    lappend lines [format "largest plan deviation  %+.1f %% at %s, %s rail (%.3f against %.3f)" \
        $deviation $name $rail $measured $planned]
    lappend lines [format "gate area               %.1f um2" $area]
    return [join $lines \n]
}

# ---------------------------------------------------------------- targets

namespace eval xref {
    variable limits {supply_ua 6.0 spread 1e-3 sigma_pct 5.0 plan_pct 10.0 area_um2 250.0}
}

# The plan's figures judged from a report's text, each as {name ok figure};
# a figure missing from the text is an error.
proc xref::targets {report} {
    set patterns {
        supply   {largest supply current\s+([0-9.eE+-]+) uA}
        spread   {largest start spread\s+([0-9.eE+-]+) }
        nb_sigma {mismatch NB rail\s+mean \S+\s+sigma ([0-9.]+) %}
        pb_sigma {mismatch PB rail\s+mean \S+\s+sigma ([0-9.]+) %}
        plan     {largest plan deviation\s+([-+0-9.]+) %}
        area     {gate area\s+([0-9.]+) um2}
    }
    foreach {name pattern} $patterns {
        if {![regexp -line $pattern $report -> value] || ![string is double -strict $value]} {
            error "report has no figure for $name"
        }
        set figure($name) $value
    }
    set settled [expr {![string match "*not settled*" $report]}]
    set limit $xref::limits
    return [list \
        [list supply   [expr {$figure(supply) <= [dict get $limit supply_ua]}] "$figure(supply) uA"] \
        [list starts   [expr {$figure(spread) <= [dict get $limit spread]}] $figure(spread)] \
        [list ramps    $settled [expr {$settled ? "all settled" : "not settled"}]] \
        [list nb_sigma [expr {$figure(nb_sigma) <= [dict get $limit sigma_pct]}] "$figure(nb_sigma) %"] \
        [list pb_sigma [expr {$figure(pb_sigma) <= [dict get $limit sigma_pct]}] "$figure(pb_sigma) %"] \
        [list plan     [expr {abs($figure(plan)) <= [dict get $limit plan_pct]}] "$figure(plan) %"] \
        [list area     [expr {$figure(area) <= [dict get $limit area_um2]}] "$figure(area) um2"]]
}
