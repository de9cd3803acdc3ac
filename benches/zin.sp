valley-flash zin bench
*------------------------------------------------------------------------------
* zin.sp
* Summing-node impedance, source admittance removed
*------------------------------------------------------------------------------
* The clock is held high, so every reset switch holds its pair at vmid and
* the core sits at its reset-phase operating point. Each summing node is
* driven alone, and 10 kOhm in parallel with 0.2 pF is taken off the result.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

Vclk    clks  0  {vdd}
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
