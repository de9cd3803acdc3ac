valley-flash summing-node common-mode bench
*------------------------------------------------------------------------------
* summing_cm.sp
* Summing-node voltages during the full-scale sine
*------------------------------------------------------------------------------
* The sndr bench's stimulus and record length, with both summing nodes written
* out at 20 ps, so that the kick of each clock edge is resolved.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param fsig   = {7/128/tclk}
Vid     id  0  sin(0 35 {fsig} {tclk0 - 0.25*tclk})

.control
set num_threads=1
save v(clk) v(id) v(inp) v(inn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 50p 455.85n
set wr_singlescale
set wr_vecnames
wrdata summing_cm.txt v(clk) v(id) v(inp) v(inn) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
