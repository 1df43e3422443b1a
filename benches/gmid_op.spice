gmid_op : single devices biased from the gm/Id tables
* ---------------------------------------------------------------------------
* gmid_op.spice : operating points checked against the gm/Id tables
* ---------------------------------------------------------------------------
* The bias include written by tests/gmid.tcl sets vgs_* and l_* of each
* device, and the runner's header sets vdd. Each device is 10 um wide in two
* fingers, so that its fingers are as wide as the tables' 5 um device.

.param w_op=10 nf_op=2

* devices
XNLVT dn gnlvt 0  0  sky130_fd_pr__nfet_01v8_lvt L={l_nfet_01v8_lvt} W={w_op} nf={nf_op} mult=1 m=1
XPLVT dn gplvt sp sp sky130_fd_pr__pfet_01v8_lvt L={l_pfet_01v8_lvt} W={w_op} nf={nf_op} mult=1 m=1
XN    dn gn    0  0  sky130_fd_pr__nfet_01v8     L={l_nfet_01v8}     W={w_op} nf={nf_op} mult=1 m=1
XP    dn gp    sp sp sky130_fd_pr__pfet_01v8     L={l_pfet_01v8}     W={w_op} nf={nf_op} mult=1 m=1

* supplies and gates
Vds   dn    0     {vdd/2}
Vdd   sp    0     {vdd}
VGNLVT gnlvt 0     dc {vgs_nfet_01v8_lvt} ac 1
VGPLVT sp    gplvt dc {vgs_pfet_01v8_lvt} ac 1
VGN    gn    0     dc {vgs_nfet_01v8}     ac 1
VGP    sp    gp    dc {vgs_pfet_01v8}     ac 1

.control
op
let gm_nfet_01v8_lvt = @m.xnlvt.msky130_fd_pr__nfet_01v8_lvt[gm]
let id_nfet_01v8_lvt = @m.xnlvt.msky130_fd_pr__nfet_01v8_lvt[id]
let gds_nfet_01v8_lvt = @m.xnlvt.msky130_fd_pr__nfet_01v8_lvt[gds]
let gm_pfet_01v8_lvt = @m.xplvt.msky130_fd_pr__pfet_01v8_lvt[gm]
let id_pfet_01v8_lvt = @m.xplvt.msky130_fd_pr__pfet_01v8_lvt[id]
let gds_pfet_01v8_lvt = @m.xplvt.msky130_fd_pr__pfet_01v8_lvt[gds]
let gm_nfet_01v8 = @m.xn.msky130_fd_pr__nfet_01v8[gm]
let id_nfet_01v8 = @m.xn.msky130_fd_pr__nfet_01v8[id]
let gds_nfet_01v8 = @m.xn.msky130_fd_pr__nfet_01v8[gds]
let gm_pfet_01v8 = @m.xp.msky130_fd_pr__pfet_01v8[gm]
let id_pfet_01v8 = @m.xp.msky130_fd_pr__pfet_01v8[id]
let gds_pfet_01v8 = @m.xp.msky130_fd_pr__pfet_01v8[gds]
print gm_nfet_01v8_lvt id_nfet_01v8_lvt gds_nfet_01v8_lvt
print gm_pfet_01v8_lvt id_pfet_01v8_lvt gds_pfet_01v8_lvt
print gm_nfet_01v8 id_nfet_01v8 gds_nfet_01v8
print gm_pfet_01v8 id_pfet_01v8 gds_pfet_01v8

* Gate capacitance, overlaps included, from the gate current at 1 MHz
ac lin 1 1e6 1e6
let cgg_nfet_01v8_lvt = abs(imag(i(vgnlvt))) / (2 * pi * 1e6)
let cgg_pfet_01v8_lvt = abs(imag(i(vgplvt))) / (2 * pi * 1e6)
let cgg_nfet_01v8 = abs(imag(i(vgn))) / (2 * pi * 1e6)
let cgg_pfet_01v8 = abs(imag(i(vgp))) / (2 * pi * 1e6)
print cgg_nfet_01v8_lvt cgg_pfet_01v8_lvt cgg_nfet_01v8 cgg_pfet_01v8
.endc
