v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair_cc_tall test instance: ABBA over BAAB with 20 um fingers, a tap strip between the rows} -160 -200 0 0 0.3 0.3 {}
N 20 -30 20 -80 {lab=S}
N 20 -80 180 -80 {lab=S}
N 180 -30 180 -80 {lab=S}
N -20 0 -80 0 {lab=GA}
N 20 30 20 80 {lab=DA}
N 20 0 100 0 {lab=B}
N 100 0 180 0 {lab=B}
N 180 30 180 80 {lab=DB}
N 220 0 280 0 {lab=GB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MA
L=0.5
W=960
nf=48
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 1 {name=MB
L=0.5
W=960
nf=48
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {iopin.sym} 20 80 1 0 {name=p1 lab=DA}
C {iopin.sym} 180 80 1 0 {name=p2 lab=DB}
C {ipin.sym} -80 0 0 0 {name=p3 lab=GA}
C {ipin.sym} 280 0 2 0 {name=p4 lab=GB}
C {iopin.sym} 100 -80 3 0 {name=p5 lab=S}
C {iopin.sym} 100 0 3 0 {name=p6 lab=B}
