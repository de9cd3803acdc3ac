cd /work/main/build/signoff/valley_flash.sim.stability/spec/stability/tt_temp_125 && stdbuf -oL ngspice -b /work/main/build/signoff/valley_flash.sim.stability/spec/stability/tt_temp_125/run.sp
