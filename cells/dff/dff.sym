v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* dff is a leaf of its own, defined once in netlist/dff.spice"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
T {@symname} -40 84 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {D} -75 -6 0 0 0.18 0.18 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=D dir=in}
L 4 -100 20 -80 20 {}
T {CK} -75 14 0 0 0.18 0.18 {}
B 5 -102.5 17.5 -97.5 22.5 {name=CK dir=in}
L 4 -100 40 -80 40 {}
T {CKB} -75 34 0 0 0.18 0.18 {}
B 5 -102.5 37.5 -97.5 42.5 {name=CKB dir=in}
L 4 80 0 100 0 {}
T {Q} 75 -6 0 1 0.18 0.18 {}
B 5 97.5 -2.5 102.5 2.5 {name=Q dir=out}
L 4 80 20 100 20 {}
T {QB} 75 14 0 1 0.18 0.18 {}
B 5 97.5 17.5 102.5 22.5 {name=QB dir=out}
L 4 80 40 100 40 {}
T {VDD} 75 34 0 1 0.18 0.18 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
L 4 80 60 100 60 {}
T {VSS} 75 54 0 1 0.18 0.18 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
