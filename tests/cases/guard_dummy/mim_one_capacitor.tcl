# ---------------------------------------------------------------------------
# mim_one_capacitor.tcl : lone MiM capacitor of two units
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

# Both units share their plates, so the group holds one capacitor and
# needs no dummies.
cases::build mim_one_capacitor {
    set p [drova::mim_array_check {w 4 l 4 ratio {2} dummies 0 labels 0}]
    drova::paint_shapes [dict get [drova::mim_array_shapes $p] shapes]
}
