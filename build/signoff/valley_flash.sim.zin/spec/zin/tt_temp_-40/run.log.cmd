cd /work/main/build/signoff/valley_flash.sim.zin/spec/zin/tt_temp_-40 && stdbuf -oL ngspice -b /work/main/build/signoff/valley_flash.sim.zin/spec/zin/tt_temp_-40/run.sp
