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

Section 3.2 was run on commit 7789fa3, with the fan-out devices at
3.6/0.36 um. The other sections were run before that commit, with the
earlier 1.26/0.36 um devices, and were not run again (design notes, entry
48).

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
tt, 27 C        t4      rise  0.458    0.451   0.442  0.428   0.417  0.405  0.385
tt, 27 C        t4      fall  0.566    0.525   0.501  0.482   0.465  0.454  0.433
tt, 27 C        t6      rise  -        0.446   0.439  0.429   0.419  0.404  0.387
tt, 27 C        t6      fall  wrong    0.582   0.510  0.482   0.471  0.453  0.435
tt, -40 C       t4      rise  0.420    0.416   0.408  0.396   0.386  0.370  0.352
tt, -40 C       t4      fall  0.514    0.477   0.454  0.438   0.429  0.409  0.391
tt, -40 C       t6      rise  -        0.411   0.406  0.398   0.386  0.372  0.352
tt, -40 C       t6      fall  wrong    0.516   0.464  0.440   0.429  0.411  0.392
tt, 125 C       t4      rise  0.508    0.502   0.491  0.475   0.463  0.449  0.433
tt, 125 C       t4      fall  0.665    0.592   0.574  0.543   0.530  0.513  0.497
tt, 125 C       t6      rise  0.503    0.496   0.488  0.475   0.464  0.453  0.435
tt, 125 C       t6      fall  wrong    wrong   0.582  0.551   0.532  0.521  0.500
ss_cold, -40 C  t4      rise  0.659    0.654   0.646  0.621   0.598  0.555  0.513
ss_cold, -40 C  t4      fall  0.775    0.750   0.708  0.683   0.662  0.619  0.567
ss_cold, -40 C  t6      rise  0.662    0.656   0.644  0.624   0.591  0.556  0.513
ss_cold, -40 C  t6      fall  wrong    0.756   0.718  0.686   0.667  0.629  0.579
ss_cold, 125 C  t4      rise  0.750    0.729   0.717  0.695   0.675  0.656  0.637
ss_cold, 125 C  t4      fall  0.877    0.845   0.814  0.787   0.762  0.741  0.729
ss_cold, 125 C  t6      rise  wrong    wrong   wrong  0.737   0.686  0.657  0.632
ss_cold, 125 C  t6      fall  -        -       -      0.763   0.755  0.744  0.720
ff_hot, -40 C   t4      rise  0.309    0.304   0.298  0.289   0.281  0.275  0.264
ff_hot, -40 C   t4      fall  0.387    0.351   0.336  0.323   0.311  0.305  0.294
ff_hot, -40 C   t6      rise  -        -       0.296  0.287   0.281  0.276  0.264
ff_hot, -40 C   t6      fall  wrong    wrong   0.346  0.324   0.313  0.304  0.295
ff_hot, 125 C   t4      rise  0.393    0.389   0.380  0.367   0.358  0.350  0.339
ff_hot, 125 C   t4      fall  0.529    0.462   0.440  0.421   0.407  0.399  0.387
ff_hot, 125 C   t6      rise  -        -       0.377  0.367   0.358  0.351  0.340
ff_hot, 125 C   t6      fall  wrong    wrong   0.458  0.427   0.409  0.400  0.388
==============  ======  ====  =======  ======  =====  ======  =====  =====  =====

A rising output is faster than a falling one by 30 to 90 ps at 20 uA, because
the NAND SR latch raises q straight from its set input, while a falling q
waits for qb to rise through the other gate. The gap grows at small overdrive
because the nominal thresholds are not exactly ideal. At tt, 27 C they sit at
4.875 uA and 24.625 uA (nominal run of section 4), so at 0.25 uA the falling
side of t4 sees 0.125 uA of real overdrive and the rising side 0.375 uA. For
the same reason t6 decides wrong at 0.25 uA at every setting, at 0.5 uA at
tt, 125 C and at both ff_hot temperatures (its threshold below 24.5 uA), and
up to 1 uA at ss_cold, 125 C (its threshold above 26 uA). These misses are
threshold errors, not timing faults. At the delay row's overdrive of 2.5 uA
(LSB/4) every decision is right, and the slowest is 0.787 ns (ss_cold, 125 C,
t4 falling). The slowest decision of the whole table is 0.877 ns at 0.25 uA
on the same output, and the fastest is 0.264 ns (ff_hot, -40 C, 20 uA).

The spread that a DAC driven straight from t1..t6 would see is given below
for each corner and output, in ns. "rise-fall" is the largest difference
between the rising and falling delays at one overdrive, and "range" is the
slowest less the fastest timed decision over every overdrive and both
directions.

==============  ======  ==============  ==========
corner          output  rise-fall (ns)  range (ns)
==============  ======  ==============  ==========
tt, 27 C        t4      0.109           0.182
tt, 27 C        t6      0.136           0.195
tt, -40 C       t4      0.094           0.161
tt, -40 C       t6      0.105           0.164
tt, 125 C       t4      0.156           0.232
tt, 125 C       t6      0.094           0.148
ss_cold, -40 C  t4      0.117           0.263
ss_cold, -40 C  t6      0.100           0.243
ss_cold, 125 C  t4      0.126           0.240
ss_cold, 125 C  t6      0.087           0.131
ff_hot, -40 C   t4      0.079           0.124
ff_hot, -40 C   t6      0.050           0.081
ff_hot, 125 C   t4      0.135           0.189
ff_hot, 125 C   t6      0.082           0.118
==============  ======  ==============  ==========

Such a DAC would switch its units at these instants, so the charge that it
delivers in a cycle would depend on the direction of each output and on the
input's distance from the threshold. At ss_cold, -40 C the range is 0.263 ns,
7.9 % of the 3.33 ns period. On one 10 uA unit that is the charge of 0.79 uA
held over a whole cycle, a signal-dependent error at the summing node. The
DAC must therefore be driven from a register clocked by the quantizer clock,
so that every unit switches at the register's own clock-to-output time
whatever the decision. The encoder registers t1..t6 on the next rising edge,
so the retiming register belongs at that point: the thermometer outputs of
the same flip-flops, taken before the thermometer-to-binary encoding, drive
the DAC with one full clock of excess loop delay, which the loop's direct
path must compensate. Hold is safe, since no output moves earlier than
0.264 ns after the edge. A register on the falling edge would halve the
excess delay, but it leaves only 1.667 - 0.877 = 0.79 ns at ss_cold, 125 C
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
tt, 27 C        50.6                  50.6           251                      300          300 at 1000 MHz  0.43
ss_cold, -40 C  48.7                  48.7           282                      266          266 at 1000 MHz  0.39
ff_hot, 125 C   68.7                  68.7           178                      351          353 at 891 MHz   0.41
tt, -40 C       39.6                  39.6           316                      249          249 at 1000 MHz  0.45
tt, 125 C       73.5                  73.5           158                      377          377 at 891 MHz   0.41
ss_cold, 125 C  82.1                  82.1           158                      397          399 at 891 MHz   0.34
ff_hot, -40 C   39.1                  39.1           355                      234          234 at 1000 MHz  0.46
==============  ====================  =============  =======================  ===========  ===============  ==============

The admittance of a summing node is the common-gate transconductance times
the booster's loop gain, so the impedance rises as that gain falls with
frequency, from 4 to 8 Ohm at 1 MHz to 234 to 399 Ohm near 1 GHz. The limit
holds at every setting with at least 17.9 Ohm to spare, ss_cold at 125 C
being the worst (82.1 Ohm, the zin row's figure), and 100 Ohm is crossed no
lower than 158 MHz. The stretch limit of 50 Ohm holds only at -40 C. The two
nodes agree within 0.5 %.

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
tt, 27 C        0.5652    0.18                   0.17         0.16                   0.15
ss_cold, -40 C  0.6556    0.16                   0.14         0.12                   0.11
ff_hot, 125 C   0.4536    0.20                   0.18         0.18                   0.17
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
extracted core of commit 7789fa3 (3.6/0.36 um fan-out devices), at tt and
ss_cold, with icm from -60 to +60 uA in 10 uA steps. The room is the
distance of the outer nodes from the edges of their window, negative outside
it, and a red cross marks a setting at which the quantizer does not convert.

.. image:: curve_cm_range.png

The table gives the wrong codes of the 33 checked cycles, the room at both
edges of the window and the trim gate at each setting.

==============  ========  ===========  ============  =============  =============  ========
corner          icm (uA)  wrong codes  low room (V)  high room (V)  trim gate (V)  converts
==============  ========  ===========  ============  =============  =============  ========
tt, 27 C        -60       8 of 33      0.435         -0.143         0.239          no
tt, 27 C        -50       0 of 33      0.365         -0.090         0.238          no
tt, 27 C        -40       0 of 33      0.265         -0.002         0.238          no
tt, 27 C        -30       0 of 33      0.154         0.122          0.539          yes
tt, 27 C        -20       0 of 33      0.153         0.120          0.682          yes
tt, 27 C        -10       0 of 33      0.155         0.119          0.740          yes
tt, 27 C        0         0 of 33      0.155         0.119          0.785          yes
tt, 27 C        10        0 of 33      0.155         0.120          0.824          yes
tt, 27 C        20        0 of 33      0.154         0.122          0.859          yes
tt, 27 C        30        0 of 33      0.130         0.149          0.886          yes
tt, 27 C        40        0 of 33      -0.011        0.317          0.886          no
tt, 27 C        50        0 of 33      -0.134        0.460          0.886          no
tt, 27 C        60        0 of 33      -0.224        0.508          0.885          no
ss_cold, -40 C  -60       22 of 33     0.407         -0.382         0.310          no
ss_cold, -40 C  -50       24 of 33     0.407         -0.376         0.310          no
ss_cold, -40 C  -40       24 of 33     0.398         -0.366         0.310          no
ss_cold, -40 C  -30       4 of 33      0.298         -0.298         0.305          no
ss_cold, -40 C  -20       0 of 33      0.145         -0.081         0.302          no
ss_cold, -40 C  -10       0 of 33      0.062         0.018          0.679          yes
ss_cold, -40 C  0         0 of 33      0.063         0.016          0.749          yes
ss_cold, -40 C  10        0 of 33      0.064         0.015          0.793          yes
ss_cold, -40 C  20        0 of 33      0.064         0.016          0.828          yes
ss_cold, -40 C  30        0 of 33      0.063         0.018          0.859          yes
ss_cold, -40 C  40        0 of 33      0.005         0.082          0.877          yes
ss_cold, -40 C  50        0 of 33      -0.139        0.257          0.875          no
ss_cold, -40 C  60        4 of 33      -0.246        0.390          0.873          no
==============  ========  ===========  ============  =============  =============  ========

The common-mode loop holds the fan-out current at I_M as long as its trim
has range. Beyond it the fan-outs carry more or less than the references,
every comparison pair integrates the difference in common, and the nodes
leave their window: upwards when too little common-mode current comes in,
downwards when too much does. The quantizer converts from -30 to +30 uA at tt
and from -10 to +40 uA at ss_cold. Counted together with the current that the
source resistance feeds in (section 3.1), each summing node must receive 3.5
to 63.5 uA of common-mode current at tt and 5.4 to 55.4 uA at ss_cold. With
the earlier 1.26/0.36 um fan-out devices tt converted up to +40 uA, and the
ss_cold range was the same. At the
lower end the trim gate stops at 0.24 V (tt) and 0.30 V (ss_cold) with its
device off, and at the upper end, near 0.88 V, the trim carries the whole
60 uA tail of the error amplifier. At ss_cold the trim sits at 10 to 20 uA of
that range with no added current, against about 30 uA at tt, so the lower end
is the tighter one there. The codes stay right
somewhat beyond the window (down to -50 uA at tt and -20 uA at ss_cold), but
that margin belongs to the window and is not range to be used.

4. Threshold transfer under mismatch
====================================

The thresholds bench ramps the input up from -31 to +31 uA in 0.5 uA steps
and back down 0.25 uA off the up ramp, and takes each threshold as the mean
of its two crossings, to 0.125 uA. Its nominal run and the ten fixed-seed
mismatch samples of the thresholds row are both run at tt. The samples are
the same draws that the row uses, because signoff draws sample k with the
same seed every time.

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
t1      -25         -24.625       -24.700    2.664       -29.375     -20.625
t2      -15         -15.125       -14.300    3.490       -19.375     -7.375
t3      -5          -4.875        -4.075     2.392       -8.875      -0.875
t4      +5          +4.875        +5.175     2.571       +3.125      +10.625
t5      +15         +14.875       +14.650    3.872       +7.375      +20.625
t6      +25         +24.625       +23.125    2.279       +18.875     +26.375
======  ==========  ============  =========  ==========  ==========  =============

The nominal thresholds sit within 0.375 uA of ideal, and the mean over the
samples within 1.9 uA. The sigma of 2.3 to 3.9 uA per threshold is the
mismatch of the diode-connected fan-out and the static devices of the core
(doc/matching.rst). Much of it is common to the six thresholds of a sample
(sample 5 sits 1.1 to 6.1 uA low on all six), and no sample puts two
thresholds out of order. The worst error of each sample is given below, in
uA. Two of the ten samples hold within the specification's 3 uA, so the
thresholds row stays unmet, as signoff/pending records.

======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
sample  1      2      3      4      5      6      7      8      9      10
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
error   2.375  2.125  5.625  7.625  6.125  5.625  4.125  4.375  7.625  4.625
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

5. Run time
===========

The whole of ``make curves`` took 29.2 minutes of wall time and 51.9 minutes
of CPU time on this project's 8-core machine, two simulations at a time,
while other work shared the machine. The table gives each target's share.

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
