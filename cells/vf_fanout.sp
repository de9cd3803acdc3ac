*------------------------------------------------------------------------------
* vf_fanout.sp
* Driven-gate cascode 1:1 fan-out mirror, one side
*------------------------------------------------------------------------------
* The driver output (drive) and the gate line (gate) are separate ports so
* that the stability bench can break the loop there. vf_core joins them.

.subckt vf_fanout in drive gate o1 o2 o3 o4 o5 o6 ocm vbn vcn vbpc vdd vss

*==============================================================================
* mirror input
*==============================================================================
XMc0  in    vcn   s0    vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58  $ same cascode as every copy, so s0 tracks s1..s7
XMb0  s0    gate  vss   vss  sky130_fd_pr__nfet_01v8      W=8.5  L=2    ad=2.47  as=2.47  pd=17.58 ps=17.58  $ 17 um2 at gm/Id near 5 for matching

*==============================================================================
* comparison outputs
*==============================================================================
XMc1  o1    vcn   s1    vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XMb1  s1    gate  vss   vss  sky130_fd_pr__nfet_01v8      W=8.5  L=2    ad=2.47  as=2.47  pd=17.58 ps=17.58
XMc2  o2    vcn   s2    vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XMb2  s2    gate  vss   vss  sky130_fd_pr__nfet_01v8      W=8.5  L=2    ad=2.47  as=2.47  pd=17.58 ps=17.58
XMc3  o3    vcn   s3    vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XMb3  s3    gate  vss   vss  sky130_fd_pr__nfet_01v8      W=8.5  L=2    ad=2.47  as=2.47  pd=17.58 ps=17.58
XMc4  o4    vcn   s4    vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XMb4  s4    gate  vss   vss  sky130_fd_pr__nfet_01v8      W=8.5  L=2    ad=2.47  as=2.47  pd=17.58 ps=17.58
XMc5  o5    vcn   s5    vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XMb5  s5    gate  vss   vss  sky130_fd_pr__nfet_01v8      W=8.5  L=2    ad=2.47  as=2.47  pd=17.58 ps=17.58
XMc6  o6    vcn   s6    vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XMb6  s6    gate  vss   vss  sky130_fd_pr__nfet_01v8      W=8.5  L=2    ad=2.47  as=2.47  pd=17.58 ps=17.58

* common-mode sense copy, half of it behind a low-pass so that the
* common-mode loop crosses well below the fan-out loop
XMc7  ocm   vcn   s7    vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XMb7  s7    gate  vss   vss  sky130_fd_pr__nfet_01v8      W=4.25 L=2    ad=1.23  as=1.23  pd=9.08  ps=9.08
XMf7  s7    gf    vss   vss  sky130_fd_pr__nfet_01v8      W=4.25 L=2    ad=1.23  as=1.23  pd=9.08  ps=9.08
XRf   gf    vss   gate  gate sky130_fd_pr__pfet_01v8_lvt  W=0.42 L=2.4  ad=0.122 as=0.122 pd=1.42  ps=1.42  $ triode, about 200 kOhm
XCf   vss   gf    vss   vss  sky130_fd_pr__nfet_01v8      W=11   L=11   ad=3.19  as=3.19  pd=22.58 ps=22.58  $ about 1 pF, lag pole near 1 MHz

*==============================================================================
* gate-line driver
*==============================================================================
* input level, a low-density replica of the cascode shifted up by Rv
XMr   vdd   vcn   vx    vss  sky130_fd_pr__nfet_01v8_lvt  W=24   L=1    ad=6.96  as=6.96  pd=48.58 ps=48.58
XMrs  vx    vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMrp  vr    pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=2    L=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
XRv   vr    vx    vss   sky130_fd_pr__res_high_po_0p35  L=20  $ 5 uA x 20 kOhm keeps the input cascode in saturation at ff, 125 C
XCr   vr    vss   sky130_fd_pr__cap_mim_m3_1  W=25 L=25  $ holds vr against the pair's kick when it slews

* tail bias
XMtn  pb    vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=2    L=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XMtd  pb    pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=4    L=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMt   tail  pb    vdd   vdd  sky130_fd_pr__pfet_01v8      W=36   L=0.5  ad=10.44 as=10.44 pd=72.58 ps=72.58  $ about 60 uA at tt

* input pair and diode loads
XMpa  fa    in    tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=12   L=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58  $ offset only moves the input node, worth 0.007 uA per 10 mV
XMpb  fb    vr    tail  vdd  sky130_fd_pr__pfet_01v8_lvt  W=12   L=0.35 ad=3.48  as=3.48  pd=24.58 ps=24.58
XMna  fa    fa    vss   vss  sky130_fd_pr__nfet_01v8      W=3    L=0.25 ad=0.87  as=0.87  pd=6.58  ps=6.58
XMnb  fb    fb    vss   vss  sky130_fd_pr__nfet_01v8      W=3    L=0.25 ad=0.87  as=0.87  pd=6.58  ps=6.58

* output stage, 4 x each side, cascoded so that the input node stays put
* as the gate line moves
XMnc  pc    fb    vss   vss  sky130_fd_pr__nfet_01v8      W=6    L=0.25 ad=1.74  as=1.74  pd=12.58 ps=12.58
XMpc  pc    pc    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=8    L=0.35 ad=2.32  as=2.32  pd=16.58 ps=16.58
XMpo  pu    pc    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=16   L=0.35 ad=4.64  as=4.64  pd=32.58 ps=32.58  $ pull-up, 2 x 2 from fb
XMpk  drive vbpc  pu    vdd  sky130_fd_pr__pfet_01v8_lvt  W=16   L=0.35 ad=4.64  as=4.64  pd=32.58 ps=32.58
XMnk  drive vcn   nd    vss  sky130_fd_pr__nfet_01v8_lvt  W=16   L=0.5  ad=4.64  as=4.64  pd=32.58 ps=32.58
XMno  nd    fa    vss   vss  sky130_fd_pr__nfet_01v8      W=12   L=0.25 ad=3.48  as=3.48  pd=24.58 ps=24.58

* lead zero on the input node
XRz   in    zc    vss   sky130_fd_pr__res_high_po_0p35  L=2.2  $ about 3 kOhm, sets the loop crossing
XCz   zc    vss   sky130_fd_pr__cap_mim_m3_1  W=100 L=100  $ 20 pF, so the charge stored here during a slew comes back below 1 uA

.ends vf_fanout
