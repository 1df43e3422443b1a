v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 80 -40 80 40 {}
L 7 -100 -20 -80 -20 {}
L 7 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VDD dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=NB dir=out}
B 5 97.5 17.5 102.5 22.5 {name=PB dir=out}
T {@symname} -40 -8 0 0 0.3 0.3 {}
T {@name} 85 -52 0 0 0.2 0.2 {}
T {VDD} -75 -26 0 0 0.2 0.2 {}
T {VSS} -75 14 0 0 0.2 0.2 {}
T {NB} 75 -26 0 1 0.2 0.2 {}
T {PB} 75 14 0 1 0.2 0.2 {}
