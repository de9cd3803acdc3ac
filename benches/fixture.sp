*------------------------------------------------------------------------------
* fixture.sp
* Bench drive and loads around vf_quantizer
*------------------------------------------------------------------------------
* Each bench sets the clock source clks and the input current in microamps
* as the voltage of node id.

.param tclk  = 3.33333n
.param tclk0 = 2n
.param tedge = 50p

* supplies and references
Vdd     vdd    0      {vdd}
Vmid    vmids  0      {vmid}
Rmid    vmids  vmid   50
Iref    iref   0      40u

* clock behind 100 Ohm, source clks set by each bench
Rclk    clks   clk    100

* Norton inputs returned to vmid
Gip     vmids  inp    id  0  0.5u
Rsp     inp    vmids  10k
Csp     inp    vmids  0.2p
Gin     inn    vmids  id  0  0.5u
Rsn     inn    vmids  10k
Csn     inn    vmids  0.2p

* quantizer
Xdut    inp inn clk iref vmid t1 t2 t3 t4 t5 t6 vdd 0  vf_quantizer

* encoder register inputs
Xload1  t1  0 0 vdd vdd  y1  sky130_fd_sc_hd__inv_2
Xload2  t2  0 0 vdd vdd  y2  sky130_fd_sc_hd__inv_2
Xload3  t3  0 0 vdd vdd  y3  sky130_fd_sc_hd__inv_2
Xload4  t4  0 0 vdd vdd  y4  sky130_fd_sc_hd__inv_2
Xload5  t5  0 0 vdd vdd  y5  sky130_fd_sc_hd__inv_2
Xload6  t6  0 0 vdd vdd  y6  sky130_fd_sc_hd__inv_2
