*------------------------------------------------------------------------------
* vf_fanout.sp
* Wide-swing cascode 1:1 fan-out mirror, one side
*------------------------------------------------------------------------------

.subckt vf_fanout in o1 o2 o3 o4 o5 o6 ocm vcn vss

* input diode
XMc0  in   vcn  s0  vss  sky130_fd_pr__nfet_01v8_lvt  W=6  L=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6  $ lvt cascode for headroom under the q window
XMb0  s0   in   vss vss  sky130_fd_pr__nfet_01v8      W=3.6  L=0.36 ad=1.044 as=1.044 pd=7.78 ps=7.78  $ W/L = 10 holds D near 0.8 V, leaving the folded cascode 0.23 V or more at 1.62 V

* comparison outputs
XMc1  o1   vcn  s1  vss  sky130_fd_pr__nfet_01v8_lvt  W=6  L=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
XMb1  s1   in   vss vss  sky130_fd_pr__nfet_01v8      W=3.6  L=0.36 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMc2  o2   vcn  s2  vss  sky130_fd_pr__nfet_01v8_lvt  W=6  L=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
XMb2  s2   in   vss vss  sky130_fd_pr__nfet_01v8      W=3.6  L=0.36 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMc3  o3   vcn  s3  vss  sky130_fd_pr__nfet_01v8_lvt  W=6  L=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
XMb3  s3   in   vss vss  sky130_fd_pr__nfet_01v8      W=3.6  L=0.36 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMc4  o4   vcn  s4  vss  sky130_fd_pr__nfet_01v8_lvt  W=6  L=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
XMb4  s4   in   vss vss  sky130_fd_pr__nfet_01v8      W=3.6  L=0.36 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMc5  o5   vcn  s5  vss  sky130_fd_pr__nfet_01v8_lvt  W=6  L=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
XMb5  s5   in   vss vss  sky130_fd_pr__nfet_01v8      W=3.6  L=0.36 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMc6  o6   vcn  s6  vss  sky130_fd_pr__nfet_01v8_lvt  W=6  L=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
XMb6  s6   in   vss vss  sky130_fd_pr__nfet_01v8      W=3.6  L=0.36 ad=1.044 as=1.044 pd=7.78 ps=7.78

* common-mode sense copy
XMc7  ocm  vcn  s7  vss  sky130_fd_pr__nfet_01v8_lvt  W=6  L=0.5  ad=1.74  as=1.74  pd=12.6  ps=12.6
XMb7  s7   in   vss vss  sky130_fd_pr__nfet_01v8      W=3.6  L=0.36 ad=1.044 as=1.044 pd=7.78 ps=7.78

.ends vf_fanout
