v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* iso_and2 is a leaf of its own, defined once in netlist/iso_and2.spice"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
T {@symname} -40 104 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {A} -75 -6 0 0 0.18 0.18 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A dir=in}
L 4 -100 20 -80 20 {}
T {B} -75 14 0 0 0.18 0.18 {}
B 5 -102.5 17.5 -97.5 22.5 {name=B dir=in}
L 4 -100 40 -80 40 {}
T {Y} -75 34 0 0 0.18 0.18 {}
B 5 -102.5 37.5 -97.5 42.5 {name=Y dir=out}
L 4 -100 60 -80 60 {}
T {VDD} -75 54 0 0 0.18 0.18 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VDD dir=inout}
L 4 -100 80 -80 80 {}
T {VSS} -75 74 0 0 0.18 0.18 {}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
