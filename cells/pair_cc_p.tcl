# ---------------------------------------------------------------------------
# pair_cc_p.tcl : test instance of pair_cc, pfet_01v8_lvt on one row
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build pair_cc_p cells/pair_cc_p.tcl {
    drova::pair_cc {device pfet_01v8_lvt w 2.0 l 0.5 nf 4 rows 1 dummies 1 source common ring_width 0.26}
}
