# ---------------------------------------------------------------------------
# mim_array.tcl : test instance of mim_array, capacitors 1 and 2
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build mim_array cells/mim_array.tcl {
    drova::mim_array {w 4.0 l 4.0 ratio {1 2} dummies 1}
}
