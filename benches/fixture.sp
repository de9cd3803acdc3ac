*------------------------------------------------------------------------------
* fixture.sp
* Bench drive and loads around vf_quantizer
*------------------------------------------------------------------------------
* Each bench sets the clock source clks and the input node id.

.param tclk  = 3.33333n
.param tclk0 = 2n
.param tedge = 50p

.include drive.sp

* clock behind 100 Ohm, source clks set by each bench
Rclk    clks   clk    100

* quantizer
Xdut    inp inn clk iref vmid t1 t2 t3 t4 t5 t6 vdd 0  vf_quantizer

* encoder register inputs
Xload1  t1  0 0 vdd vdd  y1  sky130_fd_sc_hd__inv_2
Xload2  t2  0 0 vdd vdd  y2  sky130_fd_sc_hd__inv_2
Xload3  t3  0 0 vdd vdd  y3  sky130_fd_sc_hd__inv_2
Xload4  t4  0 0 vdd vdd  y4  sky130_fd_sc_hd__inv_2
Xload5  t5  0 0 vdd vdd  y5  sky130_fd_sc_hd__inv_2
Xload6  t6  0 0 vdd vdd  y6  sky130_fd_sc_hd__inv_2
