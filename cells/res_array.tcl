# ---------------------------------------------------------------------------
# res_array.tcl : test instance of res_array, two matched resistors
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build res_array cells/res_array.tcl {
    drova::res_array {w 0.69 l 4.0 segments 4 ratio {1 1} connect series dummies 1}
}
