valley-flash delay against overdrive bench
*------------------------------------------------------------------------------
* delay_overdrive.sp
* Clock to latched output over overdrive
*------------------------------------------------------------------------------
* As the delay bench, but comparator 4 (T = 5 uA) and then comparator 6
* (T = 25 uA) see T - od and T + od on alternate cycles, six cycles for each
* overdrive od of 0.25, 0.5, 1, 2.5, 5, 10 and 20 uA. The input changes 0.3 ns
* after the rising edge. At 20 uA the outer comparator is driven to 45 uA,
* 5 uA past the +-40 uA overrange.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

* cycle, group of six cycles, overdrive of the group
.param tstep0 = {tclk0 + 2*tclk + 0.3n}
Bcycle  cycle  0  v = (time < tstep0) ? 0 : floor((time - tstep0)/tclk)
Bgroup  group  0  v = floor(v(cycle)/6)
Bod     od     0  v = (v(group) - 7*floor(v(group)/7) < 0.5) ? 0.25 : (v(group) - 7*floor(v(group)/7) < 1.5) ? 0.5 : (v(group) - 7*floor(v(group)/7) < 2.5) ? 1 : (v(group) - 7*floor(v(group)/7) < 3.5) ? 2.5 : (v(group) - 7*floor(v(group)/7) < 4.5) ? 5 : (v(group) - 7*floor(v(group)/7) < 5.5) ? 10 : 20
Bid     id     0  v = ((v(group) < 6.5) ? 5 : 25) + v(od)*(2*(v(cycle) - 2*floor(v(cycle)/2)) - 1)

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 100p 295n
set wr_singlescale
set wr_vecnames
wrdata delay_overdrive.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
