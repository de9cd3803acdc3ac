valley-flash power bench
*------------------------------------------------------------------------------
* power.sp
* Supply power of each block on the sndr stimulus
*------------------------------------------------------------------------------
* The quantizer is built here from its block schematics, each block on a
* supply of its own, and driven as the sndr bench drives it: a full-scale sine
* at 7/128 of the clock, eight settling cycles, then the mean power of each
* supply over 128 cycles. The reference supply carries the 40 uA that the
* bench draws from iref. The encoder loads sit on the bench supply and are not
* counted. The instances and wire loads repeat vf_core.sp and vf_quantizer.sp
* with a supply a block; tests/test_power_bench.py holds them to those files.

.include ../cells/vf_summing.sp
.include ../cells/vf_cmfb.sp
.include ../cells/vf_fanout.sp
.include ../cells/vf_references.sp

.param tclk  = 3.33333n
.param tclk0 = 2n
.param tedge = 50p

.include drive.sp

* one supply a block
Vsum    vsum   0      {vdd}
Vcmfb   vcmfb  0      {vdd}
Vref    vref   0      {vdd}
Vcmp    vcmp   0      {vdd}
Vrst    vrst   0      {vdd}
Vck     vck    0      {vdd}

* clock and input as in the sndr bench
Vclk    clks   0      pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk    clks   clk    100
.param fsig = {7/128/tclk}
Vid     id     0      sin(0 35 {fsig} {tclk0 - 0.25*tclk})

*==============================================================================
* core from its blocks
*==============================================================================
Xsump   inp  dp  gp  gp  trim  iref  vbf  vbfc  vbs  vsum  0  vf_summing
Xsumn   inn  dn  gn  gn  trim  iref  vbf  vbfc  vbs  vsum  0  vf_summing
Xcmfb   sense  trim  vmid  vbn  vcmfb  0  vf_cmfb
Xfanp   dp  q1p  q2p  q3p  q4p  q5p  q6p  sense  vcn  0  vf_fanout
Xfann   dn  q1n  q2n  q3n  q4n  q5n  q6n  sense  vcn  0  vf_fanout
Xref    iref  q1p  q2p  q3p  q4p  q5p  q6p  q1n  q2n  q3n  q4n  q5n  q6n  sense  vmid
+       vbpc  vbn  vcn  vbs  vbf  vbfc  vref  0  vf_references

*==============================================================================
* clock, comparators and resets
*==============================================================================
Xclk    clk strobe vck 0  vf_clocks
Xcmp1   q1n q1p strobe t1 tb1 done1 vcmp 0  vf_comparator
Xcmp2   q2n q2p strobe t2 tb2 done2 vcmp 0  vf_comparator
Xcmp3   q3n q3p strobe t3 tb3 done3 vcmp 0  vf_comparator
Xcmp4   q4n q4p strobe t4 tb4 done4 vcmp 0  vf_comparator
Xcmp5   q5n q5p strobe t5 tb5 done5 vcmp 0  vf_comparator
Xcmp6   q6n q6p strobe t6 tb6 done6 vcmp 0  vf_comparator
Xrst1   q1p q1n strobe done1 vmid vrst 0  vf_reset
Xrst2   q2p q2n strobe done2 vmid vrst 0  vf_reset
Xrst3   q3p q3n strobe done3 vmid vrst 0  vf_reset
Xrst4   q4p q4n strobe done4 vmid vrst 0  vf_reset
Xrst5   q5p q5n strobe done5 vmid vrst 0  vf_reset
Xrst6   q6p q6n strobe done6 vmid vrst 0  vf_reset

* wire loads of vf_quantizer.sp and encoder register inputs
Cwstb   strobe  0  60f
Cwq1p   q1p     0  10f
Cwq2p   q2p     0  10f
Cwq3p   q3p     0  10f
Cwq4p   q4p     0  10f
Cwq5p   q5p     0  10f
Cwq6p   q6p     0  10f
Cwq1n   q1n     0  10f
Cwq2n   q2n     0  10f
Cwq3n   q3n     0  10f
Cwq4n   q4n     0  10f
Cwq5n   q5n     0  10f
Cwq6n   q6n     0  10f
Cwt1    t1      0  5f
Cwt2    t2      0  5f
Cwt3    t3      0  5f
Cwt4    t4      0  5f
Cwt5    t5      0  5f
Cwt6    t6      0  5f
Xload1  t1  0 0 vdd vdd  y1  sky130_fd_sc_hd__inv_2
Xload2  t2  0 0 vdd vdd  y2  sky130_fd_sc_hd__inv_2
Xload3  t3  0 0 vdd vdd  y3  sky130_fd_sc_hd__inv_2
Xload4  t4  0 0 vdd vdd  y4  sky130_fd_sc_hd__inv_2
Xload5  t5  0 0 vdd vdd  y5  sky130_fd_sc_hd__inv_2
Xload6  t6  0 0 vdd vdd  y6  sky130_fd_sc_hd__inv_2

.control
set num_threads=1
save v(vdd) i(Vsum) i(Vcmfb) i(Vref) i(Vcmp) i(Vrst) i(Vck)
tran 100p 455.85n

* mean power of each supply over the 128 recorded cycles
meas tran supply_v avg v(vdd)   from=28.667n to=455.33n
meas tran sum_a   avg i(Vsum)   from=28.667n to=455.33n
meas tran cmfb_a  avg i(Vcmfb)  from=28.667n to=455.33n
meas tran ref_a   avg i(Vref)   from=28.667n to=455.33n
meas tran cmp_a   avg i(Vcmp)   from=28.667n to=455.33n
meas tran rst_a   avg i(Vrst)   from=28.667n to=455.33n
meas tran clk_a   avg i(Vck)    from=28.667n to=455.33n
let summing_mw     = -sum_a*1000*supply_v
let cmfb_mw        = -cmfb_a*1000*supply_v
let references_mw  = -ref_a*1000*supply_v
let comparators_mw = -cmp_a*1000*supply_v
let resets_mw      = -rst_a*1000*supply_v
let clocks_mw      = -clk_a*1000*supply_v
let total_mw       = summing_mw + cmfb_mw + references_mw + comparators_mw + resets_mw + clocks_mw
print summing_mw cmfb_mw references_mw comparators_mw resets_mw clocks_mw total_mw
.endc
.end
