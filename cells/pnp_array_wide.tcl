# ---------------------------------------------------------------------------
# pnp_array_wide.tcl : test instance of pnp_array, 3.40 um emitters
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build pnp_array_wide cells/pnp_array_wide.tcl {
    drova::pnp_array {emitter 3.40 ratio {2 2} dummies 1}
}
