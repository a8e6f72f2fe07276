v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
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
T {BL} -75 -6 0 0 0.18 0.18 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=BL dir=in}
L 4 -100 20 -80 20 {}
T {BLB} -75 14 0 0 0.18 0.18 {}
B 5 -102.5 17.5 -97.5 22.5 {name=BLB dir=in}
L 4 -100 40 -80 40 {}
T {SAE} -75 34 0 0 0.18 0.18 {}
B 5 -102.5 37.5 -97.5 42.5 {name=SAE dir=in}
L 4 -100 60 -80 60 {}
T {GRST} -75 54 0 0 0.18 0.18 {}
B 5 -102.5 57.5 -97.5 62.5 {name=GRST dir=in}
L 4 80 0 100 0 {}
T {OUT} 75 -6 0 1 0.18 0.18 {}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
L 4 80 20 100 20 {}
T {VVDD} 75 14 0 1 0.18 0.18 {}
B 5 97.5 17.5 102.5 22.5 {name=VVDD dir=inout}
L 4 80 40 100 40 {}
T {VSS} 75 34 0 1 0.18 0.18 {}
B 5 97.5 37.5 102.5 42.5 {name=VSS dir=inout}
