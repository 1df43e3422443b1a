# ---------------------------------------------------------------------------
# pair_cc_split.tcl : test instance of pair_cc with split sources
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build pair_cc_split cells/pair_cc_split.tcl {
    drova::pair_cc {device nfet_01v8_lvt w 1.0 l 0.5 nf 8 rows 2 dummies 1 source split}
}
