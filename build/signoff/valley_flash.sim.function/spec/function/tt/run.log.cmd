cd /work/main/build/signoff/valley_flash.sim.function/spec/function/tt && stdbuf -oL ngspice -b /work/main/build/signoff/valley_flash.sim.function/spec/function/tt/run.sp
