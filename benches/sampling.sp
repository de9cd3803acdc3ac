valley-flash sampling bench
*------------------------------------------------------------------------------
* sampling.sp
* Effective sampling instant before the clock edge
*------------------------------------------------------------------------------
* The input steps across threshold 4, from center - 5 uA to center + 5 uA and
* then back, at tau before the deciding edge, with tau swept from 0.6 to
* 2.25 ns in 50 ps steps (34 cycles each way). Each level holds until 0.3 ns
* after its edge. The decision flips where tau equals the effective sampling
* lead. The model bench sets center to the threshold that it has measured.
* A step later than half the window (0.83 ns before the edge) cannot win the
* decision, so the sweep starts at 0.6 ns to save run time.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

* sweep
.param center = 5
.param tedge0 = {tclk0 + 4*tclk}
.param nsweep = 34
.param tau0   = 0.6n
.param dtau   = 50p
.param tramp  = 50p
.param thold  = 0.3n

* cycle m is decided at tedge0 + m*tclk; part 0 steps up, part 1 steps down
.func cycle()  {ceil((time - tedge0 - thold)/tclk)}
.func part()   {floor(cycle()/nsweep)}
.func tau()    {tau0 + dtau*(cycle() - nsweep*part())}
.func stepped() {min(max((time - tedge0 - cycle()*tclk + tau())/tramp + 0.5, 0), 1)}
Bid     id  0  v = (cycle() < 0 || part() > 1) ? center - 5 : (part() == 0) ? center - 5 + 10*stepped() : center + 5 - 10*stepped()

* KLU cuts a tenth to a quarter of the transient's CPU time on the extracted core.
.options klu

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
tran 100p 243.3n
set wr_singlescale
set wr_vecnames
wrdata sampling.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
