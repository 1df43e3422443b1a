# ---------------------------------------------------------------------------
# balance.tcl : tests of the wiring-balance measurement
# ---------------------------------------------------------------------------

set balance_script [file join $root rules balance.tcl]
set balance_cases  [file join $root tests cases balance]
source $balance_script

# Figures the script prints for a file, as name -> list of values
proc balance_run {args} {
    global balance_script
    set bad [catch {exec tclsh $balance_script {*}$args 2>@1} out]
    set figures [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return [list $bad $figures $out]
}

proc balance_worst {figures name} {
    if {![dict exists $figures $name]} {
        return -1
    }
    return [tcl::mathfunc::max {*}[dict get $figures $name]]
}

proc near {a b} {
    return [expr {abs($a - $b) < 0.006}]
}

# ---------------------------------------------------------------- bounds

# Net totals about the 5 % bound, in both orders
foreach {file want} {nets_over 5.033 nets_under 4.943 nets_swapped 5.033} {
    lassign [balance_run [file join $balance_cases $file.spice]] bad figures out
    set got [balance_worst $figures net_pct]
    result "balance $file runs" [expr {!$bad}] $out
    result "balance $file net_pct" [near $got $want] "got $got, want $want"
}

# Couplings about 5 % or 0.5 fF, per subcircuit of one file
set cells [balance::read_netlist [file join $balance_cases coupling.spice]]
foreach {cell want} {small_over 5.10 small_under 4.90 large_over 5.213 large_under 4.762} {
    set worst 0
    foreach item [balance::cell_figures $cell [dict get $cells $cell]] {
        lassign $item text name value
        if {$name eq "coupling_pct"} { set worst [expr {max($worst, $value)}] }
    }
    result "balance $cell coupling_pct" [near $worst $want] "got $worst, want $want"
}
# Totals add every capacitor on a net: DA-GB and DA-S in small_over
set text [join [lmap item [balance::cell_figures small_over [dict get $cells small_over]] {lindex $item 0}] \n]
result "balance total of two capacitors" [regexp {DA +38\.510 fF +DB +38\.510 fF} $text] $text

result "balance 0.5 fF floor" [expr {[balance::percent 0.49 0.0 10.0] < 5 && [balance::percent 0.0 0.51 10.0] > 5}]
result "balance percent both orders" [expr {[balance::percent 10.0 10.53] == [balance::percent 10.53 10.0]}]

# Split sources, SPICE suffixes and a continuation line
lassign [balance_run [file join $balance_cases split.spice]] bad figures out
result "balance split runs" [expr {!$bad}] $out
result "balance split SA/SB" [expr {[regexp {SA +3\.000 fF +SB +3\.300 fF +9\.09 %} $out]}] $out
result "balance split figures" [expr {[llength [dict get $figures net_pct]] == 3}] $out
result "balance values" [expr {[balance::value 2e-15] == 2e-15 && abs([balance::value 3.3fF] - 3.3e-15) < 1e-27 \
                               && abs([balance::value 1.5p] - 1.5e-12) < 1e-24}]

# ---------------------------------------------------------------- refused inputs

foreach {file word} {
    bad_value   "not a number"
    bad_line    "unparsed line"
    short_cap   "without two nodes"
    no_ends     "no .ends"
    no_gates    "not a pair"
    bare_net    "no capacitance"
    empty       "no .subckt"
    twice       "defined twice"
    missing     "no such file"
} {
    lassign [balance_run [file join $balance_cases $file.spice]] bad figures out
    result "balance refuses $file" [expr {$bad && [string match *$word* $out]}] $out
}
lassign [balance_run] bad figures out
result "balance refuses no netlist" [expr {$bad && [string match *usage* $out]}] $out

# ---------------------------------------------------------------- hand calculation

# Four met2 strips over the substrate, far apart, extracted by Magic. Each
# total must equal area times 17.5 aF/um2 plus perimeter times 37.76 aF/um
# (metal2 to substrate in the kit's Magic technology file).
set dir [file join $root build tests probe]
file delete -force $dir
file mkdir $dir
set here [pwd]
cd $dir
set bad [catch {exec {*}$magic [file join $balance_cases probe.tcl] < /dev/null > probe.log 2>@1}]
cd $here
set netlist [file join $dir probe.spice]
if {$bad || ![file exists $netlist]} {
    result "balance probe extraction" 0 "magic failed: see [file join $dir probe.log]"
} else {
    set cells [balance::read_netlist $netlist]
    set text [join [lmap item [balance::cell_figures probe [dict get $cells probe]] {lindex $item 0}] \n]
    foreach {net width} {DA 0.3 DB 0.6} {
        set hand [expr {(10.0 * $width * 17.5 + 2 * (10.0 + $width) * 37.76) / 1000.0}]
        set ok [regexp "$net +(\\S+) fF" $text -> got]
        result "balance probe $net against hand" [expr {$ok && abs($got - $hand) < 0.02 * $hand}] \
            "script [expr {$ok ? $got : {nothing}}] fF, hand [format %.3f $hand] fF"
    }
}
