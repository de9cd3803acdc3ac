*------------------------------------------------------------------------------
* vf_summing.sp
* Gm-boosted common-gate summing stage, one side
*------------------------------------------------------------------------------
* The booster output (g) and the common-gate gate (gcg) are separate ports so
* that the stability bench can break the loop there. vf_core joins them.

.subckt vf_summing in out g gcg trim vbp vbpc vbn vdd vss

* common-gate device
XMcg   fold  gcg   in    vss  sky130_fd_pr__nfet_01v8_lvt  W=100 L=0.25  ad=29    as=29    pd=200.6  ps=200.6  $ lvt for headroom under g; L=0.25 for output resistance

* Gm booster
XMbst  g     in    vss   vss  sky130_fd_pr__nfet_01v8      W=80  L=0.25  ad=23.2  as=23.2  pd=160.6  ps=160.6  $ weak inversion sets the node near 0.65 V; gm outruns the Miller load on g
XMbld  g     vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      W=96  L=1.5   ad=27.84 as=27.84 pd=192.6  ps=192.6  $ sixteen reference units, 80 uA

* bias sink and common-mode trim
XMsnk  in    vbn   vss   vss  sky130_fd_pr__nfet_01v8      W=36  L=1     ad=10.44 as=10.44 pd=72.6   ps=72.6  $ 9 x the vbn diode, 180 uA fixed
XMtrm  in    trim  vss   vss  sky130_fd_pr__nfet_01v8      W=8   L=1     ad=2.32  as=2.32  pd=16.6   ps=16.6  $ 2 x the CMFB output diode, 0 to 120 uA

* fold source and folded cascode
XMfld  fold  vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      W=300 L=1.5   ad=87    as=87    pd=600.6  ps=600.6  $ 50 units, 250 uA
XMfc   out   vbpc  fold  vdd  sky130_fd_pr__pfet_01v8_lvt  W=66  L=0.5   ad=19.14 as=19.14 pd=132.6  ps=132.6  $ high gm holds the fold node, so the fold source loses little signal

.ends vf_summing
