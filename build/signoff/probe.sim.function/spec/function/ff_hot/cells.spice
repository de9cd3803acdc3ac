* The cells of bench function
* vf_probe
.subckt vf_probe a b vdd vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vf_probe
