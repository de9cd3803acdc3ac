valley-flash settling bench
*------------------------------------------------------------------------------
* settling.sp
* Signal-path settling after full-scale jumps
*------------------------------------------------------------------------------
* The input holds -40 uA, jumps to +40 uA 0.3 ns after the rising edge at
* tclk0 + 3*tclk and back to -40 uA 0.3 ns after the edge at tclk0 + 8*tclk,
* as the function bench jumps. Five cycles a level leave every path settled
* before the next jump. The record keeps the comparison nodes, the fold nodes
* and the fan-out input nodes, all nets that the core keeps.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param trise = {tclk0 + 3*tclk + 0.3n}
.param tfall = {tclk0 + 8*tclk + 0.3n}
Bid     id  0  v = (time < trise) ? -40 : (time < tfall) ? 40 : -40

.options klu

.control
set num_threads=1
save v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(inp) v(inn)
+ v(xdut.q1p) v(xdut.q2p) v(xdut.q3p) v(xdut.q4p) v(xdut.q5p) v(xdut.q6p)
+ v(xdut.q1n) v(xdut.q2n) v(xdut.q3n) v(xdut.q4n) v(xdut.q5n) v(xdut.q6n)
+ v(xdut.xcore.xsump_fold) v(xdut.xcore.xsumn_fold) v(xdut.xcore.dp) v(xdut.xcore.dn)
tran 20p 45.8n
set wr_singlescale
set wr_vecnames
wrdata settling.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(inp) v(inn)
+ v(xdut.q1p) v(xdut.q2p) v(xdut.q3p) v(xdut.q4p) v(xdut.q5p) v(xdut.q6p)
+ v(xdut.q1n) v(xdut.q2n) v(xdut.q3n) v(xdut.q4n) v(xdut.q5n) v(xdut.q6n)
+ v(xdut.xcore.xsump_fold) v(xdut.xcore.xsumn_fold) v(xdut.xcore.dp) v(xdut.xcore.dn)
.endc
.end
