# ---------------------------------------------------------------------------
# bad_cell.tcl : cell script whose generator call must fail
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require drova

drova::cell_build bad_cell tests/cases/bad_cell.tcl {
    drova::pair_cc {nf 7}
}
