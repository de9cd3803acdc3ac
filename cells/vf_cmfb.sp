*------------------------------------------------------------------------------
* vf_cmfb.sp
* Common-mode error amplifier driving both summing trims
*------------------------------------------------------------------------------
* The trim current copies the vmid side of the pair, so a sense node above
* vmid lowers both bias sinks and raises the fan-out current.

.subckt vf_cmfb sense trim vmid vbn vdd vss

* dominant pole
XMcc   vss   sense  vss   vss  sky130_fd_pr__nfet_01v8      W=12 L=20   ad=3.48  as=3.48  pd=24.15 ps=24.15  mult=4 m=4 $ about 8 pF of gate, loop crossover near 10 MHz

* input pair and tail
XMin1  a     sense  tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=10 L=0.5  ad=2.9   as=2.9   pd=20.3 ps=20.3  mult=2 m=2 $ lvt and wide, since vmid-Vgs must clear the tail at 0.81 V and 125 C
XMin2  b     vmid   tail  vss  sky130_fd_pr__nfet_01v8_lvt  W=10 L=0.5  ad=2.9   as=2.9   pd=20.3 ps=20.3  mult=2 m=2
XMtl   tail  vbn    vss   vss  sky130_fd_pr__nfet_01v8      W=6  L=1    ad=1.74  as=1.74  pd=12.3 ps=12.3  mult=2 m=2 $ 3 x the vbn diode, 60 uA, the full trim range

* diode loads
XMla   a     a      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6  $ lvt keeps the pair out of triode at 1.62 V
XMlb   b     b      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6

* trim output
XMo    trim  b      vdd   vdd  sky130_fd_pr__pfet_01v8_lvt  W=4  L=0.5  ad=1.16  as=1.16  pd=8.6  ps=8.6  $ 1:1 copy of the vmid side
XMtd   trim  trim   vss   vss  sky130_fd_pr__nfet_01v8      W=8  L=4    ad=2.32  as=2.32  pd=16.3 ps=16.3  mult=2 m=2 $ same size as each trim device, so both trims copy it 1:1

.ends vf_cmfb
