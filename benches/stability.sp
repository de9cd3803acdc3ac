valley-flash stability bench
*------------------------------------------------------------------------------
* stability.sp
* Loop gain of both Gm-boost loops and the common-mode loop
*------------------------------------------------------------------------------
* Tian's method: a series voltage probe and a shunt current probe at the break,
* one AC run each. Ya, Yb and the forward term K follow from the two runs, and
* the loop gain is K/(Ya + Yb). The core is built here from its blocks, so
* that every loop can be broken at its own port: booster output (a) to
* common-gate gate (b), and CMFB diode (a) to both trim gates (b). Every
* reset switch is closed and holds its pair at vmid, as in the reset phase.
* The blocks are their schematics, each multi-finger device written as the
* fingers that the core draws.

.include ../cells/vf_summing.sp
.include ../cells/vf_cmfb.sp
.include ../cells/vf_fanout.sp
.include ../cells/vf_references.sp

* supplies, references and source impedance
.include drive.sp
Vid     id     0      0

*==============================================================================
* core from its blocks, loops open at the probes
*==============================================================================
Xsump   inp  dp  gp  gcgp  trimi  iref  vbf  vbfc  vbs  vdd  0  vf_summing
Xsumn   inn  dn  gn  gcgn  trimi  iref  vbf  vbfc  vbs  vdd  0  vf_summing
Xcmfb   sense  trimo  vmid  vbn  vdd  0  vf_cmfb
Xfanp   dp  q1p  q2p  q3p  q4p  q5p  q6p  sense  vcn  0  vf_fanout
Xfann   dn  q1n  q2n  q3n  q4n  q5n  q6n  sense  vcn  0  vf_fanout
Xref    iref  q1p  q2p  q3p  q4p  q5p  q6p  q1n  q2n  q3n  q4n  q5n  q6n  sense  vmid
+       vbpc  vbn  vcn  vbs  vbf  vbfc  vdd  0  vf_references

* comparison-node loads, reset closed
Xrst1   q1p q1n vdd vdd vmid vdd 0  vf_reset
Xrst2   q2p q2n vdd vdd vmid vdd 0  vf_reset
Xrst3   q3p q3n vdd vdd vmid vdd 0  vf_reset
Xrst4   q4p q4n vdd vdd vmid vdd 0  vf_reset
Xrst5   q5p q5n vdd vdd vmid vdd 0  vf_reset
Xrst6   q6p q6n vdd vdd vmid vdd 0  vf_reset

* estimated wire loads of the quantizer
Cwinp   inp     0  20f
Cwinn   inn     0  20f
Cwgp    gp      0  5f
Cwgn    gn      0  5f
Cwtrim  trimo   0  10f

*==============================================================================
* probes
*==============================================================================
Vpbp    gcgp   gp     dc 0 ac 0
Ipbp    0      gp     dc 0 ac 0
Vpbn    gcgn   gn     dc 0 ac 0
Ipbn    0      gn     dc 0 ac 0
Vpcm    trimi  trimo  dc 0 ac 0
Ipcm    0      trimo  dc 0 ac 0

.control
set num_threads=1
save v(gp) v(gcgp) v(gn) v(gcgn) v(trimo) v(trimi) i(vpbp) i(vpbn) i(vpcm)

op

*==============================================================================
* booster loops
*==============================================================================
alter vpbp acmag=1
ac dec 40 1e4 1e10
alter vpbp acmag=0
alter ipbp acmag=1
ac dec 40 1e4 1e10
alter ipbp acmag=0
let yb = -i(vpbp)/v(gp)
let ya = (1/v(gp) - yb)*ac1.v(gcgp) - ac1.i(vpbp)
let tloop = (1/v(gp) - yb - ya)/(ya + yb)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac crossing_boost_p_hz when loop_db=0 fall=1
meas ac phase_boost_p find loop_deg at=crossing_boost_p_hz
let pm_boost_p_deg = 180 + phase_boost_p
print pm_boost_p_deg

alter vpbn acmag=1
ac dec 40 1e4 1e10
alter vpbn acmag=0
alter ipbn acmag=1
ac dec 40 1e4 1e10
alter ipbn acmag=0
let yb = -i(vpbn)/v(gn)
let ya = (1/v(gn) - yb)*ac3.v(gcgn) - ac3.i(vpbn)
let tloop = (1/v(gn) - yb - ya)/(ya + yb)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac crossing_boost_n_hz when loop_db=0 fall=1
meas ac phase_boost_n find loop_deg at=crossing_boost_n_hz
let pm_boost_n_deg = 180 + phase_boost_n
print pm_boost_n_deg

*==============================================================================
* common-mode loop
*==============================================================================
alter vpcm acmag=1
ac dec 40 1e4 1e10
alter vpcm acmag=0
alter ipcm acmag=1
ac dec 40 1e4 1e10
alter ipcm acmag=0
let yb = -i(vpcm)/v(trimo)
let ya = (1/v(trimo) - yb)*ac5.v(trimi) - ac5.i(vpcm)
let tloop = (1/v(trimo) - yb - ya)/(ya + yb)
let loop_db = db(tloop)
let loop_deg = 180/pi*cph(tloop)
meas ac crossing_cm_hz when loop_db=0 fall=1
meas ac phase_cm find loop_deg at=crossing_cm_hz
let pm_cm_deg = 180 + phase_cm
print pm_cm_deg

* smallest margin
let phase_margin_deg = ac2.pm_boost_p_deg
if ac4.pm_boost_n_deg < phase_margin_deg
  let phase_margin_deg = ac4.pm_boost_n_deg
end
if ac6.pm_cm_deg < phase_margin_deg
  let phase_margin_deg = ac6.pm_cm_deg
end
print phase_margin_deg
.endc
.end
