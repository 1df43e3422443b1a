* A cell without gate ports is not a pair
.subckt no_gates DA DB S B
Cw0 DA S 1.0f
Cw1 DB S 1.0f
.ends no_gates
