*------------------------------------------------------------------------------
* vf_quantizer.sp
* Seven-level current-mode adder-quantizer, top level
*------------------------------------------------------------------------------
* Comparator k takes q_kn on its positive input, because more input current
* pulls q_kp down. The wire loads below are estimates for the nets between
* the drawn core and the comparators, whose wiring is not drawn yet.

.subckt vf_quantizer inp inn clk iref vmid t1 t2 t3 t4 t5 t6 vdd vss

*==============================================================================
* core
*==============================================================================
Xcore  inp inn iref vmid q1p q2p q3p q4p q5p q6p q1n q2n q3n q4n q5n q6n
+      gp gp gn gn trim trim vdd vss  vf_core

*==============================================================================
* clock
*==============================================================================
Xclk   clk strobe vdd vss  vf_clocks

*==============================================================================
* comparators and resets
*==============================================================================
Xcmp1  q1n q1p strobe t1 tb1 done1 vdd vss  vf_comparator
Xcmp2  q2n q2p strobe t2 tb2 done2 vdd vss  vf_comparator
Xcmp3  q3n q3p strobe t3 tb3 done3 vdd vss  vf_comparator
Xcmp4  q4n q4p strobe t4 tb4 done4 vdd vss  vf_comparator
Xcmp5  q5n q5p strobe t5 tb5 done5 vdd vss  vf_comparator
Xcmp6  q6n q6p strobe t6 tb6 done6 vdd vss  vf_comparator

Xrst1  q1p q1n strobe done1 vmid vdd vss  vf_reset
Xrst2  q2p q2n strobe done2 vmid vdd vss  vf_reset
Xrst3  q3p q3n strobe done3 vmid vdd vss  vf_reset
Xrst4  q4p q4n strobe done4 vmid vdd vss  vf_reset
Xrst5  q5p q5n strobe done5 vmid vdd vss  vf_reset
Xrst6  q6p q6n strobe done6 vmid vdd vss  vf_reset

*==============================================================================
* estimated wire loads
*==============================================================================
Cwstb   strobe  vss  60f
Cwq1p   q1p     vss  10f
Cwq2p   q2p     vss  10f
Cwq3p   q3p     vss  10f
Cwq4p   q4p     vss  10f
Cwq5p   q5p     vss  10f
Cwq6p   q6p     vss  10f
Cwq1n   q1n     vss  10f
Cwq2n   q2n     vss  10f
Cwq3n   q3n     vss  10f
Cwq4n   q4n     vss  10f
Cwq5n   q5n     vss  10f
Cwq6n   q6n     vss  10f
Cwt1    t1      vss  5f
Cwt2    t2      vss  5f
Cwt3    t3      vss  5f
Cwt4    t4      vss  5f
Cwt5    t5      vss  5f
Cwt6    t6      vss  5f

.ends vf_quantizer
