# ---------------------------------------------------------------------------
# pair_cc.tcl : test instance of pair_cc, nfet_01v8_lvt on two rows
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build pair_cc cells/pair_cc.tcl {
    drova::pair_cc {device nfet_01v8_lvt w 1.0 l 0.5 nf 8 rows 2 dummies 1 source common}
}
