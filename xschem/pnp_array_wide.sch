v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pnp_array_wide test instance: 3.40 um emitters, 2 and 2 on 2 x 2, diode-connected with base and collector on B, a ring of 12 dummy units dropped as shorted devices} -160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Q0
model=pnp_05v5_W3p40L3p40
m=2
spiceprefix=X
}
C {sky130_fd_pr/pnp_05v5.sym} 100 0 0 0 {name=Q1
model=pnp_05v5_W3p40L3p40
m=2
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=E0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 120 -30 0 0 {name=l4 lab=E1}
C {lab_pin.sym} 80 0 0 0 {name=l5 lab=B}
C {lab_pin.sym} 120 30 0 0 {name=l6 lab=B}
C {iopin.sym} -200 -20 0 0 {name=p1 lab=E0}
C {iopin.sym} -200 0 0 0 {name=p2 lab=E1}
C {iopin.sym} -200 20 0 0 {name=p3 lab=B}
