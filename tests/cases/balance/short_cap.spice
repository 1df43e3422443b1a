* A capacitor without its value
.subckt short_cap DA DB GA GB S B
Cw0 DA S
Cw1 DB S 1.0f
Cw2 GA B 1.0f
Cw3 GB B 1.0f
.ends short_cap
