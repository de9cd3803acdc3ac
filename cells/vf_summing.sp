*------------------------------------------------------------------------------
* vf_summing.sp
* Gm-boosted common-gate summing stage, one side
*------------------------------------------------------------------------------
* The booster output (g) and the common-gate gate (gcg) are separate ports so
* that the stability bench can break the loop there. vf_core joins them.

.subckt vf_summing in out g gcg trim vbp vbf vbfc vbs vdd vss

* common-gate device
XMcg   fold  gcg   in    vss  sky130_fd_pr__nfet_01v8_lvt  W=10  L=0.25  ad=1.45  as=1.74  pd=10.29  ps=12.35  mult=10 m=10 $ lvt for headroom under g; L=0.25 for output resistance; 10 fingers

* Gm booster
XMbst  g     in    vss   vss  sky130_fd_pr__nfet_01v8      W=15  L=0.15  ad=2.175 as=2.7188 pd=15.287 ps=19.113  mult=8 m=8 $ short, so its threshold keeps g under vdd - 0.2 V at ss_cold; 8 fingers
XMbld  g     vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      W=24  L=1.5   ad=6.96  as=6.96  pd=48.15  ps=48.15  mult=4 m=4 $ sixteen 6/1.5 devices on iref, 80 uA

* bias sink and common-mode trim
XMsnk  in    vbs   vss   vss  sky130_fd_pr__nfet_01v8      W=23.5 L=6.5  ad=3.4075 as=5.1125 pd=23.8 ps=35.7  mult=4 m=4 $ gm/Id near 6 and 610 um2 for matching; 4 fingers, drains shared
XMtrm  in    trim  vss   vss  sky130_fd_pr__nfet_01v8      W=8   L=4     ad=2.32  as=2.32  pd=16.3   ps=16.3  mult=2 m=2 $ long, so its offset stays small at any trim current

* fold source and folded cascode
XMfld  fold  vbf   vdd   vdd  sky130_fd_pr__pfet_01v8      W=25  L=5.5   ad=3.625 as=4.0781 pd=25.288 ps=28.45  mult=16 m=16 $ gm/Id near 6 and 2200 um2 for matching; 16 fingers, drains shared to keep the fold node fast
XMfc   out   vbfc  fold  vdd  sky130_fd_pr__pfet_01v8_lvt  W=11  L=0.5   ad=3.19  as=3.19  pd=22.1   ps=22.1  mult=6 m=6 $ high gm holds the fold node, so the fold source loses little signal

* start-up of the fold bias
* After a supply ramp vbf follows vdd, and its own 20 uA needs over a
* microsecond to slew the fold sources' gates, so the fold node rests at the
* summing node. While the fold node is low, XMsp raises st and XMsh pulls vbf
* down. The fold node rises above 1 V once the fold source outruns the sink,
* and XMsr then holds st at ground.
XMsp   st    vbp   vdd   vdd  sky130_fd_pr__pfet_01v8      W=1   L=2     ad=0.29  as=0.29  pd=2.58   ps=2.58   $ about 0.6 uA
XMsr   st    fold  vss   vss  sky130_fd_pr__nfet_01v8      W=0.42 L=1    ad=0.122 as=0.122 pd=1.42   ps=1.42
XMsh   vbf   st    vss   vss  sky130_fd_pr__nfet_01v8      W=2   L=0.5   ad=0.58  as=0.58  pd=4.58   ps=4.58   $ about 200 uA, slews the fold sources' 25 pF in under 100 ns with both sides

.ends vf_summing
