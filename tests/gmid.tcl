# ---------------------------------------------------------------------------
# gmid.tcl : gm/Id tables, their reader and the operating-point check
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches spice.tcl]
source [file join $root benches gmid_tables.tcl]

set cases [file join $root tests cases gmid]
set built [file join $root build gmid]
set out   [file join $root build tests gmid]
set limit 0.02
file delete -force $out
file mkdir $out

# A call that must fail, with a message that names the fault
proc refused {name word script} {
    if {![catch {uplevel 1 $script} message]} {
        result $name 0 "accepted, expected an error about '$word'"
    } else {
        result $name [string match -nocase *$word* $message] "message lacks '$word': $message"
    }
}

# ---------------------------------------------------------------- built tables

# Every table must be there; a run that was not made fails here.
set gmid::folder $built
gmid::forget
foreach point [gmid::conditions] {
    foreach device $gmid::devices {
        set name "built table $device [dict get $point name]"
        result $name [expr {![catch {gmid::table $device [dict get $point name]} message]}] $message
    }
}

# Grid names and corner names reach the same table.
foreach {corner grid} {
    tt            tt_27_1v80
    slow_hot      ss_125_1v62
    slow_hot_rlow ss_125_1v62
    fast_cold     ff_m40_1v98
    fast_hot_low  ff_125_1v62
} {
    set name "corner $corner as $grid"
    if {[catch {
        list [gmid::lookup nfet_01v8_lvt $corner 1 12 id_w] [gmid::lookup nfet_01v8_lvt $grid 1 12 id_w]
    } values]} {
        result $name 0 $values
    } else {
        result $name [expr {[lindex $values 0] == [lindex $values 1]}] "got $values"
    }
}

# ---------------------------------------------------------------- operating points

# Each device of gmid_op.spice is biased at the Vgs that its tt table gives
# for gm/Id 15 at L 1, and its gm, Id, gds and gate capacitance are held
# to the table within 2 %.
set entries {
    nfet_01v8_lvt 1 15
    pfet_01v8_lvt 1 15
    nfet_01v8     1 15
    pfet_01v8     1 15
}
set width 10.0

proc compare {name got want} {
    global limit
    set error [expr {$got / $want - 1}]
    puts [format "%-40s %12.5e %12.5e %+7.3f %%" $name $got $want [expr {100 * $error}]]
    result $name [expr {abs($error) <= $limit}] [format "%.5e against %.5e" $got $want]
}

if {[catch {
    set bias {}
    set names {}
    set table [dict create]
    foreach {device length gm_id} $entries {
        foreach column {id_w gds_id cgg_w vgs} {
            dict set table $device $column [gmid::lookup $device tt $length $gm_id $column]
        }
        append bias [format ".param vgs_%s=%.5f l_%s=%g\n" \
            $device [dict get $table $device vgs] $device $length]
        lappend names gm_$device id_$device gds_$device cgg_$device
    }
    set folder [file join $out op]
    file mkdir $folder
    set channel [open [file join $folder bias.spice] w]
    puts -nonewline $channel $bias
    close $channel
    set run [list $folder [file join $root benches gmid_op.spice] \
        [conditions::find [conditions::locked] tt] 0 [list [file join $folder bias.spice]] $names]
    lindex [spice::run_all [list $run] 1] 0
} figures]} {
    result "operating points at tt" 0 $figures
} else {
    puts [format "%-40s %12s %12s %8s" figure "op run" table error]
    foreach {device length gm_id} $entries {
        set id [expr {abs([lindex [dict get $figures id_$device] end])}]
        set gm [expr {abs([lindex [dict get $figures gm_$device] end])}]
        set gds [expr {abs([lindex [dict get $figures gds_$device] end])}]
        set cgg [lindex [dict get $figures cgg_$device] end]
        compare "$device L $length gm/Id" [expr {$gm / $id}] $gm_id
        compare "$device L $length Id/W" [expr {$id / $width}] [dict get $table $device id_w]
        compare "$device L $length gds/Id" [expr {$gds / $id}] [dict get $table $device gds_id]
        compare "$device L $length Cgg/W" [expr {$cgg / $width}] [dict get $table $device cgg_w]
    }
}

# ---------------------------------------------------------------- reader cases

set gmid::folder $cases
gmid::forget

set name "lookup on a row"
if {[catch {gmid::lookup nfet_01v8_lvt tt 1 10.5 vgs} value]} {
    result $name 0 $value
} else {
    result $name [within $value 0.5] "got $value"
}
set name "lookup between rows"
if {[catch {
    list [gmid::lookup nfet_01v8_lvt tt 1 10.25 vgs] [gmid::lookup nfet_01v8_lvt tt 1 10.25 id_w] \
        [gmid::lookup nfet_01v8_lvt tt 1 10.25 gds_id] [gmid::lookup nfet_01v8_lvt tt 2 10.25 cgg_w]
} values]} {
    result $name 0 $values
} else {
    lassign $values vgs id_w gds_id cgg_w
    result $name [expr {[within $vgs 0.55] && [within $id_w 2e-6] && [within $gds_id 0.055]
        && [within $cgg_w 1.55e-14]}] "got $values"
}

refused "missing table" missing {
    gmid::lookup nfet_01v8_lvt fast_hot_low 1 10 id_w
}
refused "garbled value" garbled {
    gmid::lookup nfet_01v8_lvt ff_m40_1v98 1 10 id_w
}
refused "row a column short" garbled {
    gmid::lookup nfet_01v8_lvt ss_m40_1v62 1 10 id_w
}
refused "table of another condition" "holds condition" {
    gmid::lookup nfet_01v8_lvt ss_m40_1v98 1 10 id_w
}
refused "table without its condition" "no condition" {
    gmid::lookup nfet_01v8_lvt ss_125_1v98 1 10 id_w
}
refused "temperature off its condition" "has temp" {
    gmid::lookup nfet_01v8_lvt ff_125_1v98 1 10 id_w
}
refused "length listed without rows" "no rows at L 2" {
    gmid::lookup nfet_01v8_lvt ff_m40_1v62 1 10 id_w
}
refused "length not in the table" "no L 4" {
    gmid::lookup nfet_01v8_lvt tt 4 10 id_w
}
refused "gm/Id above the table" outside {
    gmid::lookup nfet_01v8_lvt tt 1 11.5 id_w
}
refused "gm/Id below the table" outside {
    gmid::lookup nfet_01v8_lvt tt 1 9.5 id_w
}
refused "unknown condition" "no gm/Id tables are made at condition" {
    gmid::lookup nfet_01v8_lvt sf_27_1v80 1 10 id_w
}
refused "unknown device" "no gm/Id tables are made for device" {
    gmid::lookup nfet_03v3_nvt tt 1 10 id_w
}
refused "unknown column" "no column" {
    gmid::lookup nfet_01v8_lvt tt 1 10 gm
}
refused "missing table read directly" missing {
    gmid::read [file join $cases no_such.tbl]
}

# ---------------------------------------------------------------- least and most

# slow_hot has the lesser Id/W at L 1 and gm/Id 10 (3e-6 against 4e-6).
foreach order {{tt slow_hot} {slow_hot tt}} {
    set name "least Id/W over $order"
    if {[catch {gmid::least nfet_01v8_lvt $order 1 10 id_w} pick]} {
        result $name 0 $pick
    } else {
        result $name [expr {[lindex $pick 0] eq "slow_hot" && [within [lindex $pick 1] 3e-6]}] "got $pick"
    }
    set name "most Id/W over $order"
    if {[catch {gmid::most nfet_01v8_lvt $order 1 10 id_w} pick]} {
        result $name 0 $pick
    } else {
        result $name [expr {[lindex $pick 0] eq "tt" && [within [lindex $pick 1] 4e-6]}] "got $pick"
    }
}
refused "least over a condition without a table" missing {
    gmid::least nfet_01v8_lvt {tt slow_hot fast_hot_low} 1 10 id_w
}
refused "least over no condition" "no conditions" {
    gmid::least nfet_01v8_lvt {} 1 10 id_w
}

# ---------------------------------------------------------------- writer

set header [dict create device nfet_01v8 condition tt_27_1v80 process tt temp 27 vdd 1.80 \
    vds 0.90 w 5 nf 1 lengths {0.5 2} generated "tests/gmid.tcl"]
set rows {
    {0.5  4.5 1.234567e-05 1.500000e-01 2.250000e-15 0.81234}
    {0.5  5.0 9.876543e-06 1.600000e-01 2.200000e-15 0.78000}
    {2   12.0 4.400000e-07 2.000000e-02 1.100000e-14 0.55555}
}
set path [file join $out nfet_01v8.tt_27_1v80.tbl]
set name "table read back as written"
if {[catch {
    gmid::write $path $header $rows
    gmid::read $path
} table]} {
    result $name 0 $table
} else {
    set same [expr {[dict get $table header lengths] eq {0.5 2}
        && [dict get $table header generated] eq "tests/gmid.tcl"}]
    set back [concat {*}[dict values [dict get $table rows]]]
    if {[llength $back] != [llength $rows]} {
        set same 0
    }
    foreach row $rows got $back {
        foreach value $row read $got {
            if {$read eq "" || ![within $read $value 1e-6]} {
                set same 0
            }
        }
    }
    result $name $same "read back [dict get $table rows]"
}
refused "writer, value not a number" "not a number" {
    gmid::write [file join $out bad.tbl] $header {{1 10 abc 0.1 1e-15 0.5}}
}
refused "writer, row a column short" "5 values" {
    gmid::write [file join $out bad.tbl] $header {{1 10 1e-6 0.1 1e-15}}
}
refused "writer, header without condition" "no condition" {
    gmid::write [file join $out bad.tbl] [dict remove $header condition] $rows
}
result "writer leaves nothing on refusal" [expr {![file exists [file join $out bad.tbl]]}] \
    "bad.tbl was written"
refused "write_all with a condition missing" "no sweep at condition ff_125_1v98" {
    set sweeps [dict create]
    foreach point [lrange [gmid::conditions] 0 end-1] {
        dict set sweeps [dict get $point name] {}
    }
    gmid::write_all $out $sweeps "tests/gmid.tcl"
}

# ---------------------------------------------------------------- sweep reader

set name "sweep tabulated"
if {[catch {
    set sweep [gmid::read_sweep [file join $cases sweep.dat]]
    gmid::tabulate $sweep nfet_01v8_lvt 1
} rows]} {
    result $name 0 $rows
} else {
    set row [lsearch -inline -real -index 1 $rows 12.5]
    result $name [expr {[llength $rows] == 35 && [lindex $rows 0 1] == 3.0
        && [lindex $rows end 1] == 20.0 && [llength $row] == 6
        && [within [lindex $row 2] [expr {sqrt(1e-15) / 5}] 1e-6]
        && [within [lindex $row 3] 0.1 1e-6] && [within [lindex $row 4] 2.7e-15 1e-6]
        && [within [lindex $row 5] 0.15 1e-6]}] "got [llength $rows] rows, at 12.5: $row"
}
set name "sweep stops at a hump"
if {[catch {gmid::tabulate $sweep nfet_01v8_lvt 0.5} rows]} {
    result $name 0 $rows
} else {
    result $name [expr {[lindex $rows end 1] == 10.0 && [string match "*gm/Id 10.00*" $gmid::cut]}] \
        "rows end at [lindex $rows end 1], cut '$gmid::cut'"
}
set name "sweep steps over noise"
if {[catch {gmid::tabulate $sweep nfet_01v8_lvt 2} rows]} {
    result $name 0 $rows
} else {
    set row [lsearch -inline -real -index 1 $rows 15.0]
    result $name [expr {[lindex $rows end 1] == 20.0 && $gmid::cut eq ""
        && [within [lindex $row 5] 0.1 1e-6]}] "rows end at [lindex $rows end 1], at 15: $row"
}
refused "sweep without the length" "no nfet_01v8_lvt at L 4" {
    gmid::tabulate $sweep nfet_01v8_lvt 4
}
refused "sweep missing" missing {
    gmid::read_sweep [file join $cases no_such.dat]
}
refused "sweep with a garbled value" garbled {
    gmid::read_sweep [file join $cases sweep_garbled.dat]
}
refused "sweep row a field short" "fields" {
    gmid::read_sweep [file join $cases sweep_short.dat]
}
refused "sweep with an unknown column" "unknown column" {
    gmid::read_sweep [file join $cases sweep_column.dat]
}

finish
