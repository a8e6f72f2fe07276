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
L 4 -80 360 80 360 {}
L 4 -80 -20 -80 360 {}
L 4 80 -20 80 360 {}
T {@symname} -40 364 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {A0} -75 -6 0 0 0.18 0.18 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=A0 dir=in}
L 4 -100 20 -80 20 {}
T {A1} -75 14 0 0 0.18 0.18 {}
B 5 -102.5 17.5 -97.5 22.5 {name=A1 dir=in}
L 4 -100 40 -80 40 {}
T {A2} -75 34 0 0 0.18 0.18 {}
B 5 -102.5 37.5 -97.5 42.5 {name=A2 dir=in}
L 4 -100 60 -80 60 {}
T {A3} -75 54 0 0 0.18 0.18 {}
B 5 -102.5 57.5 -97.5 62.5 {name=A3 dir=in}
L 4 -100 80 -80 80 {}
T {AB0} -75 74 0 0 0.18 0.18 {}
B 5 -102.5 77.5 -97.5 82.5 {name=AB0 dir=in}
L 4 -100 100 -80 100 {}
T {AB1} -75 94 0 0 0.18 0.18 {}
B 5 -102.5 97.5 -97.5 102.5 {name=AB1 dir=in}
L 4 -100 120 -80 120 {}
T {AB2} -75 114 0 0 0.18 0.18 {}
B 5 -102.5 117.5 -97.5 122.5 {name=AB2 dir=in}
L 4 -100 140 -80 140 {}
T {AB3} -75 134 0 0 0.18 0.18 {}
B 5 -102.5 137.5 -97.5 142.5 {name=AB3 dir=in}
L 4 -100 160 -80 160 {}
T {WLEN} -75 154 0 0 0.18 0.18 {}
B 5 -102.5 157.5 -97.5 162.5 {name=WLEN dir=in}
L 4 80 0 100 0 {}
T {WL0} 75 -6 0 1 0.18 0.18 {}
B 5 97.5 -2.5 102.5 2.5 {name=WL0 dir=out}
L 4 80 20 100 20 {}
T {WL1} 75 14 0 1 0.18 0.18 {}
B 5 97.5 17.5 102.5 22.5 {name=WL1 dir=out}
L 4 80 40 100 40 {}
T {WL2} 75 34 0 1 0.18 0.18 {}
B 5 97.5 37.5 102.5 42.5 {name=WL2 dir=out}
L 4 80 60 100 60 {}
T {WL3} 75 54 0 1 0.18 0.18 {}
B 5 97.5 57.5 102.5 62.5 {name=WL3 dir=out}
L 4 80 80 100 80 {}
T {WL4} 75 74 0 1 0.18 0.18 {}
B 5 97.5 77.5 102.5 82.5 {name=WL4 dir=out}
L 4 80 100 100 100 {}
T {WL5} 75 94 0 1 0.18 0.18 {}
B 5 97.5 97.5 102.5 102.5 {name=WL5 dir=out}
L 4 80 120 100 120 {}
T {WL6} 75 114 0 1 0.18 0.18 {}
B 5 97.5 117.5 102.5 122.5 {name=WL6 dir=out}
L 4 80 140 100 140 {}
T {WL7} 75 134 0 1 0.18 0.18 {}
B 5 97.5 137.5 102.5 142.5 {name=WL7 dir=out}
L 4 80 160 100 160 {}
T {WL8} 75 154 0 1 0.18 0.18 {}
B 5 97.5 157.5 102.5 162.5 {name=WL8 dir=out}
L 4 80 180 100 180 {}
T {WL9} 75 174 0 1 0.18 0.18 {}
B 5 97.5 177.5 102.5 182.5 {name=WL9 dir=out}
L 4 80 200 100 200 {}
T {WL10} 75 194 0 1 0.18 0.18 {}
B 5 97.5 197.5 102.5 202.5 {name=WL10 dir=out}
L 4 80 220 100 220 {}
T {WL11} 75 214 0 1 0.18 0.18 {}
B 5 97.5 217.5 102.5 222.5 {name=WL11 dir=out}
L 4 80 240 100 240 {}
T {WL12} 75 234 0 1 0.18 0.18 {}
B 5 97.5 237.5 102.5 242.5 {name=WL12 dir=out}
L 4 80 260 100 260 {}
T {WL13} 75 254 0 1 0.18 0.18 {}
B 5 97.5 257.5 102.5 262.5 {name=WL13 dir=out}
L 4 80 280 100 280 {}
T {WL14} 75 274 0 1 0.18 0.18 {}
B 5 97.5 277.5 102.5 282.5 {name=WL14 dir=out}
L 4 80 300 100 300 {}
T {WL15} 75 294 0 1 0.18 0.18 {}
B 5 97.5 297.5 102.5 302.5 {name=WL15 dir=out}
L 4 80 320 100 320 {}
T {VVDD} 75 314 0 1 0.18 0.18 {}
B 5 97.5 317.5 102.5 322.5 {name=VVDD dir=inout}
L 4 80 340 100 340 {}
T {VSS} 75 334 0 1 0.18 0.18 {}
B 5 97.5 337.5 102.5 342.5 {name=VSS dir=inout}
