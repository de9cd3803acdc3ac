cd /work/main/build/signoff/valley_flash.sim.stability/spec/stability/tt_temp_-40 && stdbuf -oL ngspice -b /work/main/build/signoff/valley_flash.sim.stability/spec/stability/tt_temp_-40/run.sp
