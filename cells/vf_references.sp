*------------------------------------------------------------------------------
* vf_references.sp
* Thermometer reference array and core bias generation
*------------------------------------------------------------------------------
* Every unit is its own instance so that units mismatch independently. Each
* comparison node sees eight unit cascode drains, the unused ones off, so both
* nodes of a pair carry the same capacitance and kickback.

.subckt vf_references iref p1 p2 p3 p4 p5 p6 n1 n2 n3 n4 n5 n6 cm vmid vbpc vbn vcn vbs vbf vbfc vdd vss

*==============================================================================
* master, 8 units at iref = 40 uA
*==============================================================================
XUm1     mc    iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.16  L=2.6  ad=3.5264 as=3.5264 pd=24.9   ps=24.9   $ sized so that a 6/1.5 device on iref carries 5 uA
XUm2     mc    iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.16  L=2.6  ad=3.5264 as=3.5264 pd=24.9   ps=24.9
XUm3     mc    iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.16  L=2.6  ad=3.5264 as=3.5264 pd=24.9   ps=24.9
XUm4     mc    iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.16  L=2.6  ad=3.5264 as=3.5264 pd=24.9   ps=24.9
XUm5     mc    iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.16  L=2.6  ad=3.5264 as=3.5264 pd=24.9   ps=24.9
XUm6     mc    iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.16  L=2.6  ad=3.5264 as=3.5264 pd=24.9   ps=24.9
XUm7     mc    iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.16  L=2.6  ad=3.5264 as=3.5264 pd=24.9   ps=24.9
XUm8     mc    iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.16  L=2.6  ad=3.5264 as=3.5264 pd=24.9   ps=24.9
XCm      iref  vbpc  mc    vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=8 m=8 $ unit cascode, one per unit

*==============================================================================
* bias generation
*==============================================================================
* vbn, 20 uA
* vbn has no cascode, because every cascode hangs on vbpc and vbpc is sunk
* from vbn. With one, both lines can rest at zero current after power-up.
XUn      vbn   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=6      L=1.5  ad=1.74   as=1.74   pd=12.145 ps=12.145  mult=4 m=4 $ four units
XMn      vbn   vbn   vss   vss  sky130_fd_pr__nfet_01v8     W=4      L=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 5 uA/sq, mirrored by the CMFB tail

* vbpc, 5 uA
XMpc     vbpc  vbpc  vdd   vdd  sky130_fd_pr__pfet_01v8_lvt W=0.5    L=1    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ high density leaves 0.3 V on each unit
XSpc     vbpc  vbn   vss   vss  sky130_fd_pr__nfet_01v8     W=1      L=1    ad=0.29   as=0.29   pd=2.58   ps=2.58

* vcn, 5 uA
XUc      bc1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=6      L=1.5  ad=1.74   as=1.74   pd=12.58  ps=12.58
XCc      vcn   vbpc  bc1   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
XMc      vcn   vcn   vss   vss  sky130_fd_pr__nfet_01v8     W=0.42   L=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ narrow diode holds vcn near 1.05 V at every corner

* vbs, 20 uA, density of the bias sinks
XUs      bs1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=11.96  L=2.6  ad=3.4684 as=3.4684 pd=24.5   ps=24.5   mult=4 m=4 $ four 11.96/2.6 units at the master's length; the 6/1.5 units lost 1 uA from -40 to 125 C, 10 uA at the trim
XCs      vbs   vbpc  bs1   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.145  ps=8.145  mult=4 m=4
XMs      vbs   vbs   vss   vss  sky130_fd_pr__nfet_01v8     W=10.17  L=6.5  ad=2.9493 as=2.9493 pd=20.92  ps=20.92
* The summing nodes take more common-mode current from the vmid return as vmid
* rises and the booster threshold falls. Current from vmid into the diode
* follows vmid only, because vbs sits near the diode's zero-temperature point.
XRs      vmid  vbs   vss  sky130_fd_pr__res_high_po_0p35 l=35 $ about 35 kOhm; 50 kOhm left the trim at ss_cold about 15 uA under tt

* vbw, 20 uA, weak-inversion sinks of the fold bias
XUw      bw1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=6      L=1.5  ad=1.74   as=1.74   pd=12.145 ps=12.145  mult=4 m=4 $ four units
XCw      vbw   vbpc  bw1   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.145  ps=8.145  mult=4 m=4
XMw      vbw   vbw   vss   vss  sky130_fd_pr__nfet_01v8     W=10     L=1    ad=2.9    as=2.9    pd=20.145 ps=20.145  mult=4 m=4 $ 0.5 uA/sq, so its copies saturate 0.1 V above ground

* vbf, 20 uA, density of the fold sources
XSf      vbf   vbw   vss   vss  sky130_fd_pr__nfet_01v8     W=10     L=1    ad=2.9    as=2.9    pd=20.145 ps=20.145  mult=4 m=4 $ vbf sits near 0.2 V at ss_cold
XMf      vbf   vbf   vdd   vdd  sky130_fd_pr__pfet_01v8     W=8      L=5.5  ad=2.32   as=2.32   pd=16.145 ps=16.145  mult=4 m=4

* vbfc, 10 uA through a replica of the folded cascode
* The replica's source sits one resistor drop below vdd, and so does the fold
* node, which leaves the fold source that drop whatever vbfc must be.
XRf      vdd   rf    vss  sky130_fd_pr__res_high_po_0p35 l=50
XMr      vbfc  vbfc  rf    vdd  sky130_fd_pr__pfet_01v8_lvt W=7      L=0.5  ad=2.03   as=2.03   pd=14.29  ps=14.29  mult=2 m=2 $ density of the folded cascode
XSr      vbfc  vbw   vss   vss  sky130_fd_pr__nfet_01v8     W=10     L=1    ad=2.9    as=2.9    pd=20.29  ps=20.29  mult=2 m=2

*==============================================================================
* comparison nodes
*==============================================================================
* Array units are 0.5 % narrower than the master units, which cancels the
* signal lost in the fan-out mirror and at the source resistance. Both share
* one length, so the ratio holds at every corner.

* p1, 3 units and the base
XBp1     sp1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUp1_1   sp1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp1_2   sp1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp1_3   sp1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCp1     p1    vbpc  sp1   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=7 m=7
XDp1     p1    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=5 m=5 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

* p2, 4 units and the base
XBp2     sp2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUp2_1   sp2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp2_2   sp2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp2_3   sp2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp2_4   sp2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCp2     p2    vbpc  sp2   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=8 m=8
XDp2     p2    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=4 m=4 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

* p3, 5 units and the base
XBp3     sp3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUp3_1   sp3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp3_2   sp3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp3_3   sp3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp3_4   sp3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp3_5   sp3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCp3     p3    vbpc  sp3   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=9 m=9
XDp3     p3    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=3 m=3 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

* p4, 6 units and the base
XBp4     sp4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUp4_1   sp4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp4_2   sp4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp4_3   sp4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp4_4   sp4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp4_5   sp4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp4_6   sp4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCp4     p4    vbpc  sp4   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=10 m=10
XDp4     p4    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=2 m=2 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

* p5, 7 units and the base
XBp5     sp5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUp5_1   sp5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp5_2   sp5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp5_3   sp5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp5_4   sp5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp5_5   sp5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp5_6   sp5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp5_7   sp5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCp5     p5    vbpc  sp5   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=11 m=11
XDp5     p5    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=1 m=1 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

* p6, 8 units and the base
XBp6     sp6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUp6_1   sp6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp6_2   sp6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp6_3   sp6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp6_4   sp6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp6_5   sp6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp6_6   sp6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp6_7   sp6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUp6_8   sp6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCp6     p6    vbpc  sp6   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=12 m=12

* n1, 8 units and the base
XBn1     sn1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUn1_1   sn1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn1_2   sn1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn1_3   sn1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn1_4   sn1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn1_5   sn1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn1_6   sn1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn1_7   sn1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn1_8   sn1   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCn1     n1    vbpc  sn1   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=12 m=12

* n2, 7 units and the base
XBn2     sn2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUn2_1   sn2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn2_2   sn2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn2_3   sn2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn2_4   sn2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn2_5   sn2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn2_6   sn2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn2_7   sn2   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCn2     n2    vbpc  sn2   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=11 m=11
XDn2     n2    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=1 m=1 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

* n3, 6 units and the base
XBn3     sn3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUn3_1   sn3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn3_2   sn3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn3_3   sn3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn3_4   sn3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn3_5   sn3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn3_6   sn3   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCn3     n3    vbpc  sn3   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=10 m=10
XDn3     n3    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=2 m=2 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

* n4, 5 units and the base
XBn4     sn4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUn4_1   sn4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn4_2   sn4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn4_3   sn4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn4_4   sn4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn4_5   sn4   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCn4     n4    vbpc  sn4   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=9 m=9
XDn4     n4    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=3 m=3 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

* n5, 4 units and the base
XBn5     sn5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUn5_1   sn5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn5_2   sn5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn5_3   sn5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn5_4   sn5   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCn5     n5    vbpc  sn5   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=8 m=8
XDn5     n5    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=4 m=4 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

* n6, 3 units and the base
XBn6     sn6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.345 ps=24.345  mult=4 m=4 $ four units of base current
XUn6_1   sn6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn6_2   sn6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUn6_3   sn6   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XCn6     n6    vbpc  sn6   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=7 m=7
XDn6     n6    vdd   vdd   vdd  sky130_fd_pr__pfet_01v8     W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=5 m=5 $ dummy drains, standard Vt since lvt leaks 1 uA at 125 C

*==============================================================================
* common-mode sense node, 19 units
*==============================================================================
XUcm_1   scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_2   scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_3   scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_4   scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_5   scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_6   scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_7   scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_8   scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_9   scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_10  scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XUcm_11  scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.10  L=2.6  ad=3.509  as=3.509  pd=24.78  ps=24.78
XBcm     scm   iref  vdd   vdd  sky130_fd_pr__pfet_01v8     W=12.1   L=2.6  ad=3.509   as=3.509   pd=24.273 ps=24.273  mult=8 m=8 $ eight units of base current
XCcm     cm    vbpc  scm   vdd  sky130_fd_pr__pfet_01v8_lvt W=4      L=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   mult=19 m=19

.ends vf_references
