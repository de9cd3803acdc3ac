valley-flash delay bench
*------------------------------------------------------------------------------
* delay.sp
* Clock to latched output at LSB/4 overdrive
*------------------------------------------------------------------------------
* Each comparator in turn sees T_k - 2.5 uA and T_k + 2.5 uA on alternate
* cycles, four cycles each. The input changes 0.3 ns after the rising edge, so
* the path must settle within one cycle, as in the modulator.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param tstep0 = {tclk0 + 2*tclk + 0.3n}
Bid     id  0  v = (time < tstep0) ? -27.5 : 10*floor(floor((time - tstep0)/tclk)/4) - 25 + 2.5*(2*(floor((time - tstep0)/tclk) - 2*floor(floor((time - tstep0)/tclk)/2)) - 1)

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 100p 93n
set wr_singlescale
set wr_vecnames
wrdata delay.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
