cd /work/main/build/signoff/probe.sim.function/spec/function/ff_hot && stdbuf -oL ngspice -b /work/main/build/signoff/probe.sim.function/spec/function/ff_hot/run.sp
