*------------------------------------------------------------------------------
* vf_core.sp
* Summing stages, fan-out, references and common-mode loop
*------------------------------------------------------------------------------
* The three loops leave the core at gp/gcgp, gn/gcgn and trimo/trimi, and the
* level above closes them, so that each can be broken for a stability probe.

.subckt vf_core inp inn iref vmid q1p q2p q3p q4p q5p q6p q1n q2n q3n q4n q5n q6n
+ gp gcgp gn gcgn trimo trimi vdd vss

* summing stages
Xsump  inp  dp  gp  gcgp  trimi  iref  vbf  vbfc  vbs  vdd  vss  vf_summing
Xsumn  inn  dn  gn  gcgn  trimi  iref  vbf  vbfc  vbs  vdd  vss  vf_summing

* common-mode loop
Xcmfb  sense  trimo  vmid  vbn  vdd  vss  vf_cmfb

* fan-out, each driver output joined to its own gate line
Xfanp  dp  q1p  q2p  q3p  q4p  q5p  q6p  sense  vcn  vss  vf_fanout
Xfann  dn  q1n  q2n  q3n  q4n  q5n  q6n  sense  vcn  vss  vf_fanout

* references
Xref   iref  q1p  q2p  q3p  q4p  q5p  q6p  q1n  q2n  q3n  q4n  q5n  q6n  sense  vmid  vbpc  vbn  vcn
+      vbs  vbf  vbfc  vdd  vss  vf_references

.ends vf_core
