v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {xref_ramp: rail current after a supply ramp from 0 V in 1 us and in 1 ms} -160 -300 0 0 0.3 0.3 {}
C {ddcc_xref.sym} 0 0 0 0 {name=xramp}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=VRAMP}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=0}
C {lab_pin.sym} 100 -20 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 100 20 0 1 {name=l4 lab=PB}
C {ddcc_xref.sym} 0 160 0 0 {name=xstatic}
C {lab_pin.sym} -100 140 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} -100 180 0 0 {name=l6 lab=0}
C {lab_pin.sym} 100 140 0 1 {name=l7 lab=NB_STATIC}
C {lab_pin.sym} 100 180 0 1 {name=l8 lab=PB_STATIC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MCOPY
L=4
W=40
nf=10
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=CN}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=0}
C {lab_pin.sym} 320 30 0 1 {name=l12 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 160 0 0 {name=MCOPYS
L=4
W=40
nf=10
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 130 0 1 {name=l13 lab=CNS}
C {lab_pin.sym} 280 160 0 0 {name=l14 lab=NB_STATIC}
C {lab_pin.sym} 320 160 0 1 {name=l15 lab=0}
C {lab_pin.sym} 320 190 0 1 {name=l16 lab=0}
C {vsource.sym} 600 0 0 0 {name=VRAMP value="pwl(0 0 'tramp' 'vdd')" savecurrent=false}
C {lab_pin.sym} 600 -30 0 0 {name=l17 lab=VRAMP}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=0}
C {vsource.sym} 700 0 0 0 {name=VDD value="'vdd'" savecurrent=false}
C {lab_pin.sym} 700 -30 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 700 30 0 0 {name=l20 lab=0}
C {vsource.sym} 800 0 0 0 {name=VCN value=0.6 savecurrent=false}
C {lab_pin.sym} 800 -30 0 0 {name=l21 lab=CN}
C {lab_pin.sym} 800 30 0 0 {name=l22 lab=0}
C {vsource.sym} 900 0 0 0 {name=VCNS value=0.6 savecurrent=false}
C {lab_pin.sym} 900 -30 0 0 {name=l23 lab=CNS}
C {lab_pin.sym} 900 30 0 0 {name=l24 lab=0}
C {code_shown.sym} 0 280 0 0 {name=control only_toplevel=false value="
* Settling runs from the end of the ramp until the ramped copy stays within
* 1 % of the static one, and is zero if it got there during the ramp. A ramp
* that never gets there prints the whole remaining time and a final ratio
* away from 1. The default tolerances
* leave about 1 % of numerical error in the copy's current, so they are tightened.
.param tramp=1u
.options reltol=1e-4 method=gear
.control
op
let istatic = -i(vcns)
set istatic = \\"$&istatic\\"
tran 1n 101u 0 20n uic
let error = abs(-i(vcn) / $istatic - 1)
let late = time * (error gt 0.01)
let after = vecmax(late) - 1u
let settle_fast_us = 1e6 * (after + abs(after)) / 2
let ratio_fast = -i(vcn)[length(time) - 1] / $istatic
print settle_fast_us ratio_fast
alterparam tramp=1m
reset
tran 1u 1.1m 0 1u uic
let error = abs(-i(vcn) / $istatic - 1)
let late = time * (error gt 0.01)
let after = vecmax(late) - 1m
let settle_slow_us = 1e6 * (after + abs(after)) / 2
let ratio_slow = -i(vcn)[length(time) - 1] / $istatic
print settle_slow_us ratio_slow
.endc
"}
