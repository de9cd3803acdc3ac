valley-flash thresholds bench
*------------------------------------------------------------------------------
* thresholds.sp
* Up and down ramps through the six thresholds
*------------------------------------------------------------------------------
* Four cycles at -31 uA, up to +31 uA in 0.5 uA steps, then down from
* +30.75 uA to -30.75 uA. The down ramp sits 0.25 uA off the up ramp, so the
* mean of both crossings resolves a quarter step. The ramps reach 6 uA past
* the outer thresholds, so every sample gives a figure up to 6 uA of error.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param tstep0 = {tclk0 + 4*tclk + 0.3n}
Bid     id  0  v = (time < tstep0) ? -31 : (floor((time - tstep0)/tclk) <= 124) ? -31 + 0.5*floor((time - tstep0)/tclk) : 30.75 - 0.5*(floor((time - tstep0)/tclk) - 125)

* KLU cuts a tenth to a quarter of the transient's CPU time on the extracted core.
.options klu

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 100p 851n
set wr_singlescale
set wr_vecnames
wrdata thresholds.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
