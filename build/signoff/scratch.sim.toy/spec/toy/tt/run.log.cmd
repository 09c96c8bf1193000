cd /work/main/build/signoff/scratch.sim.toy/spec/toy/tt && stdbuf -oL ngspice -b /work/main/build/signoff/scratch.sim.toy/spec/toy/tt/run.sp
