v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_nmin test instance: 1:2 at least size, no cascode, end dummies dropped as shorted devices} -160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MM0
L=0.15
W=0.84
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MM1
L=0.15
W=1.68
nf=4
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=D0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=S}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=D1}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=B}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=S}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=S}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=G}
C {iopin.sym} -200 0 0 0 {name=p3 lab=D0}
C {iopin.sym} -200 20 0 0 {name=p4 lab=D1}
C {iopin.sym} -200 40 0 0 {name=p5 lab=B}
