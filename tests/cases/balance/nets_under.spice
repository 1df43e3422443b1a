* DB 4.94 % over DA, just inside the 5 % bound
.subckt nets_under DA DB GA GB S B
Cw0 DA S 10.0f
Cw1 DB S 10.52f
Cw2 GA B 4.0f
Cw3 GB B 4.0f
.ends nets_under
