*------------------------------------------------------------------------------
* vf_clocks.sp
* Clock input buffer and strobe driver
*------------------------------------------------------------------------------

.subckt vf_clocks clk strobe vdd vss

*------------------------------------------------------------------------------
* Input buffer
*------------------------------------------------------------------------------

* about 11 fF at the pin, 1 ps behind the 100 ohm pad resistor
XM1   clkb   clk   vss   vss  sky130_fd_pr__nfet_01v8 W=3    L=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
* twice the NMOS width for equal edges
XM2   clkb   clk   vdd   vdd  sky130_fd_pr__pfet_01v8 W=6    L=0.15 ad=1.74  as=1.74  pd=12.58 ps=12.58

*------------------------------------------------------------------------------
* Strobe driver
*------------------------------------------------------------------------------

* fanout of about five into 12 cell clk pins and 60 fF of wire
XM3   strobe clkb  vss   vss  sky130_fd_pr__nfet_01v8 W=10   L=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
* wider than twice the NMOS, the rising edge fires the comparators
XM4   strobe clkb  vdd   vdd  sky130_fd_pr__pfet_01v8 W=26   L=0.15 ad=7.54  as=7.54  pd=52.58 ps=52.58

.ends vf_clocks
