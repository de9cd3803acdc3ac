valley-flash delay bench
*------------------------------------------------------------------------------
* delay.sp
* Clock to latched output at LSB/4 overdrive
*------------------------------------------------------------------------------
* Each comparator in turn sees T_k - 2.5 uA and T_k + 2.5 uA on alternate
* cycles, four cycles each. The input changes 0.3 ns after the rising edge, so
* the path must settle within one cycle, as in the modulator. T_k are the
* ideal thresholds; the model bench sets them to those that it has measured.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param center1 = -25
.param center2 = -15
.param center3 = -5
.param center4 = 5
.param center5 = 15
.param center6 = 25
.param tstep0  = {tclk0 + 2*tclk + 0.3n}

* T_k of step group j, and 10 uA past T_6 after the last group
.func center(j) {(j < 1) ? center1 : (j < 2) ? center2 : (j < 3) ? center3 : (j < 4) ? center4 : (j < 5) ? center5 : (j < 6) ? center6 : center6 + 10}
.func cycle()   {floor((time - tstep0)/tclk)}
Bid     id  0  v = (time < tstep0) ? center1 - 2.5 : center(floor(cycle()/4)) + 2.5*(2*(cycle() - 2*floor(cycle()/2)) - 1)

* KLU cuts a tenth to a quarter of the transient's CPU time on the extracted core.
.options klu

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 100p 93n
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
