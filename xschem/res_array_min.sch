v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {res_array_min test instance: 0.35/0.51 segments, 3 and 6 in parallel, dummy segments dropped as shorted devices} -160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=R0
L=0.51
model=res_xhigh_po_0p35
spiceprefix=X
mult=3}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 0 0 0 {name=R1
L=0.51
model=res_xhigh_po_0p35
spiceprefix=X
mult=6}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=P0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=N0}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=B}
C {lab_pin.sym} 100 -30 0 0 {name=l4 lab=P1}
C {lab_pin.sym} 100 30 0 0 {name=l5 lab=N1}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=B}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=P0}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=N0}
C {iopin.sym} -200 0 0 0 {name=p3 lab=P1}
C {iopin.sym} -200 20 0 0 {name=p4 lab=N1}
C {iopin.sym} -200 40 0 0 {name=p5 lab=B}
