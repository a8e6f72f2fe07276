* model stage: sequencer in power-down with CLK running
* ----------------------------------------------------------------------------
* leak_seq.sp: sequencer held in power-down, 20 MHz at the CLK pin
* ----------------------------------------------------------------------------
.include header.spice
.include cells.spice
.include levels.spice
.include params.spice

* supplies: the sequencer's own, and one for its loads
vseq vseq 0 {vdd}
vdd  vdd  0 {vdd}

* pins: reset, PD held, CLK at 20 MHz
vrst rst_n 0 pwl(0 0 2n 0 2.1n {vdd})
vpd  pd    0 {vdd}
vcen cen   0 {vdd}
vclk clk   0 pulse(0 {vdd} 10n 0.1n 0.1n 24.9n 50n)

xseq    clk pd cen rst_n busy sleep vdis clamp iso_n grst rdy gclk vseq 0 iguram_seq
xheader vdd vvdd sleep vdis 0 header
xclamp  wl clamp 0 wlclamp
xbusy   0 iso_n busy vdd 0 iso_and2
cgclk   gclk 0 20f
cgrst   grst 0 20f

.save i(vseq)

* figures in the control block
.csparam vdd = {vdd}

* Limit steps to 20 ps, because coarser ones integrate the clock's charge
* pulses at the pin gate into a current of the wrong size.
.control
tran 20p 210n 100n 20p
meas tran i_avg avg i(vseq) from=110n to=210n
let i_seq = -i_avg
print i_seq
.endc
.end
