valley-flash sndr bench
*------------------------------------------------------------------------------
* sndr.sp
* Full-scale sine at 7/128 of the clock
*------------------------------------------------------------------------------
* Eight settling cycles, then a coherent record of 128 decisions. Power is the
* mean supply power over the record.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param fsig   = {7/128/tclk}
.param trec0  = {tclk0 + 8*tclk}
.param tstop  = {tclk0 + 136*tclk + 0.5n}
Vid     id  0  sin(0 35 {fsig} {tclk0 - 0.25*tclk})

.meas tran supply_a avg i(Vdd) from=trec0 to={trec0 + 128*tclk}
.meas tran power_mw param='-supply_a*vdd*1000'

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(Vdd)
tran 10p 455.85n
set wr_singlescale
set wr_vecnames
wrdata sndr.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
