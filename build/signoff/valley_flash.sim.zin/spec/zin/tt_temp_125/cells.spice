* The cells of bench zin
* sky130_fd_sc_hd__inv_2
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends sky130_fd_sc_hd__inv_2

* vf_clocks
.subckt vf_clocks clk strobe vdd vss
XM1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 strobe clkb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 strobe clkb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends vf_clocks

* vf_comparator
.subckt vf_comparator inp inn clk q qb done vdd vss
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 dp inp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 dn inn tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 op on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 on op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 op clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 on clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 dp clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 dn clk vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM11 q op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 q qb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 q qb sq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 sq op vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 qb on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM16 qb q vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 qb q sqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 sqb on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM23 done op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 done on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM25 done op sd1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM26 sd1 on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM27 done on sd2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM28 sd2 op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends vf_comparator

* vf_reset
.subckt vf_reset qp qn clk done vmid vdd vss
XMD1N bk1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD1P bk1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2N bk2 bk1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2P bk2 bk1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD3N bk3 bk2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD3P bk3 bk2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD4N bk bk3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD4P bk bk3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMG1 rstb clk vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMG2 rstb done sg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG3 sg bk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG4 rstb clk ng vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG5 ng done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG6 ng bk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMG7 rst rstb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMG8 rst rstb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS1 qp rst vmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS2 qn rst vmid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC1 qp qp qn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 qn qn qp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends vf_reset

* vf_summing
.subckt vf_summing in out g gcg trim vbp vbpc vbn vdd vss
XMcg fold gcg in vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.25 ad=29 as=29 pd=200.6 ps=200.6
XMbst g in vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMbld g vbp vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=1.5 ad=27.84 as=27.84 pd=192.6 ps=192.6
XMsnk in vbn vss vss sky130_fd_pr__nfet_01v8 w=36 l=1 ad=10.44 as=10.44 pd=72.6 ps=72.6
XMtrm in trim vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMfld fold vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1.5 ad=87 as=87 pd=600.6 ps=600.6
XMfc out vbpc fold vdd sky130_fd_pr__pfet_01v8_lvt w=66 l=0.5 ad=19.14 as=19.14 pd=132.6 ps=132.6
.ends vf_summing

* vf_cmfb
.subckt vf_cmfb sense trim vmid vbn vdd vss
XMcc vss sense vss vss sky130_fd_pr__nfet_01v8 w=24 l=20 ad=6.96 as=6.96 pd=48.6 ps=48.6
XMin1 a sense tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMin2 b vmid tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMtl tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMla a a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMlb b b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMo trim b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6
XMtd trim trim vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6
.ends vf_cmfb

* vf_fanout
.subckt vf_fanout in o1 o2 o3 o4 o5 o6 ocm vcn vss
XMc0 in vcn s0 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMb0 s0 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc1 o1 vcn s1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMb1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc2 o2 vcn s2 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMb2 s2 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc3 o3 vcn s3 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMb3 s3 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc4 o4 vcn s4 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMb4 s4 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc5 o5 vcn s5 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMb5 s5 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc6 o6 vcn s6 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMb6 s6 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XMc7 ocm vcn s7 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XMb7 s7 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
.ends vf_fanout

* vf_references
.subckt vf_references iref p1 p2 p3 p4 p5 p6 n1 n2 n3 n4 n5 n6 cm vbpc vbn vcn vdd vss
XUm1 mc iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUm2 mc iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUm3 mc iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUm4 mc iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUm5 mc iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUm6 mc iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUm7 mc iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUm8 mc iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCm iref vbpc mc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XUn bn1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCn vbn vbpc bn1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMn vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUc bc1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCc vcn vbpc bc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUp1_1 sp1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp1_2 sp1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp1_3 sp1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCp1 p1 vbpc sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XDp1 p1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XUp2_1 sp2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp2_2 sp2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp2_3 sp2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp2_4 sp2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCp2 p2 vbpc sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XDp2 p2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XUp3_1 sp3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp3_2 sp3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp3_3 sp3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp3_4 sp3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp3_5 sp3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCp3 p3 vbpc sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XDp3 p3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XUp4_1 sp4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp4_2 sp4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp4_3 sp4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp4_4 sp4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp4_5 sp4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp4_6 sp4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCp4 p4 vbpc sp4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XDp4 p4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XUp5_1 sp5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp5_2 sp5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp5_3 sp5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp5_4 sp5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp5_5 sp5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp5_6 sp5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp5_7 sp5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCp5 p5 vbpc sp5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7
XDp5 p5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XUp6_1 sp6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp6_2 sp6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp6_3 sp6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp6_4 sp6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp6_5 sp6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp6_6 sp6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp6_7 sp6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUp6_8 sp6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCp6 p6 vbpc sp6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XUn1_1 sn1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn1_2 sn1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn1_3 sn1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn1_4 sn1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn1_5 sn1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn1_6 sn1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn1_7 sn1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn1_8 sn1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCn1 n1 vbpc sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XUn2_1 sn2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn2_2 sn2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn2_3 sn2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn2_4 sn2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn2_5 sn2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn2_6 sn2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn2_7 sn2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCn2 n2 vbpc sn2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=7
XDn2 n2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XUn3_1 sn3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn3_2 sn3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn3_3 sn3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn3_4 sn3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn3_5 sn3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn3_6 sn3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCn3 n3 vbpc sn3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=6
XDn3 n3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
XUn4_1 sn4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn4_2 sn4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn4_3 sn4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn4_4 sn4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn4_5 sn4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCn4 n4 vbpc sn4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XDn4 n4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XUn5_1 sn5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn5_2 sn5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn5_3 sn5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn5_4 sn5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCn5 n5 vbpc sn5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XDn5 n5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
XUn6_1 sn6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn6_2 sn6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUn6_3 sn6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCn6 n6 vbpc sn6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3
XDn6 n6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5
XUcm_1 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_2 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_3 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_4 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_5 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_6 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_7 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_8 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_9 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_10 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XUcm_11 scm iref vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCcm cm vbpc scm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11
.ends vf_references
