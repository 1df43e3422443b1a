v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_tall test instance: cascoded 1:1:1 with 20 um fingers, a tap strip between the rows, end dummies dropped as shorted devices} -160 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MM0
L=0.5
W=320
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MM1
L=0.5
W=320
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=MM2
L=0.5
W=320
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 120 0 0 {name=MC0
L=0.5
W=320
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 120 0 0 {name=MC1
L=0.5
W=320
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 120 0 0 {name=MC2
L=0.5
W=320
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=S}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=N0}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=S}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=G}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=B}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=N1}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=S}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=G}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=B}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=N2}
C {lab_pin.sym} 20 90 0 0 {name=l13 lab=N0}
C {lab_pin.sym} -20 120 0 0 {name=l14 lab=GC}
C {lab_pin.sym} 20 120 0 0 {name=l15 lab=B}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=D0}
C {lab_pin.sym} 220 90 0 0 {name=l17 lab=N1}
C {lab_pin.sym} 180 120 0 0 {name=l18 lab=GC}
C {lab_pin.sym} 220 120 0 0 {name=l19 lab=B}
C {lab_pin.sym} 220 150 0 0 {name=l20 lab=D1}
C {lab_pin.sym} 420 90 0 0 {name=l21 lab=N2}
C {lab_pin.sym} 380 120 0 0 {name=l22 lab=GC}
C {lab_pin.sym} 420 120 0 0 {name=l23 lab=B}
C {lab_pin.sym} 420 150 0 0 {name=l24 lab=D2}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=S}
C {ipin.sym} -200 -20 0 0 {name=p2 lab=G}
C {iopin.sym} -200 0 0 0 {name=p3 lab=D0}
C {iopin.sym} -200 20 0 0 {name=p4 lab=D1}
C {iopin.sym} -200 40 0 0 {name=p5 lab=D2}
C {ipin.sym} -200 60 0 0 {name=p6 lab=GC}
C {iopin.sym} -200 80 0 0 {name=p7 lab=N0}
C {iopin.sym} -200 100 0 0 {name=p8 lab=N1}
C {iopin.sym} -200 120 0 0 {name=p9 lab=N2}
C {iopin.sym} -200 140 0 0 {name=p10 lab=B}
