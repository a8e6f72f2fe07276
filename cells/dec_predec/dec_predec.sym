v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
L 4 0 -70 0 -50 {}
L 4 0 50 0 70 {}
T {@name} -75 -74 0 0 0.2 0.2 {}
T {@symname} -75 56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {A0} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {AB0} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {A1} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {AB1} -75 24 0 0 0.15 0.15 {}
L 4 80 -30 100 -30 {}
T {P0} 75 -36 0 1 0.15 0.15 {}
L 4 80 -10 100 -10 {}
T {P1} 75 -16 0 1 0.15 0.15 {}
L 4 80 10 100 10 {}
T {P2} 75 4 0 1 0.15 0.15 {}
L 4 80 30 100 30 {}
T {P3} 75 24 0 1 0.15 0.15 {}
T {VDD} 4 -48 0 0 0.15 0.15 {}
T {VSS} 4 36 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=A0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=A1 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=AB0 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=AB1 dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=P0 dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=P1 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=P2 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=P3 dir=out}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
