valley-flash offsets bench
*------------------------------------------------------------------------------
* offsets.sp
* Static threshold offsets of the core
*------------------------------------------------------------------------------
* Every comparison node is held at vmid by its own source, so the current of
* each node is read directly. Threshold k is the input at which both nodes of
* pair k carry the same current.
*
* The input is swept as a transient ramp whose steps are far longer than any
* time constant of the core, so every point is a DC solution. A plain DC sweep
* needs gmin stepping at every point and takes minutes a run.

.include ../cells/vf_core.sp
.include drive.sp

Vid     id     0      pwl(0 -50 1m -50 101m 50)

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

.control
set num_threads=1
save v(id) i(vq1p) i(vq2p) i(vq3p) i(vq4p) i(vq5p) i(vq6p) i(vq1n) i(vq2n) i(vq3n) i(vq4n) i(vq5n) i(vq6n)
option method=gear
tran 0.25m 101m 0 0.25m

* balance of each pair
let b1 = i(vq1p) - i(vq1n)
let b2 = i(vq2p) - i(vq2n)
let b3 = i(vq3p) - i(vq3n)
let b4 = i(vq4p) - i(vq4n)
let b5 = i(vq5p) - i(vq5n)
let b6 = i(vq6p) - i(vq6n)
meas tran c1 find v(id) when b1=0 cross=1
meas tran c2 find v(id) when b2=0 cross=1
meas tran c3 find v(id) when b3=0 cross=1
meas tran c4 find v(id) when b4=0 cross=1
meas tran c5 find v(id) when b5=0 cross=1
meas tran c6 find v(id) when b6=0 cross=1

* offsets from the ideal thresholds
let t1_ua = c1 + 25
let t2_ua = c2 + 15
let t3_ua = c3 + 5
let t4_ua = c4 - 5
let t5_ua = c5 - 15
let t6_ua = c6 - 25
let error_max_ua = abs(t1_ua)
if abs(t2_ua) > error_max_ua
  let error_max_ua = abs(t2_ua)
end
if abs(t3_ua) > error_max_ua
  let error_max_ua = abs(t3_ua)
end
if abs(t4_ua) > error_max_ua
  let error_max_ua = abs(t4_ua)
end
if abs(t5_ua) > error_max_ua
  let error_max_ua = abs(t5_ua)
end
if abs(t6_ua) > error_max_ua
  let error_max_ua = abs(t6_ua)
end
print t1_ua t2_ua t3_ua t4_ua t5_ua t6_ua
print error_max_ua
.endc
.end
