valley-flash function bench
*------------------------------------------------------------------------------
* function.sp
* Staircase through every code centre and past full scale
*------------------------------------------------------------------------------
* Three cycles a level: -40 to +40 uA in 10 uA steps, then -40 and +40 again.
* Each level changes 0.3 ns after a rising clock edge. The stack voltages are
* read in the reset phase of the 0 uA level, and the comparison-node window
* over every cycle after the first two.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param tstep0 = {tclk0 + 0.3n}
Bid     id  0  v = (time < tstep0) ? -40 : (floor((time - tstep0)/tclk/3) <= 8) ? -40 + 10*floor((time - tstep0)/tclk/3) : (floor((time - tstep0)/tclk/3) == 9) ? -40 : 40

* KLU cuts a tenth to a quarter of the transient's CPU time on the extracted core.
.options klu

.control
set num_threads=1
save v(vdd) v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(inp) v(xdut.gp) v(xdut.xcore.xsump_fold) v(xdut.xcore.dp) v(xdut.xcore.vbpc) v(xdut.xcore.vbfc) v(xdut.xcore.xfanp_s1) v(xdut.xcore.sense) v(xdut.trim) v(xdut.q1p) v(xdut.q1n) v(xdut.q6p) v(xdut.q6n)
tran 100p 119.2n

* stacks of the headroom table, reset phase at 0 uA
meas tran op_vdd_v         find v(vdd)                    at=49.5n
meas tran op_x_v           find v(inp)                    at=49.5n
meas tran op_g_v           find v(xdut.gp)                at=49.5n
meas tran op_fold_v        find v(xdut.xcore.xsump_fold)  at=49.5n
meas tran op_fc_gate_v     find v(xdut.xcore.vbfc)        at=49.5n
meas tran op_vbpc_v        find v(xdut.xcore.vbpc)        at=49.5n
meas tran op_d_v           find v(xdut.xcore.dp)          at=49.5n
meas tran op_mirror_vds_v  find v(xdut.xcore.xfanp_s1)    at=49.5n
meas tran op_sense_v       find v(xdut.xcore.sense)       at=49.5n
meas tran op_trim_gate_v   find v(xdut.trim)              at=49.5n
let op_sink_vds_v  = op_x_v
let op_g_room_v    = op_vdd_v - op_g_v
let op_fold_vsd_v  = op_vdd_v - op_fold_v
let op_fc_vsd_v    = op_fold_v - op_d_v
print op_sink_vds_v
print op_g_room_v
print op_fold_vsd_v
print op_fc_vsd_v

* comparison-node window, outer pairs, after two cycles
meas tran q1p_min_v  min v(xdut.q1p)  from=8.67n to=119n
meas tran q1n_min_v  min v(xdut.q1n)  from=8.67n to=119n
meas tran q6p_min_v  min v(xdut.q6p)  from=8.67n to=119n
meas tran q6n_min_v  min v(xdut.q6n)  from=8.67n to=119n
meas tran q1p_max_v  max v(xdut.q1p)  from=8.67n to=119n
meas tran q1n_max_v  max v(xdut.q1n)  from=8.67n to=119n
meas tran q6p_max_v  max v(xdut.q6p)  from=8.67n to=119n
meas tran q6n_max_v  max v(xdut.q6n)  from=8.67n to=119n
let q_min_v = q1p_min_v
if q1n_min_v < q_min_v
  let q_min_v = q1n_min_v
end
if q6p_min_v < q_min_v
  let q_min_v = q6p_min_v
end
if q6n_min_v < q_min_v
  let q_min_v = q6n_min_v
end
let q_max_v = q1p_max_v
if q1n_max_v > q_max_v
  let q_max_v = q1n_max_v
end
if q6p_max_v > q_max_v
  let q_max_v = q6p_max_v
end
if q6n_max_v > q_max_v
  let q_max_v = q6n_max_v
end
let q_low_room_v  = q_min_v - 0.35
let q_high_room_v = op_vdd_v - 0.4 - q_max_v
print q_low_room_v
print q_high_room_v

set wr_singlescale
set wr_vecnames
wrdata function.txt v(clk) v(id) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6)
.endc
.end
