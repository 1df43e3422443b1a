* gate area case: 2 x 4 + 0.42 x 20 + 8 x 0.5 = 20.4 um2
.subckt area_case A B C VSS VDD
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=1
XM2 A VSS VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 m=1
XM3 C B A VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=1 m=1
.ends
