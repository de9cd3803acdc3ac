valley-flash outer sampling bench
*------------------------------------------------------------------------------
* sampling_outer.sp
* Sampling lead of full-scale steps about T1 or T6
*------------------------------------------------------------------------------
* With side = 1 the input steps from -35 uA to T6 + 5 uA (decided by t6), and
* with side = -1 from +35 uA to T1 - 5 uA (decided by t1). Each step passes
* its threshold at tau before its deciding edge, holds until 0.3 ns after it
* and takes three cycles, because a full-scale step needs more than a period
* of lead.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

* sweep
.param side   = 1
.param outer  = 25
.param swing  = 35
.param over   = 5
.param tedge0 = {tclk0 + 4*tclk}
.param slots  = 3
.param nsweep = 50
.param tau0   = 1.5n
.param dtau   = 0.1n
.param tramp  = 50p
.param thold  = 0.3n
.param span   = {outer + over + swing}
.param cross  = {(outer + swing)/span}

* cycle m is decided at tedge0 + m*tclk, and slot k at the last of its cycles.
* The half cycle inside floor() is needed, because ngspice's floor(75/3) gives
* 24 and would move every slot's hold one cycle past its deciding edge.
.func cycle()   {ceil((time - tedge0 - thold)/tclk)}
.func slot()    {floor((cycle() + 0.5)/slots)}
.func tau()     {tau0 + dtau*slot()}
.func decided() {tedge0 + (slots*slot() + slots - 1)*tclk}
.func stepped() {min(max((time - decided() + tau())/tramp + cross, 0), 1)}
Bid     id  0  v = (cycle() < 0 || slot() >= nsweep) ? -({side})*swing : ({side})*(span*stepped() - swing)

* The 25 ps step keeps each threshold crossing on the record within a few ps.
* The run ends 0.67 ns after the edge that follows the last deciding one.
.csparam tstop = {tedge0 + slots*nsweep*tclk + 0.67n}
.control
set num_threads=1
save v(clk) v(id) v(t1) v(t6)
tran 25p $&tstop
set wr_singlescale
set wr_vecnames
wrdata sampling_outer.txt v(clk) v(id) v(t1) v(t6)
.endc
.end
