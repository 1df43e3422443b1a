# ---------------------------------------------------------------------------
# res_array_wide.tcl : test instance of res_array, widest segments, 2:1
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build res_array_wide cells/res_array_wide.tcl {
    drova::res_array {w 5.73 l 2.0 segments 1 ratio {2 1} connect series dummies 1}
}
