# ---------------------------------------------------------------------------
# pair_cc_nwide.tcl : pair_cc with wide long fingers, split, in blocks
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build pair_cc_nwide cells/pair_cc_nwide.tcl {
    drova::pair_cc {device nfet_01v8 w 4.0 l 2.0 nf 16 rows 2 dummies 1 source split}
}
