* DB carries no capacitance at all
.subckt bare_net DA DB GA GB S B
Cw0 DA S 1.0f
Cw2 GA B 1.0f
Cw3 GB B 1.0f
.ends bare_net
