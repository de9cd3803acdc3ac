valley-flash noise bench
*------------------------------------------------------------------------------
* noise.sp
* Small-signal noise of the core at one comparison pair
*------------------------------------------------------------------------------
* The core is held as in the offsets bench, with its loops closed and every
* comparison node at vmid on its own source. Each source current of pair 4 is copied to
* a voltage at 1 V/A, so the output noise of .noise is the noise of the pair's
* current difference in A/sqrt(Hz). The input source id stands for 1 uA of
* differential input per volt, and pair 4 sits at its threshold (+5 uA).
* scripts/noise_table.py reads the spectra that this deck writes.

.include ../cells/vf_core.sp
.include drive.sp

Vid     id     0      dc 5 ac 1

* core with its three loops closed
Xcore   inp inn iref vmid q1p q2p q3p q4p q5p q6p q1n q2n q3n q4n q5n q6n
+       g g n n trim trim vdd 0  vf_core

* comparison nodes held at vmid
Vq1p    q1p    0      {vmid}
Vq2p    q2p    0      {vmid}
Vq3p    q3p    0      {vmid}
Vq4p    q4p    0      {vmid}
Vq5p    q5p    0      {vmid}
Vq6p    q6p    0      {vmid}
Vq1n    q1n    0      {vmid}
Vq2n    q2n    0      {vmid}
Vq3n    q3n    0      {vmid}
Vq4n    q4n    0      {vmid}
Vq5n    q5n    0      {vmid}
Vq6n    q6n    0      {vmid}

* pair 4 currents as voltages
Hq4p    o4p    0      Vq4p  1
Hq4n    o4n    0      Vq4n  1

* lone poly resistor, the size of XRf, to check its thermal noise
Ikit    0      rkit   dc 1u ac 1
XRkit   rkit   0      0   sky130_fd_pr__res_high_po_0p35 l=50
Bkelvin kelvin 0      v = temper + 273.15

.control
set num_threads=1
set filetype=ascii
* KLU refuses .noise, so the deck asks for Sparse explicitly.
option sparse
op
let pair4_ua = (i(vq4p) - i(vq4n))*1e6
let kit_res_ohm = v(rkit)/1u
let kelvin = v(kelvin)
print pair4_ua kit_res_ohm kelvin

* pair 4, every generator every point
noise v(o4p,o4n) vid dec 20 1k 10g 1
setplot noise1
write noise_core.raw

* kit resistor against 4kTR at 1 MHz
noise v(rkit) ikit dec 1 1meg 1meg
setplot noise3
let kit_res_noise_ratio = onoise_spectrum^2/(4*1.380649e-23*op1.kelvin*op1.kit_res_ohm)
print kit_res_noise_ratio
.endc
.end
