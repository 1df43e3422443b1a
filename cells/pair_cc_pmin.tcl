# ---------------------------------------------------------------------------
# pair_cc_pmin.tcl : pair_cc at least size, pfet_01v8, split
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build pair_cc_pmin cells/pair_cc_pmin.tcl {
    drova::pair_cc {device pfet_01v8 w 0.42 l 0.15 nf 8 rows 2 dummies 2 source split}
}
