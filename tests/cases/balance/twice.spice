* One subcircuit defined twice
.subckt twice DA DB GA GB S B
Cw0 DA S 1.0f
Cw1 DB S 1.0f
Cw2 GA B 1.0f
Cw3 GB B 1.0f
.ends twice
.subckt twice DA DB GA GB S B
Cw0 DA S 2.0f
.ends twice
