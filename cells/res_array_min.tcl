# ---------------------------------------------------------------------------
# res_array_min.tcl : test instance of res_array, least size in parallel
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build res_array_min cells/res_array_min.tcl {
    drova::res_array {w 0.35 l 0.51 segments 3 ratio {1 2} connect parallel dummies 2}
}
