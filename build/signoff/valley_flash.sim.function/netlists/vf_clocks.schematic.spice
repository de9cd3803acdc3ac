* vf_clocks
.subckt vf_clocks clk strobe vdd vss
XM1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3 strobe clkb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 strobe clkb vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58
.ends vf_clocks
