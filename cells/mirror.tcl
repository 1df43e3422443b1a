# ---------------------------------------------------------------------------
# mirror.tcl : test instance of mirror, cascoded pfet_01v8_lvt 1:1:1
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build mirror cells/mirror.tcl {
    drova::mirror {device pfet_01v8_lvt w 2.0 l 1.0 fpu 4 ratio {1 1 1} cascode 1 wc 2.0 lc 0.5 dummies 1}
}
