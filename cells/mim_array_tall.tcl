# ---------------------------------------------------------------------------
# mim_array_tall.tcl : test instance of mim_array, narrow units in two dummy rings
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build mim_array_tall cells/mim_array_tall.tcl {
    drova::mim_array {w 3.2 l 6.0 ratio {4 4} columns 4 dummies 2 rail VSS}
}
