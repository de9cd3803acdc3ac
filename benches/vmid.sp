valley-flash vmid bench
*------------------------------------------------------------------------------
* vmid.sp
* Charge and bounce at the vmid pin on a full-scale sine
*------------------------------------------------------------------------------
* rsource takes the place of the fixture's 50 Ohm, and cdec decouples the pin,
* so that the source that an integrator must give vmid can be found.

.include ../cells/vf_core.sp
.include ../cells/vf_quantizer.sp
.include fixture.sp

* rising edges at tclk0 + n*tclk; high at the start, so the operating point
* has every pair held at vmid by its reset switches
Vclk    clks  0  pulse({vdd} 0 {tclk0-tclk/2-tedge/2} {tedge} {tedge} {tclk/2-tedge} {tclk})

.param fsig   = {7/128/tclk}
Vid     id  0  sin(0 35 {fsig} {tclk0 - 0.25*tclk})

* source at the pin
.param rsource = 50
.param cdec    = 0
.csparam rsource = {rsource}
Cdec    vmid  0  {cdec}

* Eight settling cycles and 16 recorded ones, which take the sine through
* both peaks.
.control
set num_threads=1
alter rmid resistance = rsource
save v(clk) v(vmid) v(xdut.xrst4.rst) @rmid[i] @cdec[i]
tran 20p 82.33n

* current into the pin
let ipin = @rmid[i] - @cdec[i]
set wr_singlescale
set wr_vecnames
wrdata vmid.txt v(clk) v(vmid) v(xdut.xrst4.rst) ipin
.endc
.end
