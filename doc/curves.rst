======================================
valley-flash characterisation curves
======================================

The curves below describe the quantizer on transistors. The core (vf_core)
is its extracted layout, capacitance only, with the parallel fingers merged
by layout/reduce.py (``make extract``). The comparators, resets and clock
buffer are schematics with junction areas and the estimated wire loads of
vf_quantizer.sp. Every bench drives the quantizer as benches/fixture.sp does
for the sign-off benches, and each run is one ``signoff sim`` of
signoff/valley_flash.toml. The corners are those of the sign-off.

=========  =======  ======  =======
corner     process  vdd     temp
=========  =======  ======  =======
tt         tt       1.8 V   27 C
ss_cold    ss       1.62 V  -40 C
ff_hot     ff       1.98 V  125 C
=========  =======  ======  =======

Sections 1, 2, 3.1 and 4 were run on commit 4fe4487, with the fan-out
devices at 3.6/0.36 um and the reference units 0.5 % under the master.
Section 3.2 was run on commit 81406f4, which re-centred the common-mode trim
on the units 1.6 % under the master (doc/matching.rst, section 4). The
landed core carries both changes.

``make curves`` runs every bench below with at most two simulations at once,
writes each figure into doc/ and prints the tables given here. Each section
names its own target. A run that fails still leaves the other runs of its
target, and the plotting script then names the failed run and exits
non-zero.

1. Clock-to-output delay against overdrive
==========================================

benches/delay_overdrive.sp drives comparator 4 (T = 5 uA) and then comparator
6 (T = 25 uA) with T - od and T + od on alternate cycles, six cycles at each
overdrive od of 0.25 uA (LSB/40), 0.5, 1, 2.5, 5, 10 and 20 uA. As in the
delay bench, the input changes 0.3 ns after the rising edge, so every
decision follows a step of 2 od that must settle within the cycle. The delay
runs from the clk pin crossing vdd/2 to t_k crossing vdd/2. The overdrive is
counted from the ideal threshold, as in the delay row, and the first decision
at each new overdrive is left out because its step differs.

The figure below comes from ``make curves-delay`` on the extracted core, at
tt, 27 C and at every corner at -40 C and at 125 C (ss_cold at -40 C and
ff_hot at 125 C are those corners themselves).

.. image:: curve_delay.png

The table gives the slowest decision of each direction in ns. A cell reads
"wrong" where a decision of that direction was wrong, and "-" where the
output never had to move because the decision before it was wrong.

==============  ======  ====  =======  ======  =====  ======  =====  =====  =====
corner          output  edge  0.25 uA  0.5 uA  1 uA   2.5 uA  5 uA   10 uA  20 uA
==============  ======  ====  =======  ======  =====  ======  =====  =====  =====
tt, 27 C        t4      rise  0.459    0.451   0.442  0.427   0.416  0.403  0.382
tt, 27 C        t4      fall  0.547    0.519   0.496  0.480   0.464  0.451  0.430
tt, 27 C        t6      rise  0.459    0.451   0.440  0.429   0.418  0.403  0.385
tt, 27 C        t6      fall  0.552    0.519   0.500  0.478   0.467  0.450  0.429
tt, -40 C       t4      rise  0.421    0.416   0.408  0.395   0.386  0.369  0.352
tt, -40 C       t4      fall  0.493    0.471   0.452  0.437   0.428  0.408  0.390
tt, -40 C       t6      rise  0.424    0.414   0.408  0.399   0.387  0.372  0.352
tt, -40 C       t6      fall  0.508    0.472   0.453  0.438   0.426  0.410  0.390
tt, 125 C       t4      rise  0.508    0.500   0.487  0.470   0.460  0.444  0.428
tt, 125 C       t4      fall  0.616    0.582   0.564  0.538   0.521  0.507  0.492
tt, 125 C       t6      rise  0.505    0.497   0.487  0.472   0.460  0.448  0.430
tt, 125 C       t6      fall  0.640    0.588   0.564  0.537   0.526  0.509  0.491
ss_cold, -40 C  t4      rise  0.657    0.652   0.642  0.613   0.591  0.544  0.497
ss_cold, -40 C  t4      fall  0.753    0.718   0.703  0.671   0.646  0.605  0.552
ss_cold, -40 C  t6      rise  0.667    0.656   0.642  0.619   0.588  0.546  0.502
ss_cold, -40 C  t6      fall  0.749    0.718   0.702  0.676   0.639  0.596  0.556
ss_cold, 125 C  t4      rise  0.711    0.699   0.679  0.659   0.641  0.615  0.579
ss_cold, 125 C  t4      fall  0.847    0.806   0.783  0.746   0.733  0.700  0.665
ss_cold, 125 C  t6      rise  0.714    0.696   0.681  0.662   0.643  0.619  0.584
ss_cold, 125 C  t6      fall  0.845    0.806   0.777  0.751   0.729  0.702  0.664
ff_hot, -40 C   t4      rise  0.310    0.305   0.299  0.289   0.281  0.275  0.264
ff_hot, -40 C   t4      fall  0.368    0.349   0.335  0.323   0.310  0.304  0.294
ff_hot, -40 C   t6      rise  0.310    0.305   0.298  0.288   0.281  0.275  0.264
ff_hot, -40 C   t6      fall  0.433    0.353   0.337  0.322   0.311  0.304  0.294
ff_hot, 125 C   t4      rise  0.392    0.387   0.378  0.366   0.357  0.349  0.337
ff_hot, 125 C   t4      fall  0.474    0.452   0.435  0.417   0.404  0.397  0.384
ff_hot, 125 C   t6      rise  0.391    0.386   0.379  0.366   0.357  0.350  0.339
ff_hot, 125 C   t6      fall  0.499    0.461   0.438  0.418   0.405  0.397  0.383
==============  ======  ====  =======  ======  =====  ======  =====  =====  =====

A rising output is faster than a falling one by 30 to 90 ps at 20 uA, because
the NAND SR latch raises q straight from its set input, while a falling q
waits for qb to rise through the other gate. The gap grows at small overdrive
because the nominal thresholds are not exactly ideal. At tt, 27 C they sit at
4.875 uA and 24.875 uA (nominal run of section 4), so at 0.25 uA the falling
side of each output sees 0.125 uA of real overdrive and the rising side
0.375 uA. Every decision of the table is right, down to 0.25 uA at every
setting. At the delay row's overdrive of 2.5 uA (LSB/4) the slowest is
0.751 ns (ss_cold, 125 C, t6 falling). The slowest decision of the whole table
is 0.847 ns at 0.25 uA (ss_cold, 125 C, t4 falling), and the fastest is
0.264 ns (ff_hot, -40 C, 20 uA).

The spread that a DAC driven straight from t1..t6 would see is given below
for each corner and output, in ns. "rise-fall" is the largest difference
between the rising and falling delays at one overdrive, and "range" is the
slowest less the fastest timed decision over every overdrive and both
directions.

==============  ======  ==============  ==========
corner          output  rise-fall (ns)  range (ns)
==============  ======  ==============  ==========
tt, 27 C        t4      0.088           0.165
tt, 27 C        t6      0.093           0.167
tt, -40 C       t4      0.072           0.141
tt, -40 C       t6      0.084           0.157
tt, 125 C       t4      0.109           0.188
tt, 125 C       t6      0.134           0.209
ss_cold, -40 C  t4      0.096           0.255
ss_cold, -40 C  t6      0.082           0.247
ss_cold, 125 C  t4      0.136           0.269
ss_cold, 125 C  t6      0.130           0.260
ff_hot, -40 C   t4      0.058           0.105
ff_hot, -40 C   t6      0.123           0.169
ff_hot, 125 C   t4      0.082           0.137
ff_hot, 125 C   t6      0.107           0.160
==============  ======  ==============  ==========

Such a DAC would switch its units at these instants, so the charge that it
delivers in a cycle would depend on the direction of each output and on the
input's distance from the threshold. At ss_cold, 125 C the range is
0.269 ns, 8.1 % of the 3.33 ns period. On one 10 uA unit that is the charge
of 0.81 uA held over a whole cycle, a signal-dependent error at the summing node. The
DAC must therefore be driven from a register clocked by the quantizer clock,
so that every unit switches at the register's own clock-to-output time
whatever the decision. The encoder registers t1..t6 on the next rising edge,
so the retiming register belongs at that point: the thermometer outputs of
the same flip-flops, taken before the thermometer-to-binary encoding, drive
the DAC with one full clock of excess loop delay, which the loop's direct
path must compensate. Hold is safe, since no output moves earlier than
0.264 ns after the edge. A register on the falling edge would halve the
excess delay, but it leaves only 1.667 - 0.847 = 0.82 ns at ss_cold, 125 C
for its setup time and the clock skew, and no bench here checks that.

2. Summing-node impedance
=========================

benches/zin_sweep.sp repeats the operating point of the zin bench (clock held
high, every comparison pair held at vmid by its reset switches), drives each
summing node alone with an AC current from 1 MHz to 1 GHz at 20 points a
decade, and removes the 10 kOhm and 0.2 pF of the source from the result.

The figure below comes from ``make curves-zin`` on the extracted core, at
the three corners and at each corner at -40 C and 125 C. The solid line is
inp and the dashed line inn. The red lines mark the specification's limit of
100 Ohm up to 100 MHz (solid) and the stretch limit of 50 Ohm (dotted).

.. image:: curve_zin.png

The table gives the impedance of the worse node at each setting. The
crossing of 100 Ohm is the first point of the sweep above it, and the last
column is the largest difference between the two nodes.

==============  ====================  =============  =======================  ===========  ===============  ==============
corner          max to 100 MHz (Ohm)  100 MHz (Ohm)  over 100 Ohm from (MHz)  1 GHz (Ohm)  peak (Ohm)       inp to inn (%)
==============  ====================  =============  =======================  ===========  ===============  ==============
tt, 27 C        48.5                  48.5           251                      302          302 at 1000 MHz  0.49
ss_cold, -40 C  42.6                  42.6           282                      270          270 at 1000 MHz  0.48
ff_hot, 125 C   66.8                  66.8           178                      351          354 at 891 MHz   0.49
tt, -40 C       38.1                  38.1           316                      251          251 at 1000 MHz  0.51
tt, 125 C       70.4                  70.4           158                      378          378 at 891 MHz   0.49
ss_cold, 125 C  78.5                  78.5           141                      396          401 at 891 MHz   0.47
ff_hot, -40 C   37.7                  37.7           355                      236          236 at 1000 MHz  0.52
==============  ====================  =============  =======================  ===========  ===============  ==============

The admittance of a summing node is the common-gate transconductance times
the booster's loop gain, so the impedance rises as that gain falls with
frequency, to 236 to 401 Ohm near 1 GHz. The limit holds at every setting
with at least 21.5 Ohm to spare, ss_cold at 125 C being the worst (78.5 Ohm,
the zin row's figure), and 100 Ohm is crossed no lower than 141 MHz. The
stretch limit of 50 Ohm holds at -40 C and at tt, 27 C. The two nodes agree
within 0.6 %.

3. Summing-node common mode
===========================

3.1 Common-mode voltage and clock kick
--------------------------------------

benches/summing_cm.sp repeats the sndr bench (full-scale sine at 7/128 of
the clock, eight settling cycles and 128 recorded cycles) and writes both
summing nodes out at steps of 50 ps at most. The common mode is
(inp + inn)/2. After each clock edge, its peak deviation from its value at the
edge is taken over the half period that follows.

The figure below comes from ``make curves-summing`` on the extracted core, at
the three corners. It shows four cycles of the common mode less its mean,
with the clock edges of the tt run.

.. image:: curve_summing_cm.png

The table gives the mean common mode over the record and the peak and median
deviations after the rising and after the falling edges.

==============  ========  =====================  ===========  =====================  ===========
corner          mean (V)  after rise, peak (mV)  median (mV)  after fall, peak (mV)  median (mV)
==============  ========  =====================  ===========  =====================  ===========
tt, 27 C        0.5652    0.17                   0.16         0.17                   0.15
ss_cold, -40 C  0.6556    0.14                   0.12         0.13                   0.11
ff_hot, 125 C   0.4536    0.18                   0.17         0.19                   0.17
==============  ========  =====================  ===========  =====================  ===========

The summing nodes stay within 0.2 mV of their level through every edge at
every corner, so little of the kick of the comparators and reset switches
reaches the inputs. The level itself is the
gate-source voltage of the booster's input device, from 0.454 V at ff_hot to
0.656 V at ss_cold. Because the 10 kOhm returns go to vmid, the level also
sets the common-mode current that the source resistance feeds into each node:
33.5 uA at tt, 15.4 uA at ss_cold and 53.6 uA at ff_hot.

3.2 Common-mode input current range
-----------------------------------

benches/cm_range.sp runs the staircase of the function bench (three cycles at
each level from -40 to +40 uA in 10 uA steps, then -40 and +40 uA again) with
icm more driven into each summing node by a current source from vmid, on top
of what the 10 kOhm returns carry. The quantizer converts at a setting when
every code after the first two cycles is right and the outer comparison nodes
(q1p, q1n, q6p, q6n) stay inside their window of 0.35 V to vdd - 0.4 V, as in
the q_window rows. The trim gate is the common-mode loop's output, taken as
its median over the run.

The figure below comes from the runs of ``make curves-range`` on the
extracted core of commit 81406f4 (3.6/0.36 um fan-out devices, the
common-mode trim re-centred, the reference units still 1.6 % under the
master), at tt and ss_cold, with icm from -60 to +60 uA in 10 uA steps. The room is the
distance of the outer nodes from the edges of their window, negative outside
it, and a red cross marks a setting at which the quantizer does not convert.

.. image:: curve_cm_range.png

The table gives the wrong codes of the 33 checked cycles, the room at both
edges of the window and the trim gate at each setting.

==============  ========  ===========  ============  =============  =============  ========
corner          icm (uA)  wrong codes  low room (V)  high room (V)  trim gate (V)  converts
==============  ========  ===========  ============  =============  =============  ========
tt, 27 C        -60       8 of 33      0.434         -0.143         0.239          no
tt, 27 C        -50       0 of 33      0.366         -0.090         0.238          no
tt, 27 C        -40       0 of 33      0.261         0.002          0.238          yes
tt, 27 C        -30       0 of 33      0.153         0.122          0.566          yes
tt, 27 C        -20       0 of 33      0.152         0.120          0.686          yes
tt, 27 C        -10       0 of 33      0.154         0.119          0.744          yes
tt, 27 C        0         0 of 33      0.154         0.119          0.788          yes
tt, 27 C        10        0 of 33      0.154         0.121          0.827          yes
tt, 27 C        20        0 of 33      0.153         0.122          0.861          yes
tt, 27 C        30        0 of 33      0.119         0.161          0.886          yes
tt, 27 C        40        0 of 33      -0.028        0.334          0.886          no
tt, 27 C        50        0 of 33      -0.150        0.480          0.885          no
tt, 27 C        60        0 of 33      -0.233        0.509          0.885          no
ss_cold, -40 C  -60       23 of 33     0.407         -0.377         0.310          no
ss_cold, -40 C  -50       24 of 33     0.407         -0.371         0.310          no
ss_cold, -40 C  -40       6 of 33      0.342         -0.323         0.306          no
ss_cold, -40 C  -30       0 of 33      0.182         -0.150         0.303          no
ss_cold, -40 C  -20       0 of 33      0.061         0.018          0.649          yes
ss_cold, -40 C  -10       0 of 33      0.062         0.016          0.737          yes
ss_cold, -40 C  0         0 of 33      0.063         0.015          0.784          yes
ss_cold, -40 C  10        0 of 33      0.063         0.016          0.821          yes
ss_cold, -40 C  20        0 of 33      0.062         0.017          0.852          yes
ss_cold, -40 C  30        0 of 33      0.039         0.043          0.877          yes
ss_cold, -40 C  40        0 of 33      -0.115        0.225          0.875          no
ss_cold, -40 C  50        2 of 33      -0.234        0.377          0.873          no
ss_cold, -40 C  60        5 of 33      -0.281        0.420          0.871          no
==============  ========  ===========  ============  =============  =============  ========

The common-mode loop holds the fan-out current at I_M as long as its trim
has range. Beyond it the fan-outs carry more or less than the references,
every comparison pair integrates the difference in common, and the nodes
leave their window: upwards when too little common-mode current comes in,
downwards when too much does. The quantizer converts from -40 to +30 uA at tt
(at -40 uA with only 2 mV of room in the window) and from -20 to +30 uA at
ss_cold. Counted together with the current that the source resistance feeds
in (section 3.1), each summing node must receive -6.5 to 63.5 uA of
common-mode current at tt and -4.6 to 45.4 uA at ss_cold, a negative figure
being current drawn out of the node. Before the trim was re-centred (commit
7789fa3) the ranges were -30 to +30 uA at tt and -10 to +40 uA at ss_cold,
where the trim sat at 14.7 uA of its 60 uA range with no added current. It
now sits at 22.5 uA at ss_cold and 31.7 uA at tt. At the lower end the trim
gate stops at 0.24 V (tt) and 0.30 V (ss_cold) with its device off, and at
the upper end, near 0.88 V, the trim carries the whole 60 uA tail of the
error amplifier, which now closes the range at both corners. The codes stay
right somewhat beyond the window (down to -50 uA at tt and -30 uA at
ss_cold), but that margin belongs to the window and is not range to be
used.

4. Threshold transfer under mismatch
====================================

The thresholds bench ramps the input up from -31 to +31 uA in 0.5 uA steps
and back down 0.25 uA off the up ramp, and takes each threshold as the mean
of its two crossings, to 0.125 uA. Its nominal run and the ten fixed-seed
mismatch samples of the thresholds row are both run at tt. On the same
extracted netlist the samples are the draws that the row uses, because
signoff draws sample k with the same seed every time. After the trim
re-centring redrew the reference rows (commit 81406f4), the row's samples in
the CI run on e0d5bca came out different (doc/datasheet.rst, section 4.1).

The figure below comes from ``make curves-transfer`` on the extracted core
at tt. It gives the code against the input on the up ramp for the nominal
circuit (black) and each sample (blue), and the mean and sigma of each
threshold over the samples (red).

.. image:: curve_transfer.png

The table gives each threshold of the nominal run and its mean, sigma and
extremes over the ten samples, in uA.

======  ==========  ============  =========  ==========  ==========  =============
output  ideal (uA)  nominal (uA)  mean (uA)  sigma (uA)  least (uA)  greatest (uA)
======  ==========  ============  =========  ==========  ==========  =============
t1      -25         -24.875       -25.100    2.957       -30.125     -20.125
t2      -15         -15.125       -14.675    3.454       -20.125     -8.625
t3      -5          -5.125        -3.975     3.067       -10.125     -1.625
t4      +5          +4.875        +5.700     2.833       +1.375      +8.875
t5      +15         +14.875       +14.750    3.346       +9.375      +19.875
t6      +25         +24.875       +24.900    3.814       +17.875     +29.875
======  ==========  ============  =========  ==========  ==========  =============

The nominal thresholds sit within 0.125 uA of ideal, and the mean over the
samples within 1.1 uA. The sigma of 2.8 to 3.8 uA per threshold is the
mismatch of the diode-connected fan-out and the static devices of the core
(doc/matching.rst). Much of it is common to the six thresholds of a sample
(sample 5 sits 0.6 to 5.1 uA low on all six), and no sample puts two
thresholds out of order. The worst error of each sample is given below, in
uA. None of the ten samples holds within the specification's 3 uA, so the
thresholds row stays unmet, as signoff/pending records.

======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
sample  1      2      3      4      5      6      7      8      9      10
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
error   5.625  6.375  4.375  3.875  5.125  7.125  3.375  3.375  4.875  3.375
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

5. Run time
===========

The whole of ``make curves`` took 29.2 minutes of wall time and 51.9 minutes
of CPU time on this project's 8-core machine, two simulations at a time,
while other work shared the machine, on a commit before 7789fa3. The table
gives each target's share. The runs on commit 4fe4487 were made target by
target, with the same commands, beside other work, and were not timed.

================  ====  =========
target            runs  wall time
================  ====  =========
curves-delay      7     5.0 min
curves-zin        9     0.6 min
curves-summing    3     3.2 min
curves-range      26    5.6 min
curves-transfer   11    15.0 min
================  ====  =========

The time of curves-delay includes drawing and extracting the core, which
make does once before the first target. Each plotting script checks that every run its
target asks for is there. The run of the ten samples ends with a non-zero
status because the thresholds row misses its limit in most of them, and the
target goes on to plot them.
