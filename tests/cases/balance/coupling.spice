* Cross couplings about the bound of 5 % or 0.5 fF, whichever is larger.
* The couplings to S keep the net totals equal and stay well inside.
.subckt small_over DA DB GA GB S B
Cw0 DA GB 8.0f
Cw1 DB GA 8.51f
Cw2 DA S 30.51f
Cw3 DB S 30.0f
Cw4 GB S 30.51f
Cw5 GA S 30.0f
.ends small_over
.subckt small_under DA DB GA GB S B
Cw0 DA GB 8.0f
Cw1 DB GA 8.49f
Cw2 DA S 30.49f
Cw3 DB S 30.0f
Cw4 GB S 30.49f
Cw5 GA S 30.0f
.ends small_under
.subckt large_over DA DB GA GB S B
Cw0 DA GB 21.1f
Cw1 DB GA 20.0f
Cw2 DA S 30.0f
Cw3 DB S 31.1f
Cw4 GB S 30.0f
Cw5 GA S 31.1f
.ends large_over
.subckt large_under DA DB GA GB S B
Cw0 DA GB 21.0f
Cw1 DB GA 20.0f
Cw2 DA S 30.0f
Cw3 DB S 31.0f
Cw4 GB S 30.0f
Cw5 GA S 31.0f
.ends large_under
