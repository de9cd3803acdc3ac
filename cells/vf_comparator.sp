*------------------------------------------------------------------------------
* vf_comparator.sp
* StrongARM comparator with SR latch
*------------------------------------------------------------------------------
* The latch hangs behind two inverters a side. Driven straight from op and on,
* its stored state loads them unequally, and the decision then depends on the
* previous one by up to 4 mV at ff_hot.

.subckt vf_comparator inp inn clk q qb done vdd vss

*==============================================================================
* StrongARM stage
*==============================================================================
* tail
XMT   tail  clk   vss   vss  sky130_fd_pr__nfet_01v8     W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ Vgs = vdd, sized for ss_cold

* input pair
XM1   dp    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt W=19.2 L=0.3  ad=5.568 as=5.568 pd=38.98 ps=38.98  $ 3.2 mV pair sigma; wide enough to decide 0.12 V under vmid
XM2   dn    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt W=19.2 L=0.3  ad=5.568 as=5.568 pd=38.98 ps=38.98

* cross-coupled pairs
XM3   op    on    dp    vss  sky130_fd_pr__nfet_01v8     W=2    L=0.2  ad=0.58  as=0.58  pd=4.58  ps=4.58   $ L = 0.2 holds their offset near 2 mV
XM4   on    op    dn    vss  sky130_fd_pr__nfet_01v8     W=2    L=0.2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM5   op    on    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ small, offset divided by the pair gain
XM6   on    op    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58

* precharge
XM7   op    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5  L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM8   on    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5  L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM9   dp    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5  L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM10  dn    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5  L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58

*==============================================================================
* Output buffers
*==============================================================================
XM11  opb   op    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM12  opb   op    vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM13  set   opb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM14  set   opb   vss   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM15  onb   on    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.84 L=0.35 ad=0.244 as=0.244 pd=2.26  ps=2.26
XM16  onb   on    vss   vss  sky130_fd_pr__nfet_01v8     W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM17  clr   onb   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM18  clr   onb   vss   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*==============================================================================
* SR latch
*==============================================================================
* q = nand(set, qb)
XM19  q     set   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ rising q into inv_2 and 5 fF
XM20  q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM21  q     qb    sq    vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM22  sq    set   vss   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* qb = nand(clr, q)
XM23  qb    clr   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XM24  qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM25  qb    q     sqb   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM26  sqb   clr   vss   vss  sky130_fd_pr__nfet_01v8     W=1    L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*==============================================================================
* Decision flag
*==============================================================================
* done = nand(op, on), its pull-down split into two mirrored stacks so that op
* and on carry the same load
XM27  done  op    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM28  done  on    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1    L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM29  done  op    sd1   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM30  sd1   on    vss   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM31  done  on    sd2   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM32  sd2   op    vss   vss  sky130_fd_pr__nfet_01v8     W=0.5  L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

.ends vf_comparator
