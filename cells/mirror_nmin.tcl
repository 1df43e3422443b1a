# ---------------------------------------------------------------------------
# mirror_nmin.tcl : test instance of mirror, nfet_01v8 at least size, 1:2
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build mirror_nmin cells/mirror_nmin.tcl {
    drova::mirror {device nfet_01v8 w 0.42 l 0.15 fpu 2 ratio {1 2} cascode 0 dummies 2}
}
