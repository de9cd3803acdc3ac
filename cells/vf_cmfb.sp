*------------------------------------------------------------------------------
* vf_cmfb.sp
* Common-mode error amplifier driving both summing trims
*------------------------------------------------------------------------------
* The trim current copies the vmid side of the pair, so a sense node above
* vmid lowers both bias sinks and raises the fan-out current.

.subckt vf_cmfb sense trim vmid vbn vdd vss

* dominant pole
XMcc   vss   sense  vss   vss  sky130_fd_pr__nfet_01v8      W=48 L=20   ad=13.92 as=13.92 pd=96.6 ps=96.6 $ about 8 pF of gate, loop crossover near 10 MHz

* input pair and tail
XMin1  a     sense  tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=20 L=0.5  ad=5.8   as=5.8   pd=40.6 ps=40.6 $ lvt and wide, since vmid-Vgs must clear the tail at 0.81 V and 125 C
XMin2  b     vmid   tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=20 L=0.5  ad=5.8   as=5.8   pd=40.6 ps=40.6
XMtl   tail  vbn    vss   vss  sky130_fd_pr__nfet_01v8      W=12 L=1    ad=3.48  as=3.48  pd=24.6 ps=24.6 $ 3 x the vbn diode, 60 uA, the full trim range

* diode loads
XMla   a     a      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6  $ lvt keeps the pair out of triode at 1.62 V
XMlb   b     b      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6

* trim output
XMo    trim  b      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6  $ 1:1 copy of the vmid side
XMtd   trim  trim   vss   vss  sky130_fd_pr__nfet_01v8      W=16 L=4    ad=4.64  as=4.64  pd=32.6 ps=32.6 $ same size as each trim device, so both trims copy it 1:1

.ends vf_cmfb
