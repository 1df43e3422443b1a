# ---------------------------------------------------------------------------
# pair_cc_split.tcl : test instance of pair_cc with split sources
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_open pair_cc_split
drova::pair_cc {device nfet_01v8_lvt w 1.0 l 0.5 nf 8 rows 2 dummies 1 source split}
drova::cell_save pair_cc_split build/cells cells/pair_cc_split.tcl
quit -noprompt
