* A capacitor value that is not a number
.subckt bad_value DA DB GA GB S B
Cw0 DA S 1.0x5f
Cw1 DB S 1.0f
Cw2 GA B 1.0f
Cw3 GB B 1.0f
.ends bad_value
