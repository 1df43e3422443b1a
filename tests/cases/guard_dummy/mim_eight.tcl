# ---------------------------------------------------------------------------
# mim_eight.tcl : mim_array of eight capacitors, rows over 13 um apart
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build mim_eight {
    drova::mim_array {w 11.0 l 4.0 ratio {2 2 2 2 2 2 2 2} dummies 1 labels 0}
}
