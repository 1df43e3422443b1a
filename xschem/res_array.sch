v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_array test instance: two resistors of four 0.69/4.0 segments in series, dummy segments dropped as shorted devices} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 0 0 0 {name=R00
L=4.0
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 0 0 0 {name=R01
L=4.0
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 0 0 0 {name=R02
L=4.0
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 0 0 0 {name=R03
L=4.0
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 0 120 0 0 {name=R10
L=4.0
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 100 120 0 0 {name=R11
L=4.0
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 120 0 0 {name=R12
L=4.0
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 120 0 0 {name=R13
L=4.0
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=P0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=R0_0}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=R0_0}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=R0_1}
C {lab_pin.sym} 200 -30 0 0 {name=l5 lab=R0_1}
C {lab_pin.sym} 200 30 0 0 {name=l6 lab=R0_2}
C {lab_pin.sym} 300 -30 0 0 {name=l7 lab=R0_2}
C {lab_pin.sym} 300 30 0 0 {name=l8 lab=N0}
C {lab_pin.sym} 0 90 0 0 {name=l9 lab=P1}
C {lab_pin.sym} 0 150 0 0 {name=l10 lab=R1_0}
C {lab_pin.sym} 100 90 0 0 {name=l11 lab=R1_0}
C {lab_pin.sym} 100 150 0 0 {name=l12 lab=R1_1}
C {lab_pin.sym} 200 90 0 0 {name=l13 lab=R1_1}
C {lab_pin.sym} 200 150 0 0 {name=l14 lab=R1_2}
C {lab_pin.sym} 300 90 0 0 {name=l15 lab=R1_2}
C {lab_pin.sym} 300 150 0 0 {name=l16 lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=B}
C {lab_pin.sym} 80 0 0 0 {name=l18 lab=B}
C {lab_pin.sym} 180 0 0 0 {name=l19 lab=B}
C {lab_pin.sym} 280 0 0 0 {name=l20 lab=B}
C {lab_pin.sym} -20 120 0 0 {name=l21 lab=B}
C {lab_pin.sym} 80 120 0 0 {name=l22 lab=B}
C {lab_pin.sym} 180 120 0 0 {name=l23 lab=B}
C {lab_pin.sym} 280 120 0 0 {name=l24 lab=B}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=P0}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=N0}
C {iopin.sym} -200 0 0 0 {name=p3 lab=P1}
C {iopin.sym} -200 20 0 0 {name=p4 lab=N1}
C {iopin.sym} -200 40 0 0 {name=p5 lab=B}
