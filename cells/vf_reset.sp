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

* stage 1, slow pull-down
XMD1N  bk1   clk   vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.6  ad=0.122 as=0.122 pd=1.42  ps=1.42
* stage 1, minimum
XMD1P  bk1   clk   vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* stage 2, minimum
XMD2N  bk2   bk1   vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* stage 2, slow pull-up
XMD2P  bk2   bk1   vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=0.6  ad=0.122 as=0.122 pd=1.42  ps=1.42
* stage 3, slow pull-down
XMD3N  bk3   bk2   vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.6  ad=0.122 as=0.122 pd=1.42  ps=1.42
* stage 3, minimum
XMD3P  bk3   bk2   vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* output stage, minimum
XMD4N  bk    bk3   vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* output stage, sharpens the rising bk edge
XMD4P  bk    bk3   vdd   vdd  sky130_fd_pr__pfet_01v8     W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

*------------------------------------------------------------------------------
* Reset gate
*------------------------------------------------------------------------------

* rstb = not(clk and (done or bk))

* clk pull-up, sets the fall delay of rst
XMG1   rstb  clk   vdd   vdd  sky130_fd_pr__pfet_01v8     W=3    L=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
* series pull-up, only restores rstb
XMG2   rstb  done  sg    vdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* series pull-up, only restores rstb
XMG3   sg    bk    vdd   vdd  sky130_fd_pr__pfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* pull-down stack, sets done-to-rst
XMG4   rstb  clk   ng    vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* pull-down stack, sets done-to-rst
XMG5   ng    done  vss   vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* pull-down stack, sets bk-to-rst
XMG6   ng    bk    vss   vss  sky130_fd_pr__nfet_01v8     W=2    L=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* switch driver
* The pull-up must bring rst all the way to vdd within a few 100 ps. At
* ss_cold every millivolt short of vdd leaves about a millivolt on the pair.
XMG7   rst   rstb  vdd   vdd  sky130_fd_pr__pfet_01v8     W=8    L=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58
* rst falls in 60 ps into both switch gates
XMG8   rst   rstb  vss   vss  sky130_fd_pr__nfet_01v8     W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

*------------------------------------------------------------------------------
* Reset switches
*------------------------------------------------------------------------------

* Gate drive is only vdd - vmid with the body at vss, so the switches sit near
* threshold at ss_cold. L = 0.35 gives the most conductance per gate area
* there, and W = 20 sinks 40 uA fast enough to settle from the clamp level.
XMS1   qp    rst   vmid  vss  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.35 ad=5.8   as=5.8   pd=40.58 ps=40.58
* equal to XMS1 for equal charge injection
XMS2   qn    rst   vmid  vss  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.35 ad=5.8   as=5.8   pd=40.58 ps=40.58

*------------------------------------------------------------------------------
* Clamp
*------------------------------------------------------------------------------

* A pair at +-40 uA pushes 32.5 uA through the clamp. W = 20 keeps both nodes
* inside 0.35 V to vdd - 0.4 V at ss_cold with the reset pedestal counted.
XMC1   qp    qp    qn    vss  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.35 ad=5.8   as=5.8   pd=40.58 ps=40.58
* mirror of XMC1
XMC2   qn    qn    qp    vss  sky130_fd_pr__nfet_01v8_lvt W=20   L=0.35 ad=5.8   as=5.8   pd=40.58 ps=40.58

.ends vf_reset
