* A netlist cut off before .ends
.subckt no_ends DA DB GA GB S B
Cw0 DA S 1.0f
Cw1 DB S 1.0f
