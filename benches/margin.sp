valley-flash margin bench
*------------------------------------------------------------------------------
* margin.sp
* Slowest decisions, at 0.25 uA overdrive
*------------------------------------------------------------------------------
* As the delay bench, but at T_k - 0.25 uA and T_k + 0.25 uA. The record adds
* each comparator's done flag and reset gate, so that a reset closing before
* its comparator has decided shows.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param tstep0 = {tclk0 + 2*tclk + 0.3n}
Bid     id  0  v = (time < tstep0) ? -25.25 : 10*floor(floor((time - tstep0)/tclk)/4) - 25 + 0.25*(2*(floor((time - tstep0)/tclk) - 2*floor(floor((time - tstep0)/tclk)/2)) - 1)

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(xdut.done1) v(xdut.done2) v(xdut.done3) v(xdut.done4) v(xdut.done5) v(xdut.done6)
+ v(xdut.xrst1.rst) v(xdut.xrst2.rst) v(xdut.xrst3.rst) v(xdut.xrst4.rst) v(xdut.xrst5.rst) v(xdut.xrst6.rst)
tran 100p 93n
set wr_singlescale
set wr_vecnames
wrdata margin.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
+ v(xdut.done1) v(xdut.done2) v(xdut.done3) v(xdut.done4) v(xdut.done5) v(xdut.done6)
+ v(xdut.xrst1.rst) v(xdut.xrst2.rst) v(xdut.xrst3.rst) v(xdut.xrst4.rst) v(xdut.xrst5.rst) v(xdut.xrst6.rst)
.endc
.end
