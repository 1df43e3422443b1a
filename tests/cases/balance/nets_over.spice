* DB 5.03 % over DA, just past the 5 % bound
.subckt nets_over DA DB GA GB S B
Cw0 DA S 10.0f
Cw1 DB S 10.53f
Cw2 GA B 4.0f
Cw3 GB B 4.0f
.ends nets_over
