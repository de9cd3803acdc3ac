valley-flash model thresholds bench
*------------------------------------------------------------------------------
* model_thresholds.sp
* Wide up and down ramps for the model's thresholds
*------------------------------------------------------------------------------
* Four cycles at -45 uA, up to +45 uA in 2 uA steps, then down from +44 uA
* to -44 uA. The mean of both crossings resolves half a step, and the ramps
* reach 20 uA past the outer thresholds, so a threshold far off its place
* still gives a figure.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param tstep0 = {tclk0 + 4*tclk + 0.3n}
Bid     id  0  v = (time < tstep0) ? -45 : (floor((time - tstep0)/tclk) <= 45) ? -45 + 2*floor((time - tstep0)/tclk) : 44 - 2*(floor((time - tstep0)/tclk) - 46)

* KLU cuts a tenth to a quarter of the transient's CPU time on the extracted core.
.options klu

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 100p 323n
set wr_singlescale
set wr_vecnames
wrdata model_thresholds.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
