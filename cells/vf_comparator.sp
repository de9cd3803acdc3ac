*------------------------------------------------------------------------------
* vf_comparator.sp
* StrongARM comparator with SR latch
*------------------------------------------------------------------------------

.subckt vf_comparator inp inn clk q qb done vdd vss

*------------------------------------------------------------------------------
* StrongARM stage
*------------------------------------------------------------------------------

* tail switch
XMT   tail  clk   vss   vss  sky130_fd_pr__nfet_01v8     W=4   L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* input pair
* W*L = 3.6 um2 per device puts the pair alone at 4.1 mV offset sigma. W also
* keeps the decision fast when the reset pedestal leaves the inputs 0.12 V
* below vmid at ss_cold.
XM1   dp    inp   tail  vss  sky130_fd_pr__nfet_01v8_lvt W=12  L=0.3  ad=3.48  as=3.48  pd=24.58 ps=24.58
XM2   dn    inn   tail  vss  sky130_fd_pr__nfet_01v8_lvt W=12  L=0.3  ad=3.48  as=3.48  pd=24.58 ps=24.58

* cross-coupled pair, NMOS side
XM3   op    on    dp    vss  sky130_fd_pr__nfet_01v8     W=2   L=0.2  ad=0.58  as=0.58  pd=4.58  ps=4.58
XM4   on    op    dn    vss  sky130_fd_pr__nfet_01v8     W=2   L=0.2  ad=0.58  as=0.58  pd=4.58  ps=4.58

* cross-coupled pair, PMOS side
XM5   op    on    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1   L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM6   on    op    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1   L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58

* precharge
XM7   op    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM8   on    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM9   dp    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM10  dn    clk   vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58  ps=1.58

*------------------------------------------------------------------------------
* SR latch
*------------------------------------------------------------------------------

* op and on drive the bottom of each stack, so that the stored state does not
* change their load and no hysteresis shows up as offset
* q = nand(op, qb)
XM11  q     op    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XM12  q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1   L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM13  q     qb    sq    vss  sky130_fd_pr__nfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM14  sq    op    vss   vss  sky130_fd_pr__nfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* qb = nand(on, q)
XM15  qb    on    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58
XM16  qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1   L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM17  qb    q     sqb   vss  sky130_fd_pr__nfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM18  sqb   on    vss   vss  sky130_fd_pr__nfet_01v8     W=1   L=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

*------------------------------------------------------------------------------
* Decision flag
*------------------------------------------------------------------------------

* done = nand(op, on), pull-down split in two mirrored stacks so that op and on
* see the same load
XM23  done  op    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1   L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM24  done  on    vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=1   L=0.35 ad=0.29  as=0.29  pd=2.58  ps=2.58
XM25  done  op    sd1   vss  sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM26  sd1   on    vss   vss  sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM27  done  on    sd2   vss  sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM28  sd2   op    vss   vss  sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

.ends vf_comparator
