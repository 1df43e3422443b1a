v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gmid.sch : gm/Id sweep of the kit's 1.8 V MOS devices} -160 -420 0 0 0.4 0.4 {}
T {Each device is 5 um wide in one finger, with its drain at vdd/2 and its body at its source. Ep holds the PMOS gates at vdd - v(gn).} -160 -370 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mnfet_01v8_lvt_1
L=0.15
W=5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gn}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=0}
C {lab_pin.sym} 20 30 0 0 {name=l4 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=Mnfet_01v8_lvt_2
L=0.5
W=5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=0}
C {lab_pin.sym} 220 30 0 0 {name=l8 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=Mnfet_01v8_lvt_3
L=1
W=5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=mid}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=0}
C {lab_pin.sym} 420 30 0 0 {name=l12 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=Mnfet_01v8_lvt_4
L=2
W=5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=0}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=Mnfet_01v8_lvt_5
L=4
W=5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=gn}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=0}
C {lab_pin.sym} 820 30 0 0 {name=l20 lab=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=Mnfet_01v8_lvt_6
L=8
W=5
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=mid}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=gn}
C {lab_pin.sym} 1020 0 0 0 {name=l23 lab=0}
C {lab_pin.sym} 1020 30 0 0 {name=l24 lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 160 0 0 {name=Mpfet_01v8_lvt_1
L=0.35
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=sp}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=gp}
C {lab_pin.sym} 20 160 0 0 {name=l27 lab=sp}
C {lab_pin.sym} 20 190 0 0 {name=l28 lab=mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 160 0 0 {name=Mpfet_01v8_lvt_2
L=0.5
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l29 lab=sp}
C {lab_pin.sym} 180 160 0 0 {name=l30 lab=gp}
C {lab_pin.sym} 220 160 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 220 190 0 0 {name=l32 lab=mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 160 0 0 {name=Mpfet_01v8_lvt_3
L=1
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 0 {name=l33 lab=sp}
C {lab_pin.sym} 380 160 0 0 {name=l34 lab=gp}
C {lab_pin.sym} 420 160 0 0 {name=l35 lab=sp}
C {lab_pin.sym} 420 190 0 0 {name=l36 lab=mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 160 0 0 {name=Mpfet_01v8_lvt_4
L=2
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 0 {name=l37 lab=sp}
C {lab_pin.sym} 580 160 0 0 {name=l38 lab=gp}
C {lab_pin.sym} 620 160 0 0 {name=l39 lab=sp}
C {lab_pin.sym} 620 190 0 0 {name=l40 lab=mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 160 0 0 {name=Mpfet_01v8_lvt_5
L=4
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 0 {name=l41 lab=sp}
C {lab_pin.sym} 780 160 0 0 {name=l42 lab=gp}
C {lab_pin.sym} 820 160 0 0 {name=l43 lab=sp}
C {lab_pin.sym} 820 190 0 0 {name=l44 lab=mid}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 160 0 0 {name=Mpfet_01v8_lvt_6
L=8
W=5
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1020 130 0 0 {name=l45 lab=sp}
C {lab_pin.sym} 980 160 0 0 {name=l46 lab=gp}
C {lab_pin.sym} 1020 160 0 0 {name=l47 lab=sp}
C {lab_pin.sym} 1020 190 0 0 {name=l48 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Mnfet_01v8_1
L=0.15
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=mid}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 20 320 0 0 {name=l51 lab=0}
C {lab_pin.sym} 20 350 0 0 {name=l52 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=Mnfet_01v8_2
L=0.5
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 290 0 0 {name=l53 lab=mid}
C {lab_pin.sym} 180 320 0 0 {name=l54 lab=gn}
C {lab_pin.sym} 220 320 0 0 {name=l55 lab=0}
C {lab_pin.sym} 220 350 0 0 {name=l56 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=Mnfet_01v8_3
L=1
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 290 0 0 {name=l57 lab=mid}
C {lab_pin.sym} 380 320 0 0 {name=l58 lab=gn}
C {lab_pin.sym} 420 320 0 0 {name=l59 lab=0}
C {lab_pin.sym} 420 350 0 0 {name=l60 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=Mnfet_01v8_4
L=2
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 290 0 0 {name=l61 lab=mid}
C {lab_pin.sym} 580 320 0 0 {name=l62 lab=gn}
C {lab_pin.sym} 620 320 0 0 {name=l63 lab=0}
C {lab_pin.sym} 620 350 0 0 {name=l64 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=Mnfet_01v8_5
L=4
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 290 0 0 {name=l65 lab=mid}
C {lab_pin.sym} 780 320 0 0 {name=l66 lab=gn}
C {lab_pin.sym} 820 320 0 0 {name=l67 lab=0}
C {lab_pin.sym} 820 350 0 0 {name=l68 lab=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=Mnfet_01v8_6
L=8
W=5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 290 0 0 {name=l69 lab=mid}
C {lab_pin.sym} 980 320 0 0 {name=l70 lab=gn}
C {lab_pin.sym} 1020 320 0 0 {name=l71 lab=0}
C {lab_pin.sym} 1020 350 0 0 {name=l72 lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=Mpfet_01v8_1
L=0.15
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 450 0 0 {name=l73 lab=sp}
C {lab_pin.sym} -20 480 0 0 {name=l74 lab=gp}
C {lab_pin.sym} 20 480 0 0 {name=l75 lab=sp}
C {lab_pin.sym} 20 510 0 0 {name=l76 lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=Mpfet_01v8_2
L=0.5
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 450 0 0 {name=l77 lab=sp}
C {lab_pin.sym} 180 480 0 0 {name=l78 lab=gp}
C {lab_pin.sym} 220 480 0 0 {name=l79 lab=sp}
C {lab_pin.sym} 220 510 0 0 {name=l80 lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 400 480 0 0 {name=Mpfet_01v8_3
L=1
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 450 0 0 {name=l81 lab=sp}
C {lab_pin.sym} 380 480 0 0 {name=l82 lab=gp}
C {lab_pin.sym} 420 480 0 0 {name=l83 lab=sp}
C {lab_pin.sym} 420 510 0 0 {name=l84 lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=Mpfet_01v8_4
L=2
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 450 0 0 {name=l85 lab=sp}
C {lab_pin.sym} 580 480 0 0 {name=l86 lab=gp}
C {lab_pin.sym} 620 480 0 0 {name=l87 lab=sp}
C {lab_pin.sym} 620 510 0 0 {name=l88 lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 800 480 0 0 {name=Mpfet_01v8_5
L=4
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 450 0 0 {name=l89 lab=sp}
C {lab_pin.sym} 780 480 0 0 {name=l90 lab=gp}
C {lab_pin.sym} 820 480 0 0 {name=l91 lab=sp}
C {lab_pin.sym} 820 510 0 0 {name=l92 lab=mid}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=Mpfet_01v8_6
L=8
W=5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 450 0 0 {name=l93 lab=sp}
C {lab_pin.sym} 980 480 0 0 {name=l94 lab=gp}
C {lab_pin.sym} 1020 480 0 0 {name=l95 lab=sp}
C {lab_pin.sym} 1020 510 0 0 {name=l96 lab=mid}
C {vsource.sym} 0 720 0 0 {name=Vgs value="0"}
C {lab_pin.sym} 0 690 0 0 {name=l97 lab=gn}
C {lab_pin.sym} 0 750 0 0 {name=l98 lab=0}
C {vsource.sym} 200 720 0 0 {name=Vds value="'vdd/2'"}
C {lab_pin.sym} 200 690 0 0 {name=l99 lab=mid}
C {lab_pin.sym} 200 750 0 0 {name=l100 lab=0}
C {vsource.sym} 400 720 0 0 {name=Vdd value="'vdd'"}
C {lab_pin.sym} 400 690 0 0 {name=l101 lab=sp}
C {lab_pin.sym} 400 750 0 0 {name=l102 lab=0}
C {vcvs.sym} 640 720 0 0 {name=Ep value=1}
C {lab_pin.sym} 640 690 0 0 {name=l103 lab=sp}
C {lab_pin.sym} 640 750 0 0 {name=l104 lab=gp}
C {lab_pin.sym} 600 700 0 0 {name=l105 lab=gn}
C {lab_pin.sym} 600 740 0 0 {name=l106 lab=0}
C {code_shown.sym} 900 -300 0 0 {name=sweep
only_toplevel=false
value="* vdd and the model library come from the bench runner's header
.csparam vdd=\{vdd\}
.control
set wr_singlescale
set wr_vecnames
set vectors = ( )
foreach device nfet_01v8_lvt pfet_01v8_lvt nfet_01v8 pfet_01v8
  foreach index 1 2 3 4 5 6
    foreach quantity l w id gm gds cgg cgso cgdo
      set vectors = ( $vectors @m.xm\{$device\}_\{$index\}.msky130_fd_pr__\{$device\}[\{$quantity\}] )
    end
  end
end
save gn $vectors
dc vgs 0 $&vdd 0.005
wrdata gmid.dat $vectors
let points = length(gn)
print points
.endc
"}
