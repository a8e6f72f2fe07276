v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
L 4 20 0 60 0 {}
L 4 -60 0 -20 0 {}
L 4 0 -50 0 -10 {}
L 4 0 10 0 50 {}
T {@name} 15 -62 0 0 0.2 0.2 {}
T {@symname} 15 48 0 0 0.2 0.2 {}
T {A} -55 -14 0 0 0.15 0.15 {}
T {Y} 55 -14 0 1 0.15 0.15 {}
T {VVDD} 4 -48 0 0 0.15 0.15 {}
T {VSS} 4 36 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=VVDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
