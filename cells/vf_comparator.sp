*------------------------------------------------------------------------------
* vf_comparator.sp
* StrongARM comparator with SR latch
*------------------------------------------------------------------------------

.subckt vf_comparator inp inn clk q qb done vdd vss

*------------------------------------------------------------------------------
* StrongARM stage
*------------------------------------------------------------------------------

* tail, Vgs = vdd, sized for speed at ss_cold
XMT   tail  clk   vss   vss  sky130_fd_pr__nfet_01v8     W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* input pair
* W*L = 3.6 um2 per device puts the pair alone at 4.1 mV offset sigma. The
* width also keeps the decision fast when the reset pedestal leaves the
* inputs 0.12 V below vmid at ss_cold.
XM1   dp    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt W=12   L=0.3  ad=3.48  as=3.48  pd=24.58 ps=24.58
* matched to XM1
XM2   dn    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt W=12   L=0.3  ad=3.48  as=3.48  pd=24.58 ps=24.58

* cross-coupled NMOS
* L = 0.2 holds their input-referred offset near 2 mV
XM3   op    on    dp    vss  sky130_fd_pr__nfet_01v8     W=2    L=0.2  ad=0.58  as=0.58  pd=4.58  ps=4.58
* matched to XM3
XM4   on    op    dn    vss  sky130_fd_pr__nfet_01v8     W=2    L=0.2  ad=0.58  as=0.58  pd=4.58  ps=4.58

* cross-coupled PMOS
* small, their offset is divided by the pair gain
XM5   op    on    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
* matched to XM5
XM6   on    op    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58

* precharge
* half a clock phase to precharge, near minimum
XM7   op    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5  L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58
* as XM7
XM8   on    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5  L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58
* as XM7
XM9   dp    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5  L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58
* as XM7
XM10  dn    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5  L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58

*------------------------------------------------------------------------------
* Output buffers
*------------------------------------------------------------------------------

* The latch hangs behind two inverters per side. Driven directly from op and
* on, its stored state loads them unequally and the decision then depends on
* the previous one by up to 4 mV at ff_hot.

* minimum load on op
XM11  opb   op    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26  ps=2.26
* minimum load on op
XM12  opb   op    vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* drives one latch input
XM13  set   opb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
* fast set edge into the latch
XM14  set   opb   vss   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* mirror of XM11
XM15  onb   on    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26  ps=2.26
* mirror of XM12
XM16  onb   on    vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
* mirror of XM13
XM17  clr   onb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
* mirror of XM14
XM18  clr   onb   vss   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* SR latch
*------------------------------------------------------------------------------

* q = nand(set, qb)
* drives inv_2 plus 5 fF on the rising q edge
XM19  q     set   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
* holds the state only
XM20  q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
* stack, falling q edge
XM21  q     qb    sq    vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* stack, falling q edge
XM22  sq    set   vss   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* qb = nand(clr, q)
* mirror of XM19
XM23  qb    clr   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
* mirror of XM20
XM24  qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
* mirror of XM21
XM25  qb    q     sqb   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
* mirror of XM22
XM26  sqb   clr   vss   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* Decision flag
*------------------------------------------------------------------------------

* done = nand(op, on)
* The pull-down is split into two mirrored stacks, so that op and on see the
* same load.

* drives one reset gate input
XM27  done  op    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
* mirror of XM27
XM28  done  on    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
* half stack, clears done in precharge
XM29  done  op    sd1   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
* half stack
XM30  sd1   on    vss   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
* mirror of XM29
XM31  done  on    sd2   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
* mirror of XM30
XM32  sd2   op    vss   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

.ends vf_comparator
