# ---------------------------------------------------------------------------
# balance.tcl : wiring balance of matched pairs in extracted netlists
# ---------------------------------------------------------------------------

# Run as: tclsh rules/balance.tcl NETLIST ...

namespace eval balance {
    variable floor_ff 10.0
    variable scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

# ---------------------------------------------------------------- numbers

# A SPICE value in farads: 1.5e-15, 1.5f, 1.5fF
proc balance::value {word} {
    variable scale
    set word [string tolower $word]
    if {[string is double -strict $word]} {
        return [expr {double($word)}]
    }
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])[a-z]*$} $word -> number suffix]} {
        error "not a number: '$word'"
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# ---------------------------------------------------------------- reading

# Cells of a netlist: name -> {ports {..} caps {{n1 n2} farads ..}}
proc balance::read_netlist {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    regsub -all {\n\+} $text { } text

    set cells [dict create]
    set cell ""
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {$cell ne ""} {
                error "$path:$n: .subckt inside $cell"
            }
            set cell [lindex $words 1]
            if {$cell eq ""} {
                error "$path:$n: .subckt without a name"
            }
            if {[dict exists $cells $cell]} {
                error "$path:$n: .subckt $cell is defined twice"
            }
            dict set cells $cell [dict create ports [lrange $words 2 end] caps {}]
            continue
        }
        if {$head eq ".ends"} {
            if {$cell eq ""} {
                error "$path:$n: .ends without .subckt"
            }
            set cell ""
            continue
        }
        if {$head in {.end .param .option .options .include .global}} { continue }
        if {$cell eq ""} {
            error "$path:$n: line outside any .subckt: $line"
        }
        switch -regexp -- $head {
            {^c} {
                if {[llength $words] < 4} {
                    error "$path:$n: capacitor without two nodes and a value: $line"
                }
                lassign $words name a b word
                if {[catch {value $word} farads]} {
                    error "$path:$n: capacitor value: $farads"
                }
                if {$farads < 0} {
                    error "$path:$n: negative capacitance: $line"
                }
                set key [lsort [list $a $b]]
                set caps [dict get $cells $cell caps]
                if {[dict exists $caps $key]} {
                    set farads [expr {[dict get $caps $key] + $farads}]
                }
                dict set caps $key $farads
                dict set cells $cell caps $caps
            }
            {^[xmrd]} {
                if {[llength $words] < 3} {
                    error "$path:$n: device line too short: $line"
                }
            }
            default {
                error "$path:$n: unparsed line: $line"
            }
        }
    }
    if {$cell ne ""} {
        error "$path: .subckt $cell has no .ends"
    }
    if {[dict size $cells] == 0} {
        error "$path: no .subckt"
    }
    return $cells
}

# ---------------------------------------------------------------- figures

# The net that B has where A has this one, and the other way round
proc balance::mirror {net} {
    if {[regexp {^([DGS])([AB])$} $net -> kind side]} {
        return $kind[expr {$side eq "A" ? "B" : "A"}]
    }
    return $net
}

proc balance::percent {a b {floor 0.0}} {
    set top [expr {max($a, $b, $floor)}]
    if {$top <= 0} {
        error "both values are zero"
    }
    return [expr {100.0 * abs($a - $b) / $top}]
}

# Report lines and figures of one cell, as a list of {text name value}
proc balance::cell_figures {cell info} {
    variable floor_ff
    set ports [dict get $info ports]
    set caps  [dict get $info caps]

    set pairs {}
    foreach kind {D G S} {
        set a ${kind}A
        set b ${kind}B
        set has_a [expr {$a in $ports}]
        set has_b [expr {$b in $ports}]
        if {$has_a != $has_b} {
            error "$cell: port $a or $b has no partner"
        }
        if {$has_a} { lappend pairs [list $a $b] }
    }
    if {[llength $pairs] < 2} {
        error "$cell: no DA/DB and GA/GB ports, so it is not a pair"
    }

    # Total wiring capacitance of each net, in fF
    set total [dict create]
    dict for {key farads} $caps {
        foreach net [lsort -unique $key] {
            set sum [expr {[dict exists $total $net] ? [dict get $total $net] : 0.0}]
            dict set total $net [expr {$sum + $farads * 1e15}]
        }
    }

    # Nets: difference in percent of the larger
    set out {}
    foreach pair $pairs {
        lassign $pair a b
        foreach net $pair {
            if {![dict exists $total $net] || [dict get $total $net] <= 0} {
                error "$cell: net $net carries no capacitance"
            }
        }
        set ca [dict get $total $a]
        set cb [dict get $total $b]
        set pct [percent $ca $cb]
        lappend out [list [format "%-16s %-3s %8.3f fF  %-3s %8.3f fF  %6.2f %%" $cell $a $ca $b $cb $pct] \
                         net_pct $pct]
    }

    # Each coupling against its mirror image (DA-GB against DB-GA), in
    # percent of the larger or of floor_ff. With the 10 fF floor a 5 % bound
    # reads as 5 % or 0.5 fF, whichever is larger.
    set seen [dict create]
    foreach key [lsort [dict keys $caps]] {
        lassign $key n1 n2
        set image [lsort [list [mirror $n1] [mirror $n2]]]
        if {$image eq $key || [dict exists $seen $image]} { continue }
        dict set seen $key 1
        set ca [expr {[dict get $caps $key] * 1e15}]
        set cb [expr {[dict exists $caps $image] ? [dict get $caps $image] * 1e15 : 0.0}]
        set pct [percent $ca $cb $floor_ff]
        lappend out [list [format "%-16s %-7s %8.3f fF  %-7s %8.3f fF  %6.2f %%" $cell [join $key -] $ca \
                               [join $image -] $cb $pct] coupling_pct $pct]
    }

    return $out
}

proc balance::main {paths} {
    if {[llength $paths] == 0} {
        error "usage: tclsh rules/balance.tcl NETLIST ..."
    }
    set judged 0
    foreach path $paths {
        dict for {cell info} [read_netlist $path] {
            puts "# $cell"
            foreach item [cell_figures $cell $info] {
                lassign $item text name value
                puts $text
                puts [format "%s = %.3f" $name $value]
            }
            incr judged
        }
    }
    return $judged
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {balance::main $argv} message]} {
        puts stderr "balance: $message"
        exit 1
    }
}
