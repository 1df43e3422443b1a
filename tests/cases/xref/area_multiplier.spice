* gate area case: a device with a multiplier of two
XM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=2
