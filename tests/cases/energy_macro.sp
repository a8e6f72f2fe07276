* energy test: an inverter behind a supply meter, with round capacitances
.option scale=1e-6

* device wrappers as the kit writes them
.subckt nfet d g s b
.param l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
mn d g s b nmodel l={l} w={w} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
.ends nfet
.subckt pfet d g s b
.param l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
mp d g s b pmodel l={l} w={w} nf={nf} ad={ad} as={as} pd={pd} ps={ps}
.ends pfet

* 10 fF/um2 of oxide and 1 fF/um2 of junction, no overlap, fringe or sidewall
.model nmodel.1 nmos level=54 lmin=1e-7 lmax=1e-5 wmin=1e-7 wmax=1e-4 epsrox=3.9
+ toxe={3.9*8.8541878128e-12/0.01} dlc=0 dwc=0 cgso=0 cgdo=0 cgsl=0 cgdl=0 cgbo=0 cf=0
+ cjs=1e-3 mjs=0 cjsws=0 cjswgs=0
.model pmodel.1 pmos level=54 lmin=1e-7 lmax=1e-5 wmin=1e-7 wmax=1e-4 epsrox=3.9
+ toxe={3.9*8.8541878128e-12/0.01} dlc=0 dwc=0 cgso=0 cgdo=0 cgsl=0 cgdl=0 cgbo=0 cf=0
+ cjs=1e-3 mjs=0 cjsws=0 cjswgs=0

.subckt stage a vdd vss
xp mid a vdd vdd pfet w=1 l=1 ad=1 as=1
xn mid a vss vss nfet w=1 l=1 ad=1 as=1
.ends stage

.subckt chip clk cen wen in out vdd vss
vmeter vdd vcore 0
xp out in vcore vcore pfet w=1 l=1 ad=1 as=1 pd=0 ps=0
xn out in vss vss nfet w='w_n' l=1 ad='w_n*1' as=1 pd=0 ps=0
cw out vss 3f
xs0 clk vcore vss stage
xs1 cen vcore vss stage
cwen wen vss 1f
.ends chip

.param w_n=1
vdd vdd 0 1.8
xdut clk cen wen in out vdd 0 chip
cl out 0 10f

.control
tran 0.1n 40n
meas tran p_mean avg i(vdd) from=10n to=30n
.endc
.end
