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
