* second simulation of the bias reference: one 4/4 copy and the supply alone
xref vdd 0 nb pb ddcc_xref
Xcopy cn nb 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=4 nf=1
Vcn cn 0 0.6
Vdd vdd 0 1.8
.control
op
let unit = -1e6 * i(vcn)
let supply = -1e6 * i(vdd)
print unit supply
.endc
