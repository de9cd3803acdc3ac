* vf_summing
.subckt vf_summing in out g gcg trim vbp vbpc vbn vdd vss
XMcg fold gcg in vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 ad=29 as=29 pd=200.6 ps=200.6
XMbst g in vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMbld g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1.5 ad=27.84 as=27.84 pd=192.6 ps=192.6
XMsnk in vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.6 ps=72.6
XMtrm in trim vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfld fold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1.5 ad=87 as=87 pd=600.6 ps=600.6
XMfc out vbpc fold vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=0.5 ad=19.14 as=19.14 pd=132.6 ps=132.6
.ends vf_summing
