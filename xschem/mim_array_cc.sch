v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mim_array_cc test instance: one 5.75 x 5.75 um unit, a lone capacitor without dummies, the DDCC's CC} -160 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=5.75 L=5.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=P0}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=N0}
C {iopin.sym} -200 -20 0 0 {name=p1 lab=P0}
C {iopin.sym} -200 0 0 0 {name=p2 lab=N0}
