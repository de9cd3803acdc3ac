cd /work/main/build/signoff/valley_flash.sim.zin/spec/zin/tt_temp_125 && stdbuf -oL ngspice -b /work/main/build/signoff/valley_flash.sim.zin/spec/zin/tt_temp_125/run.sp
