v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mim_array_tall test instance: 3.2 x 6 um units, 4 and 4 on 4 x 2, two rings of 40 dummy units with both plates on VSS dropped as shorted devices} -160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=3.2 L=6 MF=4 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.2 L=6 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=P0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=N0}
C {lab_pin.sym} 100 -30 0 0 {name=l3 lab=P1}
C {lab_pin.sym} 100 30 0 0 {name=l4 lab=N1}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=P0}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=N0}
C {iopin.sym} -200 0 0 0 {name=p3 lab=P1}
C {iopin.sym} -200 20 0 0 {name=p4 lab=N1}
C {iopin.sym} -200 40 0 0 {name=p5 lab=VSS}
