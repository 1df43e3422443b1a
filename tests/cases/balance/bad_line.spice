* A line of a kind the reader does not know
.subckt bad_line DA DB GA GB S B
Cw0 DA S 1.0f
Cw1 DB S 1.0f
Cw2 GA B 1.0f
Cw3 GB B 1.0f
L1 DA DB 1n
.ends bad_line
