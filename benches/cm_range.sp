valley-flash input common-mode range bench
*------------------------------------------------------------------------------
* cm_range.sp
* Function staircase with common-mode input current
*------------------------------------------------------------------------------
* The function bench's staircase, with icm microamps more driven into each
* summing node from vmid, on top of what the 10 kOhm returns carry. The
* outer comparison nodes and the trim gate are written out.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

.param icm = 0

* common-mode current into both summing nodes
Icmp    vmids  inp  {icm*1u}
Icmn    vmids  inn  {icm*1u}

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param tstep0 = {tclk0 + 0.3n}
Bid     id  0  v = (time < tstep0) ? -40 : (floor((time - tstep0)/tclk/3) <= 8) ? -40 + 10*floor((time - tstep0)/tclk/3) : (floor((time - tstep0)/tclk/3) == 9) ? -40 : 40

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(inp) v(xdut.trim)
+ v(xdut.q1p) v(xdut.q1n) v(xdut.q6p) v(xdut.q6n)
tran 100p 119.2n

* reset phase at 0 uA
meas tran op_x_v          find v(inp)        at=49.5n
meas tran op_trim_gate_v  find v(xdut.trim)  at=49.5n

set wr_singlescale
set wr_vecnames
wrdata cm_range.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(xdut.trim)
+ v(xdut.q1p) v(xdut.q1n) v(xdut.q6p) v(xdut.q6n)
.endc
.end
