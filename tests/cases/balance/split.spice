* Split sources in SPICE units with a continuation line and a device.
.subckt split DA DB GA GB SA SB B
X0 DA GA SA B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5
X1 DB GB SB B sky130_fd_pr__nfet_01v8_lvt
+ w=1 l=0.5
C0 DA B 2e-15
C1 DB B 2.0e-15
C2 SA B 3.0f
C3 SB B 3.3fF
C4 GA B 1.0f
C5 GB B 1.0f
.ends split
