# ---------------------------------------------------------------------------
# empty_cell.tcl : a cell that Magic writes with no shapes
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build empty_cell {}
