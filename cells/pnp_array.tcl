# ---------------------------------------------------------------------------
# pnp_array.tcl : test instance of pnp_array, 1 and 8 on 3 x 3
# ---------------------------------------------------------------------------

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require drova

drova::cell_build pnp_array cells/pnp_array.tcl {
    drova::pnp_array {emitter 0.68 ratio {1 8} columns 3 dummies 1}
}
