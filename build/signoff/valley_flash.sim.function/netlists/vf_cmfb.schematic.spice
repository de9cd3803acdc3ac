* vf_cmfb
.subckt vf_cmfb sense trim vmid vbn vdd vss
XMcc vss sense vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMin1 a sense tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMin2 b vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMtl tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMla a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMlb b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMo trim b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMtd trim trim vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
.ends vf_cmfb
