valley-flash core zin bench
*------------------------------------------------------------------------------
* zin_core.sp
* Summing-node impedance of the drawn core alone
*------------------------------------------------------------------------------
* The three loops are closed as in vf_quantizer and each comparison pair is
* held at vmid by a closed reset cell, so the core sits at its reset-phase
* operating point. Each summing node is driven alone, and the source's
* 10 kOhm in parallel with 0.2 pF is taken off the result.

.include drive.sp
.include ../cells/vf_reset.sp

* core, loops closed
Xcore   inp inn iref vmid q1p q2p q3p q4p q5p q6p q1n q2n q3n q4n q5n q6n
+       gp gp gn gn trim trim vdd 0  vf_core

* closed resets
Xrst1   q1p q1n vdd vdd vmid vdd 0  vf_reset
Xrst2   q2p q2n vdd vdd vmid vdd 0  vf_reset
Xrst3   q3p q3n vdd vdd vmid vdd 0  vf_reset
Xrst4   q4p q4n vdd vdd vmid vdd 0  vf_reset
Xrst5   q5p q5n vdd vdd vmid vdd 0  vf_reset
Xrst6   q6p q6n vdd vdd vmid vdd 0  vf_reset

* drive
Vid     id    0  0
Iacp    vmids inp  dc 0 ac 0
Iacn    vmids inn  dc 0 ac 0

.control
set num_threads=1
save v(inp) v(inn)
op
alter iacp acmag=1
ac dec 20 1e5 1e8
let zp = mag(1/(1/v(inp) - 1e-4 - j(2*pi*frequency*0.2e-12)))
meas ac zinp_max_ohm max zp
alter iacp acmag=0
alter iacn acmag=1
ac dec 20 1e5 1e8
let zn = mag(1/(1/v(inn) - 1e-4 - j(2*pi*frequency*0.2e-12)))
meas ac zinn_max_ohm max zn
let zin_max_ohm = zinn_max_ohm
if ac1.zinp_max_ohm > zinn_max_ohm
  let zin_max_ohm = ac1.zinp_max_ohm
end
print zin_max_ohm
.endc
.end
