valley-flash comparator noise bench
*------------------------------------------------------------------------------
* noise_comparator.sp
* Comparator noise terms and comparison-node gain
*------------------------------------------------------------------------------
* The StrongARM is silent in transient and latched at the operating point,
* so its noise is taken in three parts. A copy of the input pair and tail,
* held at the bias of the first decision phase, gives the pair's noise in
* .noise. A short transient of the quantizer gives the gain of comparison
* pair 4 (held 2 uA above and then 2 uA below its +5 uA threshold) and the
* transconductance of comparator 4's input device, integrated from the
* strobe until its drains have fallen 0.5 V. scripts/noise_table.py combines
* them.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk, high at the start
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

* +7 uA for four cycles, then +3 uA, changed 0.3 ns after a rising edge
.param tswitch = {tclk0 + 3*tclk + 0.3n}
Bid     id  0  v = (time < tswitch) ? 7 : 3

*==============================================================================
* input pair copy, first decision phase
*==============================================================================
* Gates at vmid, tail on, drains 0.25 V under vdd (halfway through the
* phase). The copies must keep the sizes of XM1, XM2 and XMT in
* vf_comparator; tests/test_noise_benches.py holds them to it.
Vcgp    cgp   0  dc {vmid} ac 1
Vcgn    cgn   0  dc {vmid}
Vcdp    cdp   0  {vdd - 0.25}
Vcdn    cdn   0  {vdd - 0.25}
XC1     cdp   cgp   ctail 0  sky130_fd_pr__nfet_01v8_lvt W=19.2 L=0.3  ad=5.568 as=5.568 pd=38.98 ps=38.98
XC2     cdn   cgn   ctail 0  sky130_fd_pr__nfet_01v8_lvt W=19.2 L=0.3  ad=5.568 as=5.568 pd=38.98 ps=38.98
XCT     ctail vdd   0     0  sky130_fd_pr__nfet_01v8     W=4    L=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58

* drain currents as voltages, 1 V/A
Hcdp    ocp   0  Vcdp  1
Hcdn    ocn   0  Vcdn  1

.control
set num_threads=1
set filetype=ascii
* KLU refuses .noise, so the deck asks for Sparse explicitly.
option sparse

*==============================================================================
* pair noise
*==============================================================================
op
let pair_id_ua = -i(vcdp)*1e6
print pair_id_ua
noise v(ocp,ocn) vcgp dec 20 1meg 100g
setplot noise1
write noise_pair.raw inoise_spectrum onoise_spectrum

* transconductance at 10 MHz (point 20)
let pair_gm_ms = onoise_spectrum[20]/inoise_spectrum[20]*1e3
print pair_gm_ms

*==============================================================================
* node gain and decision window
*==============================================================================
save v(vdd) v(xdut.strobe) v(xdut.q4p) v(xdut.q4n) v(xdut.xcmp4.dp) v(xdut.xcmp4.dn)
+    @m.xdut.xcmp4.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
tran 5p 26n

* pair 4 at the strobe, +7 uA (edge 4) and +3 uA (edge 8)
let pair4 = v(xdut.q4n) - v(xdut.q4p)
let strobe = v(xdut.strobe) - v(vdd)/2
meas tran strobe_above when strobe=0 rise=4
meas tran strobe_below when strobe=0 rise=8
meas tran pair4_above find pair4 at=$&strobe_above
meas tran pair4_below find pair4 at=$&strobe_below
let node_mv_per_ua = (pair4_above - pair4_below)/4*1e3
print node_mv_per_ua

* first phase of comparator 4 at edge 4
let drop = v(vdd) - 0.5 - (v(xdut.xcmp4.dp) + v(xdut.xcmp4.dn))/2
let gm1 = @m.xdut.xcmp4.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
meas tran phase_end when drop=0 rise=1 from=$&strobe_above
meas tran gm_area integ gm1 from=$&strobe_above to=$&phase_end
let phase_one_ps = (phase_end - strobe_above)*1e12
let gm_area_fs = gm_area*1e15
print phase_one_ps gm_area_fs
.endc
.end
