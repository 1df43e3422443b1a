* gate area case: a device without W
XM1 A B 0 0 sky130_fd_pr__nfet_01v8 L=4 nf=1 m=1
