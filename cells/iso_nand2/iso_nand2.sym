v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="* iso_nand2 is a leaf of its own, defined once in netlist/iso_nand2.spice"
}
V {}
S {}
E {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 5 -30 {}
L 4 -30 30 5 30 {}
A 4 5 0 30 270 180 {}
A 4 40 0 5 0 360 {}
L 4 45 0 60 0 {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
L 4 -10 -50 -10 -30 {}
L 4 -10 30 -10 50 {}
T {@name} 15 -62 0 0 0.2 0.2 {}
T {@symname} 15 48 0 0 0.2 0.2 {}
T {A} -55 -34 0 0 0.15 0.15 {}
T {B} -55 6 0 0 0.15 0.15 {}
T {Y} 55 -14 0 1 0.15 0.15 {}
T {VDD} -6 -48 0 0 0.15 0.15 {}
T {VSS} -6 36 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=B dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -12.5 -52.5 -7.5 -47.5 {name=VDD dir=inout}
B 5 -12.5 47.5 -7.5 52.5 {name=VSS dir=inout}
