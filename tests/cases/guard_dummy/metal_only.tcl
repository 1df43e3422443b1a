# ---------------------------------------------------------------------------
# metal_only.tcl : a met1 box and nothing else
# ---------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] draw.tcl]

cases::build metal_only {
    box 0um 0um 2um 2um
    paint m1
}
