v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xref_dc: rail currents, supply current and the operating point from both starts} -160 -300 0 0 0.3 0.3 {}
C {ddcc_xref.sym} 0 0 0 0 {name=xref}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} 100 -20 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 100 20 0 1 {name=l4 lab=PB}
C {ddcc_xref.sym} 0 160 0 0 {name=xlow}
C {lab_pin.sym} -100 140 0 0 {name=l5 lab=VDDS}
C {lab_pin.sym} -100 180 0 0 {name=l6 lab=0}
C {lab_pin.sym} 100 140 0 1 {name=l7 lab=NB_LOW}
C {lab_pin.sym} 100 180 0 1 {name=l8 lab=PB_LOW}
C {ddcc_xref.sym} 0 320 0 0 {name=xhigh}
C {lab_pin.sym} -100 300 0 0 {name=l9 lab=VDDS}
C {lab_pin.sym} -100 340 0 0 {name=l10 lab=0}
C {lab_pin.sym} 100 300 0 1 {name=l11 lab=NB_HIGH}
C {lab_pin.sym} 100 340 0 1 {name=l12 lab=PB_HIGH}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MCOPYN
L=4
W=40
nf=10
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=CN}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 320 0 0 1 {name=l15 lab=0}
C {lab_pin.sym} 320 30 0 1 {name=l16 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MCOPYP
L=4
W=40
nf=10
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 520 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 520 30 0 1 {name=l20 lab=CP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 160 0 0 {name=MLOWN
L=4
W=40
nf=10
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 130 0 1 {name=l21 lab=CNL}
C {lab_pin.sym} 280 160 0 0 {name=l22 lab=NB_LOW}
C {lab_pin.sym} 320 160 0 1 {name=l23 lab=0}
C {lab_pin.sym} 320 190 0 1 {name=l24 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 320 0 0 {name=MHIGHN
L=4
W=40
nf=10
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 290 0 1 {name=l25 lab=CNH}
C {lab_pin.sym} 280 320 0 0 {name=l26 lab=NB_HIGH}
C {lab_pin.sym} 320 320 0 1 {name=l27 lab=0}
C {lab_pin.sym} 320 350 0 1 {name=l28 lab=0}
C {vsource.sym} 700 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 700 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 700 30 0 0 {name=l30 lab=0}
C {vsource.sym} 800 0 0 0 {name=VCN value=0.6 savecurrent=false}
C {lab_pin.sym} 800 -30 0 0 {name=l31 lab=CN}
C {lab_pin.sym} 800 30 0 0 {name=l32 lab=0}
C {vsource.sym} 900 0 0 0 {name=VCP value=1.0 savecurrent=false}
C {lab_pin.sym} 900 -30 0 0 {name=l33 lab=CP}
C {lab_pin.sym} 900 30 0 0 {name=l34 lab=0}
C {vsource.sym} 700 160 0 0 {name=VDDS value="'vdd'" savecurrent=false}
C {lab_pin.sym} 700 130 0 0 {name=l35 lab=VDDS}
C {lab_pin.sym} 700 190 0 0 {name=l36 lab=0}
C {vsource.sym} 800 160 0 0 {name=VCNL value=0.6 savecurrent=false}
C {lab_pin.sym} 800 130 0 0 {name=l37 lab=CNL}
C {lab_pin.sym} 800 190 0 0 {name=l38 lab=0}
C {vsource.sym} 800 320 0 0 {name=VCNH value=0.6 savecurrent=false}
C {lab_pin.sym} 800 290 0 0 {name=l39 lab=CNH}
C {lab_pin.sym} 800 350 0 0 {name=l40 lab=0}
C {code_shown.sym} 0 420 0 0 {name=control only_toplevel=false value="
* xlow starts with every inner node at 0 V and xhigh with every one at VDD,
* under a static supply. An operating point with node sets cannot show the
* zero-current state, because gmin stepping leaves the node sets behind.
* The copies are ten units wide, so that their own mismatch stays small;
* currents print in uA per 4/4 unit.
.ic v(xlow.p)=0 v(xlow.mp)=0 v(xlow.mg)=0 v(xlow.mh)=0 v(xlow.mn)=0
+ v(xlow.g)=0 v(xlow.h)=0 v(xlow.x)=0 v(xlow.d3)=0
+ v(xlow.s)=0 v(xlow.np)=0 v(nb_low)=0 v(pb_low)=0
.ic v(xhigh.p)='vdd' v(xhigh.mp)='vdd' v(xhigh.mg)='vdd' v(xhigh.mh)='vdd'
+ v(xhigh.mn)='vdd' v(xhigh.g)='vdd' v(xhigh.h)='vdd' v(xhigh.x)='vdd'
+ v(xhigh.d3)='vdd' v(xhigh.s)='vdd' v(xhigh.np)='vdd'
+ v(nb_high)='vdd' v(pb_high)='vdd'
.options reltol=1e-4 method=gear
.control
op
let inb = -1e6 * i(vcn) / 10
let ipb = 1e6 * i(vcp) / 10
let idd = -1e6 * i(vdd) - 10 * ipb
print inb ipb idd
tran 0.1u 300u uic
let last = length(time) - 1
let inb_low = -1e6 * vcnl#branch[last] / 10
let inb_high = -1e6 * vcnh#branch[last] / 10
print inb_low inb_high
.endc
"}
