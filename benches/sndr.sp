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
Vid     id  0  sin(0 35 {fsig} {tclk0 - 0.25*tclk})

* KLU cuts a tenth to a quarter of the transient's CPU time on the extracted core.
.options klu

.control
set num_threads=1
save v(vdd) v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) i(Vdd)
tran 100p 455.85n

* mean supply power over the 128 recorded cycles
meas tran supply_a  avg i(Vdd)  from=28.667n to=455.33n
meas tran supply_v  avg v(vdd)  from=28.667n to=455.33n
let power_mw = -supply_a*supply_v*1000
print power_mw
set wr_singlescale
set wr_vecnames
wrdata sndr.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
