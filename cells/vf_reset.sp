*------------------------------------------------------------------------------
* vf_reset.sp
* Pair reset switches, backup timer and clamp
*------------------------------------------------------------------------------

.subckt vf_reset qp qn clk done vmid vdd vss

*------------------------------------------------------------------------------
* Backup timer
*------------------------------------------------------------------------------
* Only the rising edge of clk is delayed, by one long device per stage on the
* slow edge. The falling edge passes at gate speed, so bk is low again well
* before the next rising edge.
XMD1N  bk1   clk   vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.6  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMD1P  bk1   clk   vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMD2N  bk2   bk1   vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMD2P  bk2   bk1   vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=0.6  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMD3N  bk3   bk2   vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.6  ad=0.122 as=0.122 pd=1.42  ps=1.42
XMD3P  bk3   bk2   vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMD4N  bk    bk3   vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMD4P  bk    bk3   vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26  $ doubled to sharpen the rising bk edge

*------------------------------------------------------------------------------
* Reset gate
*------------------------------------------------------------------------------
* rstb = not(clk and (done or bk))
XMG1   rstb  clk   vdd   vdd  sky130_fd_pr__pfet_01v8     W=3    L=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58  $ sets the fall delay of rst
XMG2   rstb  done  sg    vdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ small, since this branch only restores rstb
XMG3   sg    bk    vdd   vdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMG4   rstb  clk   ng    vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMG5   ng    done  vss   vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XMG6   ng    bk    vss   vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* switch driver
XMG7   rst   rstb  vdd   vdd  sky130_fd_pr__pfet_01v8     W=8    L=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 $ must bring rst fully to vdd within a few 100 ps, since at ss_cold every millivolt short of vdd leaves about a millivolt on the pair
XMG8   rst   rstb  vss   vss  sky130_fd_pr__nfet_01v8     W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

*------------------------------------------------------------------------------
* Reset switches
*------------------------------------------------------------------------------
XMS1   qp    rst   vmid  vss  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.35 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ near threshold at ss_cold with only vdd - vmid of drive and the body at vss, so L=0.35 for the most conductance per gate area and W=20 to sink 40 uA from the clamp level in time
XMS2   qn    rst   vmid  vss  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.35 ad=5.8   as=5.8   pd=40.58 ps=40.58

*------------------------------------------------------------------------------
* Clamp
*------------------------------------------------------------------------------
XMC1   qp    qp    qn    vss  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.35 ad=5.8   as=5.8   pd=40.58 ps=40.58 $ W=20 holds both nodes within 0.35 V to vdd - 0.4 V at ss_cold with 32.5 uA through the clamp (pair at +-40 uA) and the reset pedestal
XMC2   qn    qn    qp    vss  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.35 ad=5.8   as=5.8   pd=40.58 ps=40.58

.ends vf_reset
