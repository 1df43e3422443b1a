# ---------------------------------------------------------------------------
# pair_cc_tall.tcl : test instance of pair_cc, two rows of 20 um fingers
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build pair_cc_tall cells/pair_cc_tall.tcl {
    drova::pair_cc {device pfet_01v8_lvt w 20.0 l 0.5 nf 48 rows 2 dummies 1 source common}
}
