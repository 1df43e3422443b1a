# ---------------------------------------------------------------------------
# mirror_tall.tcl : test instance of mirror, cascoded with 20 um fingers
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build mirror_tall cells/mirror_tall.tcl {
    drova::mirror {device pfet_01v8_lvt w 20.0 l 0.5 fpu 16 ratio {1 1 1} cascode 1 wc 20.0 lc 0.5 dummies 1}
}
