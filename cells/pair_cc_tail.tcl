# ---------------------------------------------------------------------------
# pair_cc_tail.tcl : pair_cc on one row in ABBA BAAB order
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build pair_cc_tail cells/pair_cc_tail.tcl {
    drova::pair_cc {device nfet_01v8 w 2.0 l 2.0 nf 8 rows 1 dummies 1 source common}
}
