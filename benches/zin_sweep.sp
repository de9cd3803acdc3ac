valley-flash summing-node impedance sweep bench
*------------------------------------------------------------------------------
* zin_sweep.sp
* Summing-node impedance from 1 MHz to 1 GHz
*------------------------------------------------------------------------------
* The zin bench's operating point and drive, swept to 1 GHz with both nodes
* written out. The clock is held high, so every reset switch holds its pair
* at vmid, and 10 kOhm in parallel with 0.2 pF is taken off the result.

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

* each node driven alone
alter iacp acmag=1
ac dec 20 1e6 1e9
let zp = mag(1/(1/v(inp) - 1e-4 - j(2*pi*frequency*0.2e-12)))
alter iacp acmag=0
alter iacn acmag=1
ac dec 20 1e6 1e9
let zn = mag(1/(1/v(inn) - 1e-4 - j(2*pi*frequency*0.2e-12)))
meas ac zinn_100mhz_ohm find zn at=1e8

set wr_singlescale
set wr_vecnames
wrdata zin_sweep.txt ac1.zp zn
.endc
.end
