*------------------------------------------------------------------------------
* vf_cmfb.sp
* Common-mode error amplifier driving both summing trims
*------------------------------------------------------------------------------
* The trim current copies the vmid side of the pair, so a sense node above
* vmid lowers both bias sinks and raises the fan-out current.

.subckt vf_cmfb sense trim vmid vbn vdd vss

* dominant pole
XMcc   vss   sense  vss   vss  sky130_fd_pr__nfet_01v8      W=24 L=20   ad=6.96  as=6.96  pd=48.6 ps=48.6 $ about 4 pF of gate, loop crossover near 20 MHz

* input pair and tail
XMin1  a     sense  tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6  $ lvt, since vmid-Vgs must clear the tail at 0.81 V
XMin2  b     vmid   tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6
XMtl   tail  vbn    vss   vss  sky130_fd_pr__nfet_01v8      W=12 L=1    ad=3.48  as=3.48  pd=24.6 ps=24.6 $ 3 x the vbn diode, 60 uA

* diode loads
XMla   a     a      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6  $ lvt keeps the pair out of triode at 1.62 V
XMlb   b     b      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6

* trim output
XMo    trim  b      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6  $ 1:1 copy of the vmid side
XMtd   trim  trim   vss   vss  sky130_fd_pr__nfet_01v8      W=4  L=1    ad=1.16  as=1.16  pd=8.6  ps=8.6  $ vbn density, so each trim device is 2 x

.ends vf_cmfb
