# ---------------------------------------------------------------------------
# gmid_tables.tcl : gm/Id tables of the kit's MOS devices
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] conditions.tcl]

namespace eval gmid {
    variable root       [file dirname [file dirname [file normalize [info script]]]]
    variable folder     [file join $root build gmid]
    variable devices    {nfet_01v8_lvt pfet_01v8_lvt nfet_01v8 pfet_01v8}
    variable columns    {l gm_id id_w gds_id cgg_w vgs}
    variable units      {um 1/V A/um 1/V F/um V}
    variable keys       {device condition process temp vdd vds w nf lengths generated}
    variable quantities {l w id gm gds cgg cgso cgdo}

    # gm/Id grid of every table, in 1/V
    variable grid_low  3.0
    variable grid_high 28.0
    variable grid_step 0.5

    # Largest fall of gm/Id, in 1/V, taken as noise on a flat curve
    variable noise 0.01

    # Where the last tabulation stopped at a hump, and every such stop
    variable cut   {}
    variable humps {}

    variable cache [dict create]
}

# ---------------------------------------------------------------- devices and conditions

proc gmid::lengths {device} {
    variable devices
    if {$device ni $devices} {
        error "no gm/Id tables are made for device $device"
    }
    if {$device eq "pfet_01v8_lvt"} {
        return {0.35 0.5 1 2 4 8}
    }
    return {0.15 0.5 1 2 4 8}
}

# The locked corners' MOS points and both ends of ss and ff, each named by
# its grid name and listed once. slow_hot and slow_hot_rlow share a table.
proc gmid::conditions {} {
    set points {}
    set names {}
    set wanted {}
    foreach corner [conditions::locked] {
        lappend wanted [conditions::point [dict get $corner process] \
            [dict get $corner temp] [dict get $corner vdd]]
    }
    foreach point [concat $wanted [conditions::ends {ss ff}]] {
        if {[dict get $point name] ni $names} {
            lappend names [dict get $point name]
            lappend points $point
        }
    }
    return $points
}

# A locked corner's name or a grid name, to the grid point that holds its table
proc gmid::condition {name} {
    foreach corner [conditions::locked] {
        if {[dict get $corner name] eq $name} {
            return [conditions::point [dict get $corner process] \
                [dict get $corner temp] [dict get $corner vdd]]
        }
    }
    foreach point [conditions] {
        if {[dict get $point name] eq $name} {
            return $point
        }
    }
    error "no gm/Id tables are made at condition $name"
}

proc gmid::path {device condition} {
    variable folder
    set name [dict get [condition $condition] name]
    return [file join $folder $device.$name.tbl]
}

# ---------------------------------------------------------------- numbers

proc gmid::number {value} {
    return [expr {[string is double -strict $value] && $value == $value
        && abs($value) < 1e300}]
}

# The numbers of one line of a sweep or a table, refusing a wrong count
# or a value that is not a number
proc gmid::fields {kind path number line count} {
    set values [regexp -all -inline {\S+} $line]
    if {[llength $values] != $count} {
        error "$kind $path line $number is garbled: [llength $values] fields, not $count"
    }
    foreach value $values {
        if {![number $value]} {
            error "$kind $path line $number is garbled: $value is not a number"
        }
    }
    return $values
}

# ---------------------------------------------------------------- sweep reader

# Columns of wrdata with wr_singlescale and wr_vecnames: the swept gate
# voltage, then one column per device quantity, named as ngspice saves it.
proc gmid::read_sweep {path} {
    variable quantities
    if {![file readable $path]} {
        error "sweep $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "v-sweep"} {
        error "sweep $path has no v-sweep column first"
    }
    set fields {}
    set instances [dict create]
    foreach name [lrange $names 1 end] {
        if {![regexp {^@m\.xm(\w+)_(\d+)\.msky130_fd_pr__(\w+)\[(\w+)\]$} $name \
                -> device index model quantity]
                || $device ne $model || $quantity ni $quantities} {
            error "sweep $path has an unknown column $name"
        }
        if {[dict exists $instances $device $index $quantity]} {
            error "sweep $path has column $name twice"
        }
        dict set instances $device $index $quantity {}
        lappend fields [list $device $index $quantity]
    }

    set vgs {}
    set table {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [fields sweep $path $number $line [llength $names]]
        lappend vgs [lindex $values 0]
        lappend table [lrange $values 1 end]
    }
    if {[llength $vgs] < 2} {
        error "sweep $path holds fewer than two points"
    }
    set position 0
    foreach field $fields {
        dict set instances {*}$field [lmap row $table {lindex $row $position}]
        incr position
    }

    # Each instance by its drawn length, in um
    set sweep [dict create vgs $vgs devices [dict create]]
    dict for {device indices} $instances {
        dict for {index values} $indices {
            foreach quantity $quantities {
                if {![dict exists $values $quantity]} {
                    error "sweep $path has no $quantity of ${device}_$index"
                }
            }
            set length [constant $path ${device}_$index [dict get $values l]]
            set width  [constant $path ${device}_$index [dict get $values w]]
            set key [format %g [expr {round($length * 1e9) / 1000.0}]]
            if {[dict exists $sweep devices $device $key]} {
                error "sweep $path has $device at L $key twice"
            }
            dict set values w_um [expr {$width * 1e6}]
            dict set sweep devices $device $key $values
        }
    }
    return $sweep
}

proc gmid::constant {path instance values} {
    set first [lindex $values 0]
    foreach value $values {
        if {$value != $first} {
            error "sweep $path: the size of $instance changes along the sweep"
        }
    }
    return $first
}

# ---------------------------------------------------------------- tabulation

# Rows of one device and length on the gm/Id grid. The sweep is walked
# down from vdd and ends where gm/Id falls again by more than the noise
# figure. The pfet_01v8 models have a hump in weak inversion, above which
# a gm/Id would have more than one Vgs. A smaller fall is the solver's
# noise on a flat curve and is stepped over. Vgs and the ratios are
# interpolated linearly in gm/Id, and Id/W on a log scale, which is exact
# in weak inversion.
proc gmid::tabulate {sweep device length} {
    variable grid_low
    variable grid_high
    variable grid_step
    variable noise
    variable cut
    set cut {}
    set key [format %g $length]
    if {![dict exists $sweep devices $device $key]} {
        error "sweep has no $device at L $key"
    }
    set values [dict get $sweep devices $device $key]
    set width  [dict get $values w_um]

    set points {}
    foreach vgs [dict get $sweep vgs] id [dict get $values id] gm [dict get $values gm] \
            gds [dict get $values gds] cgg [dict get $values cgg] \
            cgso [dict get $values cgso] cgdo [dict get $values cgdo] {
        set id [expr {abs($id)}]
        if {$id <= 0} {
            error "$device at L $key carries no current at Vgs $vgs"
        }
        set capacitance [expr {$cgg + $cgso + $cgdo}]
        if {$capacitance <= 0} {
            error "$device at L $key has no gate capacitance at Vgs $vgs"
        }
        lappend points [list [expr {abs($gm) / $id}] [expr {log($id / $width)}] \
            [expr {abs($gds) / $id}] [expr {$capacitance / $width}] [expr {abs($vgs)}]]
    }

    # Rising branch, from vdd down
    set branch [list [lindex $points end]]
    for {set index [expr {[llength $points] - 2}]} {$index >= 0} {incr index -1} {
        set point [lindex $points $index]
        set top [lindex $branch end 0]
        if {[lindex $point 0] > $top} {
            lappend branch $point
        } elseif {$top - [lindex $point 0] > $noise} {
            set cut [format "%s L %s: rows end at gm/Id %.2f (Vgs %.3f V), where gm/Id falls again" \
                $device $key $top [lindex $branch end 4]]
            break
        }
    }
    if {[llength $branch] < 2} {
        error "gm/Id of $device at L $key does not rise from vdd down"
    }

    set rows {}
    set steps [expr {round(($grid_high - $grid_low) / $grid_step)}]
    set index 0
    for {set step 0} {$step <= $steps} {incr step} {
        set target [expr {$grid_low + $step * $grid_step}]
        if {$target < [lindex $branch 0 0] || $target > [lindex $branch end 0]} {
            continue
        }
        while {[lindex $branch $index+1 0] < $target} {
            incr index
        }
        lassign [lindex $branch $index] low_gm_id low_log low_gds low_cgg low_vgs
        lassign [lindex $branch $index+1] high_gm_id high_log high_gds high_cgg high_vgs
        set t [expr {($target - $low_gm_id) / ($high_gm_id - $low_gm_id)}]
        lappend rows [list $key $target \
            [expr {exp($low_log + $t * ($high_log - $low_log))}] \
            [expr {$low_gds + $t * ($high_gds - $low_gds)}] \
            [expr {$low_cgg + $t * ($high_cgg - $low_cgg)}] \
            [expr {$low_vgs + $t * ($high_vgs - $low_vgs)}]]
    }
    if {[llength $rows] == 0} {
        error "gm/Id of $device at L $key never meets the grid"
    }
    return $rows
}

# ---------------------------------------------------------------- writer

proc gmid::write {path header rows} {
    variable keys
    variable columns
    variable units
    foreach key $keys {
        if {![dict exists $header $key]} {
            error "table header has no $key"
        }
    }
    foreach key [dict keys $header] {
        if {$key ni $keys} {
            error "table header has an unknown key $key"
        }
    }
    set text {}
    foreach key $keys {
        append text [format "# %-10s %s\n" $key [dict get $header $key]]
    }
    append text [format "# %-10s %s\n" columns $columns]
    append text [format "# %-10s %s\n" units $units]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "table row has [llength $row] values, not [llength $columns]: $row"
        }
        foreach value $row {
            if {![number $value]} {
                error "table row holds $value, which is not a number: $row"
            }
        }
        lassign $row length gm_id id_w gds_id cgg_w vgs
        append text [format "%-6g %6.2f %14.6e %14.6e %14.6e %9.5f\n" \
            $length $gm_id $id_w $gds_id $cgg_w $vgs]
    }

    # A run cut short leaves no table behind.
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

# Every table of every device at every condition, from sweeps given as a
# dictionary of condition name to read_sweep result
proc gmid::write_all {folder sweeps generated} {
    variable devices
    variable cut
    variable humps
    set humps {}
    foreach point [conditions] {
        if {![dict exists $sweeps [dict get $point name]]} {
            error "no sweep at condition [dict get $point name]"
        }
    }
    set paths {}
    foreach point [conditions] {
        set name  [dict get $point name]
        set sweep [dict get $sweeps $name]
        foreach device $devices {
            set rows {}
            set widths {}
            foreach length [lengths $device] {
                lappend rows {*}[tabulate $sweep $device $length]
                if {$cut ne ""} {
                    lappend humps "$name $cut"
                }
                lappend widths [dict get $sweep devices $device [format %g $length] w_um]
            }
            if {[llength [lsort -unique -real $widths]] != 1} {
                error "$device has more than one width in the sweep at $name"
            }
            set vdd [dict get $point vdd]
            set header [dict create \
                device    $device \
                condition $name \
                process   [dict get $point process] \
                temp      [dict get $point temp] \
                vdd       [format %.2f $vdd] \
                vds       [format %.2f [expr {$vdd / 2.0}]] \
                w         [format %g [lindex $widths 0]] \
                nf        1 \
                lengths   [lengths $device] \
                generated $generated]
            set path [file join $folder $device.$name.tbl]
            write $path $header $rows
            lappend paths $path
        }
    }
    return $paths
}

# ---------------------------------------------------------------- reader

proc gmid::read {path} {
    variable keys
    variable columns
    variable units
    if {![file readable $path]} {
        error "table $path is missing"
    }
    set channel [open $path r]
    set lines [split [string trimright [::read $channel] \n] \n]
    close $channel

    set header [dict create]
    set rows [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^#\s*(\w+)\s+(.*?)\s*$} $line -> key value]} {
            if {$key ni [concat $keys columns units] || [dict exists $header $key]} {
                error "table $path line $number is garbled: $line"
            }
            dict set header $key $value
            continue
        }
        set values [fields table $path $number $line [llength $columns]]
        if {[lindex $values 2] <= 0 || [lindex $values 4] <= 0} {
            error "table $path line $number is garbled: Id/W and Cgg/W must be positive"
        }
        dict lappend rows [format %g [lindex $values 0]] $values
    }

    foreach key [concat $keys columns units] {
        if {![dict exists $header $key]} {
            error "table $path has no $key in its header"
        }
    }
    if {[dict get $header columns] ne $columns || [dict get $header units] ne $units} {
        error "table $path has columns [dict get $header columns], not $columns"
    }
    set lengths [lmap length [dict get $header lengths] {format %g $length}]
    dict for {length list} $rows {
        if {$length ni $lengths} {
            error "table $path has rows at L $length, which its header does not list"
        }
        set previous -1
        foreach row $list {
            if {[lindex $row 1] <= $previous} {
                error "table $path: gm/Id at L $length does not rise from row to row"
            }
            set previous [lindex $row 1]
        }
    }
    foreach length $lengths {
        if {![dict exists $rows $length]} {
            error "table $path has no rows at L $length"
        }
    }
    return [dict create header $header rows $rows]
}

# ---------------------------------------------------------------- lookup

# A table is read once and checked against the device and condition asked
# for, so that a file copied under another name is refused.
proc gmid::table {device condition} {
    variable cache
    set point [condition $condition]
    lengths $device
    set path [path $device $condition]
    if {![dict exists $cache $path]} {
        set table [read $path]
        set header [dict get $table header]
        if {[dict get $header device] ne $device} {
            error "table $path holds [dict get $header device], not $device"
        }
        if {[dict get $header condition] ne [dict get $point name]} {
            error "table $path holds condition [dict get $header condition], not [dict get $point name]"
        }
        foreach key {process temp vdd} {
            if {[dict get $header $key] != [dict get $point $key]} {
                error "table $path has $key [dict get $header $key], not [dict get $point $key] of [dict get $point name]"
            }
        }
        dict set cache $path $table
    }
    return [dict get $cache $path]
}

proc gmid::forget {} {
    variable cache
    set cache [dict create]
}

# One column at a gm/Id between the grid points, for a length of the table
proc gmid::lookup {device condition length gm_id column} {
    variable columns
    set position [lsearch -exact $columns $column]
    if {$position < 1} {
        error "no column $column; the columns are [lrange $columns 1 end]"
    }
    if {![number $length] || ![number $gm_id]} {
        error "length $length and gm/Id $gm_id must be numbers"
    }
    set table [table $device $condition]
    set key [format %g $length]
    if {![dict exists $table rows $key]} {
        error "no L $length in the $device table at $condition; it holds [dict keys [dict get $table rows]]"
    }
    set rows [dict get $table rows $key]
    set low  [lindex $rows 0 1]
    set high [lindex $rows end 1]
    if {$gm_id < $low || $gm_id > $high} {
        error "gm/Id $gm_id of $device at L $length and $condition is outside the table ($low to $high)"
    }

    set upper 0
    while {[lindex $rows $upper 1] < $gm_id} {
        incr upper
    }
    if {[lindex $rows $upper 1] == $gm_id} {
        return [lindex $rows $upper $position]
    }
    set below [lindex $rows $upper-1]
    set above [lindex $rows $upper]
    set t [expr {($gm_id - [lindex $below 1]) / ([lindex $above 1] - [lindex $below 1])}]
    set first [lindex $below $position]
    set last  [lindex $above $position]
    if {$column eq "id_w"} {
        return [expr {exp(log($first) + $t * (log($last) - log($first)))}]
    }
    return [expr {$first + $t * ($last - $first)}]
}

# ---------------------------------------------------------------- extremes

# The condition with the least, or the most, of one column at one point;
# ties go to the condition listed first. Returns {condition value}.
proc gmid::least {device conditions length gm_id column} {
    return [extreme < $device $conditions $length $gm_id $column]
}

proc gmid::most {device conditions length gm_id column} {
    return [extreme > $device $conditions $length $gm_id $column]
}

proc gmid::extreme {order device conditions length gm_id column} {
    if {[llength $conditions] == 0} {
        error "no conditions to pick from"
    }
    set best {}
    foreach condition $conditions {
        set value [lookup $device $condition $length $gm_id $column]
        if {$best eq "" || ($order eq "<" && $value < [lindex $best 1])
                || ($order eq ">" && $value > [lindex $best 1])} {
            set best [list $condition $value]
        }
    }
    return $best
}
