valley-flash start-up bench
*------------------------------------------------------------------------------
* startup.sp
* Supply ramp from zero with the clock running
*------------------------------------------------------------------------------
* vdd, vmid, the reference current and the clock amplitude all rise from zero
* over the first microsecond, with no input current. The common-mode sense
* node is read 0.6 us after the ramp. The common-mode loop holds it at vmid
* exactly when each fan-out carries I_M, while a dead fan-out leaves it at vdd
* and a railed trim pulls it to ground. The input then steps to +20 uA and to
* -20 uA for 20 cycles each, so that a dead core, whose pairs sit balanced at
* vmid, cannot pass for a working one.
*
* The reading must not start earlier. At ff_hot the sense node leaves the
* ramp near ground and comes within 20 mV of the level it reads at the end
* of the window only 0.58 us after the ramp, and within 10 mV at 0.64 us.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp

.param tclk  = 3.33333n
.param tedge = 50p
.param tramp = 1u

* supplies and references, ramped
Vdd     vdd    0      pwl(0 0 {tramp} {vdd})
Bmid    vmids  0      v = {vmid/vdd}*v(vdd)
Rmid    vmids  vmid   50
Iref    iref   0      pwl(0 0 {tramp} 40u)

* Norton inputs returned to vmid, +20 uA then -20 uA over the last 40 cycles
.param tplus  = {tramp + 1u - 40*tclk - tclk/2 + 0.3n}
.param tminus = {tramp + 1u - 20*tclk - tclk/2 + 0.3n}
Bid     id     0      v = (time < tplus) ? 0 : (time < tminus) ? 20 : -20
Gip     vmids  inp    id  0  0.5u
Gin     inn    vmids  id  0  0.5u
Rsp     inp    vmids  10k
Csp     inp    vmids  0.2p
Rsn     inn    vmids  10k
Csn     inn    vmids  0.2p

* clock at the supply's level, behind 100 Ohm
Vphase  phase  0      pulse(0 1 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Bclk    clks   0      v = v(vdd)*v(phase)
Rclk    clks   clk    100

* quantizer and encoder register inputs
Xdut    inp inn clk iref vmid t1 t2 t3 t4 t5 t6 vdd 0  vf_quantizer
Xload1  t1  0 0 vdd vdd  y1  sky130_fd_sc_hd__inv_2
Xload2  t2  0 0 vdd vdd  y2  sky130_fd_sc_hd__inv_2
Xload3  t3  0 0 vdd vdd  y3  sky130_fd_sc_hd__inv_2
Xload4  t4  0 0 vdd vdd  y4  sky130_fd_sc_hd__inv_2
Xload5  t5  0 0 vdd vdd  y5  sky130_fd_sc_hd__inv_2
Xload6  t6  0 0 vdd vdd  y6  sky130_fd_sc_hd__inv_2

* KLU cuts a tenth to a quarter of the transient's CPU time on the extracted core.
.options klu

.control
set num_threads=1
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(clk) v(vdd) v(vmid) v(xdut.xcore.sense)
tran 100p 2u

* sense node against vmid, averaged over the comparators' kickback
let sense_error = abs(v(xdut.xcore.sense) - v(vmid))
meas tran sense_error_avg avg sense_error from=1.6u to=1.86u
let sense_error_mv = 1000*sense_error_avg
print sense_error_mv

* code of each of the last 38 cycles, read 1.5 ns after the rising edge:
* one at -20 uA, five at +20 uA
let code_errors = 0
let cycle = 0
while cycle < 38
  let tread = 2u - (cycle + 1)*3.33333n + 1.5n - 3.33333n/2
  meas tran c1 find v(t1) at=$&tread
  meas tran c2 find v(t2) at=$&tread
  meas tran c3 find v(t3) at=$&tread
  meas tran c4 find v(t4) at=$&tread
  meas tran c5 find v(t5) at=$&tread
  meas tran c6 find v(t6) at=$&tread
  let ones = (c1 gt 0.9) + (c2 gt 0.9) + (c3 gt 0.9) + (c4 gt 0.9) + (c5 gt 0.9) + (c6 gt 0.9)
  let expected = 5
  if cycle < 19
    let expected = 1
  end
  if ones ne expected
    let code_errors = code_errors + 1
  end
  let cycle = cycle + 1
end
print code_errors
.endc
.end
