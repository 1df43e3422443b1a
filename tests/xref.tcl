# ---------------------------------------------------------------------------
# xref.tcl : tests of the bias reference figures and its targets
# ---------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches spice.tcl]
source [file join $root benches conditions.tcl]
source [file join $root benches xref_figures.tcl]
cd $root

set cases tests/cases/xref

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

# ---------------------------------------------------------------- runner

set log "op\ninb = 1.116e+00\nidd = 4.396e+00\n"
result "figures read" [expr {[dict get [spice::figures $log {inb idd}] inb] == 1.116}]
result "figure not printed refused" [fails {spice::figures $log {inb ipb}}]
result "figure not a number refused" [fails {spice::figures "inb = 1.1x\n" {inb}}]
result "ngspice error refused" [fails {spice::figures "Error: circuit not parsed.\ninb = 1.0\n" {inb}}]
result "unknown process refused" [fails {spice::header {name bad process nokit temp 27 vdd 1.8}}]
result "condition without a supply refused" [fails {spice::header {name bad process tt temp 27}}]
result "negative seed refused" [fails {spice::header [conditions::point tt 27 1.80] -1]}]
result "mismatch section for a seed" [string match "*.lib * tt_mm\n*" [spice::header [conditions::point tt 27 1.80] 3]]
result "deck with a resistor refused" [fails {spice::deck $cases/with_resistor.sp [conditions::point tt 27 1.80] 0 {}}]
result "deck with its own models refused" [fails {spice::deck $cases/with_models.sp [conditions::point tt 27 1.80] 0 {}}]
result "missing deck refused" [fails {spice::deck $cases/no_such.sp [conditions::point tt 27 1.80] 0 {}}]
result "fractional temperature refused" [fails {conditions::point tt 27.5 1.80}]

# ---------------------------------------------------------------- statistics

lassign [xref::sigma {1 2 3 4}] mean sigma
result "sigma of 1 2 3 4 by hand" [expr {$mean == 2.5 && abs($sigma - sqrt(5.0 / 3)) < 1e-12}] \
    "mean $mean sigma $sigma"
result "sigma of one value refused" [fails {xref::sigma {1.0}}]

set samples {}
foreach value {1.0 1.1 0.9} {
    lappend samples [dict create inb $value ipb [expr {2 * $value}] idd 4.0]
}
set spread [xref::mismatch $samples]
result "mismatch in percent of the mean" [within [lindex [dict get $spread inb] 1] 10.0 1e-9] \
    "got [dict get $spread inb]"
result "mismatch keeps least and greatest" \
    [expr {[lindex [dict get $spread ipb] 2] == 1.8 && [lindex [dict get $spread ipb] 3] == 2.2}]

# ---------------------------------------------------------------- picks

set low  [dict create name a idd 4.0]
set high [dict create name b idd 5.5]
result "greatest, larger last"  [expr {[dict get [xref::greatest [list $low $high] idd] name] eq "b"}]
result "greatest, larger first" [expr {[dict get [xref::greatest [list $high $low] idd] name] eq "b"}]
result "greatest of nothing refused" [fails {xref::greatest {} idd}]

proc plan_rows {ss ff_hot ff_cold {pb_cold 0.86}} {
    return [list \
        [dict create name ss_125_1v62 nb_factor $ss pb_factor 1.128] \
        [dict create name ff_125_1v62 nb_factor $ff_hot pb_factor 1.372] \
        [dict create name ff_m40_1v62 nb_factor $ff_cold pb_factor $pb_cold]]
}
set worst [lindex [xref::plan_deviations [plan_rows 1.128 1.372 0.946]] 0]
result "plan deviation, worst last" [expr {[lindex $worst 0] eq "ff_m40_1v62" && [within [lindex $worst 4] 10.0 1e-6]}] \
    "got $worst"
set worst [lindex [xref::plan_deviations [plan_rows 1.0152 1.372 0.860]] 0]
result "plan deviation, worst first and low" [expr {[lindex $worst 0] eq "ss_125_1v62" && [within [lindex $worst 4] -10.0 1e-6]}] \
    "got $worst"
set worst [lindex [xref::plan_deviations [plan_rows 1.128 1.372 0.86 0.9503]] 0]
result "plan deviation of the PB rail alone" [expr {[lindex $worst 1] eq "PB" && [lindex $worst 4] > 10.0}] \
    "got $worst"
set pair [list \
    [dict create name ss_125_1v62 process ss temp 125 vdd 1.62 nb_factor 1.00 pb_factor 1.00] \
    [dict create name ss_125_1v98 process ss temp 125 vdd 1.98 nb_factor 1.03 pb_factor 1.05] \
    [dict create name ff_m40_1v62 process ff temp -40 vdd 1.62 nb_factor 1.00 pb_factor 1.00] \
    [dict create name ff_m40_1v98 process ff temp -40 vdd 1.98 nb_factor 1.04 pb_factor 1.01]]
set move [xref::supply_dependence $pair]
result "supply move, worst on PB" [expr {[lindex $move 0] eq "ss_125" && [lindex $move 1] eq "PB" && [within [lindex $move 2] 5.0 1e-9]}] \
    "got $move"
set move [xref::supply_dependence [lreverse $pair]]
result "supply move, rows reversed" [expr {[lindex $move 0] eq "ss_125" && [within [lindex $move 2] 5.0 1e-9]}] "got $move"
result "supply move without both ends refused" [fails {xref::supply_dependence [lrange $pair 0 0]}]
result "plan point missing refused" \
    [fails {xref::plan_deviations [lrange [plan_rows 1.128 1.372 0.86] 0 1]}]

# ---------------------------------------------------------------- rows

set points [list [conditions::point tt 27 1.80] [conditions::point ss 125 1.62]]
set results [list \
    [dict create inb 1.0 ipb 2.0 idd 4.0 inb_low 1.0 inb_high 1.0] \
    [dict create inb 1.1 ipb 2.0 idd 4.4 inb_low 1.1 inb_high 1.111]]
set rows [xref::dc_rows $points $results]
result "factor against tt" [within [dict get [lindex $rows 1] nb_factor] 1.1 1e-12]
result "start spread" [within [dict get [lindex $rows 1] states] 0.01 1e-9] \
    "got [dict get [lindex $rows 1] states]"
result "rows without tt refused" [fails {xref::dc_rows [lrange $points 1 1] [lrange $results 1 1]}]
result "rows of unequal length refused" [fails {xref::dc_rows $points [lrange $results 0 0]}]

proc ramp {fast_settle fast_ratio} {
    return [dict create settle_fast_us $fast_settle ratio_fast $fast_ratio settle_slow_us 50 ratio_slow 1.0]
}
set point [list [conditions::point ss -40 1.62]]
result "ramp 0.9 % off at the end settles" \
    [dict get [lindex [xref::ramp_rows $point [list [ramp 3.0 1.009]]] 0] fast_settled]
result "ramp 1.1 % off at the end does not settle" \
    [expr {![dict get [lindex [xref::ramp_rows $point [list [ramp 3.0 1.011]]] 0] fast_settled]}]
result "ramp 1.1 % low at the end does not settle" \
    [expr {![dict get [lindex [xref::ramp_rows $point [list [ramp 3.0 0.989]]] 0] fast_settled]}]
result "ramp late to the end of its run does not settle" \
    [expr {![dict get [lindex [xref::ramp_rows $point [list [ramp 100.0 1.0]]] 0] fast_settled]}]

# ---------------------------------------------------------------- factor table

set table build/tests/xref_factors.tbl
xref::write_factors $table [list \
    [dict create name tt_27_1v80 process tt temp 27 vdd 1.8 nb_factor 1.0 pb_factor 1.0 idd 4.396] \
    [dict create name ff_125_1v98 process ff temp 125 vdd 1.98 nb_factor 1.18412 pb_factor 1.21534 idd 5.3121]]
set read [xref::read_factors $table {tt_27_1v80 ff_125_1v98}]
result "factor table read back" [expr {[dict get $read ff_125_1v98 nb_factor] == 1.1841
    && [dict get $read ff_125_1v98 idd] == 5.312}] "got $read"
result "missing factor table refused" [fails {xref::read_factors $cases/no_such.tbl}]
result "garbled factor refused" [fails {xref::read_factors $cases/garbled.tbl}]
result "short row refused" [fails {xref::read_factors $cases/short.tbl}]
result "table without header refused" [fails {xref::read_factors $cases/headless.tbl}]
result "repeated condition refused" [fails {xref::read_factors $cases/repeated.tbl}]
result "condition missing from a table refused" [fails {xref::read_factors $table {ss_125_1v62}}]

# ---------------------------------------------------------------- gate area

result "gate area by hand" [within [xref::gate_area $cases/area.spice] 20.4 1e-9]
result "device without W refused" [fails {xref::gate_area $cases/area_nowidth.spice}]
result "device with a multiplier refused" [fails {xref::gate_area $cases/area_multiplier.spice}]
result "missing netlist refused" [fails {xref::gate_area $cases/no_such.spice}]
result "netlist without devices refused" [fails {xref::gate_area $cases/garbled.tbl}]

# ---------------------------------------------------------------- target limits

proc report_text {supply spread nb pb plan area {ramps "2.81"}} {
    return [join [list \
        "tt_m40_1v62            $ramps           0.0" \
        "mismatch NB rail  mean 1.1211  sigma $nb %  range 1.0 to 1.2  (30 samples)" \
        "mismatch PB rail  mean 1.1812  sigma $pb %  range 1.0 to 1.3  (30 samples)" \
        "largest supply current  $supply uA at ff_125_1v98" \
        "largest start spread    $spread at tt_27_1v80" \
        "largest plan deviation  $plan % at ff_m40_1v98, PB rail (1.052 against 0.860)" \
        "gate area               $area um2"] \n]
}
proc judged {report name} {
    foreach target [xref::targets $report] {
        if {[lindex $target 0] eq $name} {
            return [lindex $target 1]
        }
    }
    error "no target $name"
}
set inside [report_text 6.000 1.0e-03 5.00 5.00 -10.0 250.0]
foreach name {supply starts ramps nb_sigma pb_sigma plan area} {
    result "target $name met at its limit" [judged $inside $name]
}
foreach {name report} [list \
        supply   [report_text 6.001 1.0e-03 5.00 5.00 10.0 250.0] \
        starts   [report_text 6.000 1.1e-03 5.00 5.00 10.0 250.0] \
        ramps    [report_text 6.000 1.0e-03 5.00 5.00 10.0 250.0 "not settled"] \
        nb_sigma [report_text 6.000 1.0e-03 5.01 5.00 10.0 250.0] \
        pb_sigma [report_text 6.000 1.0e-03 5.00 5.01 10.0 250.0] \
        plan     [report_text 6.000 1.0e-03 5.00 5.00 -10.1 250.0] \
        area     [report_text 6.000 1.0e-03 5.00 5.00 10.0 250.1]] {
    result "target $name missed just past its limit" [expr {![judged $report $name]}]
}
result "report without the PB sigma refused" \
    [fails {xref::targets [join [lsearch -all -inline -not [split $inside \n] "*PB rail*"] \n]}]
result "report with a garbled area refused" [fails {xref::targets [report_text 6 0 5 5 10 2x0]}]

# ---------------------------------------------------------------- built figures

# The characterisation must have run; nothing below passes without it.
set built [file exists build/xref/factors.tbl]
result "factor table built" $built "run make xref first"
if {$built} {
    set factors [xref::read_factors build/xref/factors.tbl \
        [lmap point [conditions::grid] {dict get $point name}]]

    # Every row of the datasheet's factor table equals the fresh run.
    set channel [open doc/ddcc_reference.rst]
    set doc [read $channel]
    close $channel
    set compared 0
    dict for {name row} $factors {
        set pattern "\\|\\s*$name\\s*(?:\\|\[^|\]*){3}\\|\\s*(\[0-9.\]+)\\s*\\|\\s*(\[0-9.\]+)\\s*\\|\\s*(\[0-9.\]+)\\s*\\|"
        if {![regexp $pattern $doc -> nb pb idd]} {
            result "datasheet factor row $name" 0 "not in doc/ddcc_reference.rst"
            continue
        }
        result "datasheet factor row $name" [expr {
            $nb == [format %.3f [dict get $row nb_factor]]
            && $pb == [format %.3f [dict get $row pb_factor]]
            && $idd == [format %.2f [dict get $row idd]]}] \
            "datasheet $nb $pb $idd, run [dict get $row nb_factor] [dict get $row pb_factor] [dict get $row idd]"
        incr compared
    }
    result "datasheet holds every condition" [expr {$compared == [llength [conditions::grid]]}]

    # Second simulation at tt: one 4/4 copy and the supply source alone
    set typical [dict get $factors tt_27_1v80]
    set report [read [set channel [open build/xref/report.txt]]]
    close $channel
    regexp -line {^tt_27_1v80\s+([0-9.]+)} $report -> unit_bench
    set second [lindex [spice::run_all [list [list build/tests/xref_op $cases/op_check.sp \
        [conditions::point tt 27 1.80] 0 [list build/netlists/ddcc_xref.spice] {unit supply}]]] 0]
    result "NB rail against a single copy" [within [dict get $second unit] $unit_bench 0.03] \
        "single copy [dict get $second unit], bench $unit_bench"
    result "supply current against the source alone" [within [dict get $second supply] [dict get $typical idd] 0.01] \
        "source [dict get $second supply], bench [dict get $typical idd]"

    # ---------------------------------------------------------------- targets

    set judged [dict create]
    if {[catch {xref::targets $report} found]} {
        result "report holds every figure" 0 $found
    } else {
        foreach target $found {
            dict set judged [lindex $target 0] [lrange $target 1 2]
        }
    }
    foreach {name label} {
        supply   "supply current at most 6 uA everywhere"
        starts   "one state from both starts"
        ramps    "every ramp settles"
        nb_sigma "NB rail sigma at most 5 % over 30 samples"
        pb_sigma "PB rail sigma at most 5 % over 30 samples"
    } {
        lassign [expr {[dict exists $judged $name] ? [dict get $judged $name] : {0 "not judged"}}] ok figure
        result $label $ok $figure
    }
    lassign [expr {[dict exists $judged plan] ? [dict get $judged plan] : {1 "not judged"}}] ok figure
    listed_miss "both rails within 10 % of the plan's factors" $ok \
        "the reference is flatter in temperature than the plan's factors" ", largest $figure"
    set recorded 18.2
    result "plan deviation no worse than recorded" \
        [expr {[scan $figure %f deviation] == 1 && abs($deviation) <= $recorded}] \
        "largest $figure against the datasheet's $recorded %"
    lassign [expr {[dict exists $judged area] ? [dict get $judged area] : {0 "not judged"}}] ok figure
    result "reference gate area within 250 um2" $ok $figure
}

finish
