# ---------------------------------------------------------------------------
# mim_array_cc.tcl : test instance of mim_array, a lone capacitor
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build mim_array_cc cells/mim_array_cc.tcl {
    drova::mim_array {w 5.75 l 5.75 ratio {1} dummies 0}
}
