* deck holding a resistor, whose corner the runner does not set
X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 L=10
