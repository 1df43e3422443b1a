# ---------------------------------------------------------------------------
# guard_dummy.tcl : drawn cases of the guard ring and dummy script
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root tests cases guard_dummy draw.tcl]

set cases_dir [file join $root tests cases guard_dummy]
set out       [file join $root build tests guard_dummy]
set script    [file join $root rules guard_dummy.py]
set python    python3
foreach name {PYTHON_EXE PYTHON} {
    if {[info exists env($name)] && $env($name) ne ""} { set python $env($name) }
}
set magic     [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc]
file mkdir $out

# Cases the script gets wrong, each with its reason
set misses [dict create]

# Exit status, output and messages of one run of the script
proc run_script {args} {
    global python script out
    set errors [file join $out stderr.txt]
    set status 0
    if {[catch {exec $python $script {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 "" $output]
        }
        set status [lindex $code 2]
    }
    set fh [open $errors r]
    set messages [read $fh]
    close $fh
    return [list $status $output $messages]
}

# Findings and figures of one layout's listing, a figure left out as -
proc read_listing {output} {
    set listing [dict create findings {} devices {} unguarded_devices - missing_dummies -]
    foreach line [split $output \n] {
        if {[regexp {^(unguarded_devices|missing_dummies) = ([0-9]+)$} $line -> key value]} {
            dict set listing $key $value
        } elseif {[regexp {^# devices: (.*)$} $line -> devices]} {
            dict set listing devices $devices
        } elseif {$line ne "" && ![string match "#*" $line]} {
            dict lappend listing findings $line
        }
    }
    return $listing
}

# ---------------------------------------------------------------- the table

set table [file join $cases_dir expect.txt]
set fh [open $table r]
set expected [dict create]
set n 0
while {[gets $fh line] >= 0} {
    incr n
    if {[regexp {^\s*(#|$)} $line]} { continue }
    if {[regexp {^(\w+)\s+([0-9]+)\s+([0-9]+)(?:\s+(.*\S))?\s*$} $line -> name unguarded missing phrase]} {
        set want [list figures $unguarded $missing $phrase]
    } elseif {[regexp {^(\w+)\s+error\s+(.*\S)\s*$} $line -> name phrase]} {
        set want [list error $phrase]
    } else {
        result "$table:$n" 0 "unparsed case line: $line"
        continue
    }
    if {[dict exists $expected $name]} {
        result "$table:$n" 0 "case $name listed twice"
        continue
    }
    if {![file exists [file join $cases_dir $name.tcl]]} {
        result "case $name" 0 "no case script tests/cases/guard_dummy/$name.tcl"
        continue
    }
    dict set expected $name $want
}
close $fh

foreach path [lsort [glob -directory $cases_dir *.tcl]] {
    set name [file rootname [file tail $path]]
    if {$name ne "draw" && ![dict exists $expected $name]} {
        result "case $name" 0 "case script not listed in expect.txt"
    }
}

# ---------------------------------------------------------------- drawn cases

# One Magic run a case, from inside build/ so that nothing lands in the
# checkout. Old files go first so that a failed build cannot pass.
set built {}
dict for {name want} $expected {
    set gds [file join $out $name.gds]
    file delete $gds [file join $out $name.mag]
    set here [pwd]
    cd $out
    set bad [catch {exec {*}$magic [file join $cases_dir $name.tcl] < /dev/null > $name.log 2>@1}]
    cd $here
    if {$bad || ![file exists $gds]} {
        result "case $name" 0 "Magic failed: see [file join $out $name.log]"
    } else {
        lappend built $name
    }
}

set listings [dict create]
foreach name $built {
    set want [dict get $expected $name]
    lassign [run_script [file join $out $name.gds]] status output messages
    dict set listings $name [read_listing $output]
    if {[lindex $want 0] eq "error"} {
        set phrase [lindex $want 1]
        result "case $name exits non-zero" [expr {$status > 0}] "exit $status, output: $output"
        result "case $name message" [expr {[string match "guard_dummy: *" $messages] \
            && [string first $phrase $messages] >= 0}] "message lacks '$phrase': $messages"
        continue
    }

    lassign $want - unguarded missing phrase
    set listing [dict get $listings $name]
    set got [list [dict get $listing unguarded_devices] [dict get $listing missing_dummies]]
    set ok [expr {$status == 0 && $got eq [list $unguarded $missing]}]
    set why "exit $status, got unguarded and missing $got, want $unguarded $missing $messages"
    if {$ok && $phrase ne ""} {
        set ok 0
        foreach finding [dict get $listing findings] {
            if {[string first $phrase $finding] >= 0} { set ok 1 }
        }
        set why "no finding holds '$phrase': [join [dict get $listing findings] {; }]"
    }
    if {[dict exists $misses $name]} {
        listed_miss "case $name" $ok [dict get $misses $name] ", $why"
    } else {
        result "case $name" $ok $why
    }
}

# ---------------------------------------------------------------- counted case

# ring_gap_405 holds 10 gates, counted as the rect records under << nmos >> in its .mag.
set counted 10
if {[dict exists $listings ring_gap_405]} {
    set listing [dict get $listings ring_gap_405]
    set devices [dict get $listing devices]
    result "ring_gap_405 devices against the count" [regexp "^$counted nfet, 0 pfet," $devices] \
        "script lists '$devices', counted $counted nfet"
    result "ring_gap_405 unguarded against the count" \
        [expr {[dict get $listing unguarded_devices] eq $counted}] \
        "script gives [dict get $listing unguarded_devices], counted $counted"
}

# ---------------------------------------------------------------- ring pitch

# The generator refuses 0.405 um, and the dictionary built for that case
# draws at 0.40 um exactly what the generator draws.
set inner {0 0 4 2}
result "guard_ring_check refuses a 0.405 um pitch" \
    [catch {drova::guard_ring_check [list inner $inner width 0.41 pitch 0.405]}] "accepted"
set checked [drova::guard_ring_shapes [drova::guard_ring_check [list inner $inner width 0.41 pitch 0.40]]]
set built_here [cases::ring_at_pitch $inner p 0.41 0.40]
result "ring dictionary matches guard_ring_check" \
    [expr {[dict get $checked shapes] eq [dict get $built_here shapes]}] "the two rings differ"

# ---------------------------------------------------------------- grouping distance

# The widest gap inside one array, the channel under a row of eight
# capacitors, must stay within unit_group_gap.
set eight [drova::mim_array_check {w 11.0 l 4.0 ratio {2 2 2 2 2 2 2 2} dummies 1}]
set channel [lindex [drova::mim_array_pitch $eight] 2]
result "eight-capacitor channel within unit_group_gap" [expr {$channel <= [drova::rule unit_group_gap]}] \
    "channel $channel nm, unit_group_gap [drova::rule unit_group_gap] nm"

# ---------------------------------------------------------------- inputs it must refuse

# A text file renamed, and the first half of a case's GDS
set empty [file join $out empty.gds]
close [open $empty w]
set garbled [file join $out garbled.gds]
file copy -force $table $garbled
set good [file join $out ring_gap_400.gds]
set truncated [file join $out truncated.gds]
set fh [open $truncated wb]
if {[file exists $good]} {
    set in [open $good rb]
    set stream [read $in]
    close $in
    puts -nonewline $fh [string range $stream 0 [expr {[string length $stream] / 2}]]
}
close $fh

# A Magic cell file under a GDS name, which KLayout would read as a layout
set magic_file [file join $out magic_file.gds]
if {[file exists [file join $out ring_gap_400.mag]]} {
    file copy -force [file join $out ring_gap_400.mag] $magic_file
}

# lib/rules.tcl with a comma for the point of ring_gap_max
set fh [open [file join $root lib rules.tcl] r]
set rules [read $fh]
close $fh
set bad_rules [file join $out garbled_rules.tcl]
set count [regsub -line {^(drova::rule_define ring_gap_max\s+)0\.40} $rules {\10,40} rules]
result "garbled rules file made" [expr {$count == 1}] "ring_gap_max 0.40 not found in lib/rules.tcl"
set fh [open $bad_rules w]
puts -nonewline $fh $rules
close $fh

# Each must exit 1 with the script's own message, not a traceback.
foreach {name arguments} [list \
    "missing GDS"        [list [file join $out no_such_case.gds]] \
    "empty GDS"          [list $empty] \
    "text file as GDS"   [list $garbled] \
    "truncated GDS"      [list $truncated] \
    "Magic file as GDS"  [list $magic_file] \
    "missing rules file" [list --rules [file join $out no_such_rules.tcl] $good] \
    "garbled rules file" [list --rules $bad_rules $good] \
    "no layout"          {}] {
    lassign [run_script {*}$arguments] status output messages
    result "$name exits 1" [expr {$status == 1}] "exit $status, output: $output"
    result "$name message" [string match "guard_dummy: *" $messages] "message: $messages"
}

# ---------------------------------------------------------------- built test instances

set instances [lsort [glob -nocomplain -directory [file join $root build cells] *.gds]]
result "test instances built" [expr {[llength $instances] > 0}] \
    "no GDS in build/cells; make rules builds them first"
foreach gds $instances {
    lassign [run_script $gds] status output messages
    set listing [read_listing $output]
    set got [list [dict get $listing unguarded_devices] [dict get $listing missing_dummies]]
    result "test instance [file tail $gds]" [expr {$status == 0 && $got eq {0 0}}] \
        "exit $status, got unguarded and missing $got $messages"
}

finish
