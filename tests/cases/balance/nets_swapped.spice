* nets_over with A and B exchanged: DA 5.03 % over DB
.subckt nets_swapped DA DB GA GB S B
Cw0 DA S 10.53f
Cw1 DB S 10.0f
Cw2 GA B 4.0f
Cw3 GB B 4.0f
.ends nets_swapped
