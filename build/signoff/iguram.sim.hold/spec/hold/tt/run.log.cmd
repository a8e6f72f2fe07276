cd /work/main/build/signoff/iguram.sim.hold/spec/hold/tt && stdbuf -oL ngspice -b /work/main/build/signoff/iguram.sim.hold/spec/hold/tt/run.sp
