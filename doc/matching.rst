=========================
valley-flash matching
=========================

1. Static offset of a threshold
===============================

Threshold k sits where the fan-out copy on q_kp and the one on q_kn differ by
exactly the reference imbalance of pair k. Every device that carries part of
the signal or of a reference current moves that point. The bias sinks, trims,
fold sources, fan-out diodes and boosters shift all six thresholds together,
while a fan-out copy, a reference base or a unit moves the pairs that it
feeds. The comparator adds its own input offset, divided by the voltage that
one microampere builds on the comparison nodes in the integration window.

The row of the specification allows 3 uA on every one of ten fixed-seed
mismatch samples at each corner. A total sigma of 0.8 uA per threshold leaves
room for the systematic and measurement terms.

2. Offsets bench
================

benches/offsets.sp holds every comparison node of vf_core at vmid with its
own source and ramps the differential input from -50 uA to +50 uA. Threshold
k is the input at which both sources of pair k carry the same current. The
ramp is a transient whose steps are far longer than any time constant of the
core, so each point is a DC solution. The bench prints the figures below.

==================  ==========================================================
figure              meaning
==================  ==========================================================
t1_ua .. t6_ua      threshold minus -25, -15, -5, 5, 15 and 25 uA
error_max_ua        largest magnitude of t1_ua .. t6_ua
c1 .. c6            the six thresholds in uA
==================  ==========================================================

``make offsets`` runs the bench with 100 fixed-seed mismatch samples at tt and
at ss_cold and prints the mean and sigma of each figure with
scripts/offset_stats.py. One corner takes about a minute on two cores.

3. Contributions by group
=========================

The contributions below were found by shifting the gate of one device at a
time by its kit sigma(Vth) in a development copy of the core and reading the
six thresholds from the offsets bench. Groups add as root sum of squares, and
where the six thresholds differ the range is given. The comparator line is an
estimate from the kit sigma of its input pair and the first cut's other terms.

==========================  ===============================  ============  ============  ========
group                       size                             tt (uA)       ss_cold (uA)  budget
==========================  ===============================  ============  ============  ========
bias sinks                  XMsnk 94/6.5, gm/Id 6.0          0.21          0.24
trims                       XMtrm 16/4                       0.14          0.11
sinks and trims                                              0.25          0.27          0.30
fold sources                XMfld 400/5.5, gm/Id 6.3         0.25          0.28          0.30
reference units and bases   units 11.96/2.6                  0.23          0.27
master                      8 units of 12.16/2.6             0.02 to 0.09  0.02 to 0.11
references                                                   0.23 to 0.25  0.27 to 0.29  0.30
comparator                  XM1, XM2 19.2/0.3 (lvt)          0.32          0.32          0.30
boosters                    XMbst 120/0.15, XMbld 96/1.5     0.12          0.12
cascodes and bias                                            0.02 to 0.03  0.02
boosters, cascodes, bias                                     0.12          0.12          0.15
summing, references, bias   every group above but the        0.44 to 0.45  0.48 to 0.49
                            comparator
fan-out mirror              XMb0..XMb6 1.75/0.5              1.47 to 1.54  1.81 to 1.86  0.30
fan-out cascodes            XMc0..XMc6 6/0.5 (lvt)           0.15 to 0.23  0.13 to 0.17
core                        every group but the comparator   1.56 to 1.61  1.89 to 1.93
==========================  ===============================  ============  ============  ========

The fan-out rows above are those of the first cut's mirror (1.75/0.5). Two
other fan-outs were run since. The driven fan-out of design notes entry 24
(17 um2 devices, 8.5/2) left 0.42 to 0.70 uA at tt and 0.51 to 0.86 uA at
ss_cold, from 20 fixed-seed samples of a development bench that reads each
copy against its own input device. The mirror of entry 25 (1.26/0.36) has
half the first cut's gate area, and the landed mirror (3.6/0.36, entry 48)
has the same length at three times the width. Neither was split by group;
their share is the Monte Carlo total below less the other groups.

The Monte Carlo figures below come from the offsets bench with 100 fixed-seed
samples a corner (``make offsets``, or ``signoff sim
signoff/valley_flash.toml offsets --corner C --samples 100``). The last line
was run on a development copy of the core whose fan-out devices were ten
times larger in area at the same W/L, which leaves the other groups to the
kit's own mismatch model. The extracted lines are the netlist that every
row simulates, Magic's extraction with its fingers merged (mult = m = N, so
each merged device draws the sigma of N fingers; design notes, entry 29).
The 1.26/0.36 line is from ``make offsets`` on commit ae6827b (the
extraction as Magic writes it gave 2.90 to 3.28 uA and 3.41 to 3.85 uA with
other draws), and the 3.6/0.36 line from the same bench at ss_cold on
commit 9da43c9, beside a rerun of the 1.26/0.36 core with the same seeds
(3.22 to 3.85 uA again), and at tt on commit 4fe4487, whose reference units
are 1.2 % wider (section 4). The schematic
lines were run while the schematics wrote the reference cascodes and dummy
drains with m = N alone, which draws one finger's sigma and overstates those
small shares. The schematics now write every multi-finger device with
mult = m = N, as the extraction does (design notes, entry 53).

====================================================  ============  ============
run                                                   tt (uA)       ss_cold (uA)
====================================================  ============  ============
landed core, mirror 3.6/0.36, extracted layout        2.69 to 3.42  2.94 to 3.80
earlier core, mirror 1.26/0.36, extracted layout      2.71 to 3.28  3.22 to 3.85
same, mirror 3.6/0.36 lvt, extracted layout           not run       4.17 to 5.40
driven fan-out, 8.5/2, schematic                      0.65 to 0.85  not run
resized core, mirror 1.75/0.5, schematic              1.96 to 2.33  2.37 to 2.81
core with fan-out mismatch made ten times smaller     0.49 to 0.55  0.55 to 0.62
copies 6/3 um, ideal driver, schematic                0.56 to 0.59  0.64 to 0.67
copies 4.2/2.1 um, ideal driver, schematic            not run       0.74 to 0.78
====================================================  ============  ============

The last two lines size the copies of a driven fan-out before its driver
(design notes, entries 42 and 43). They were run with ``signoff sim
signoff/valley_flash.toml offsets --corner C --schematic --samples 100`` on a
development copy of cells/vf_fanout.sp whose copies and input device have the
size named, under 20/0.5 um lvt cascodes (the landed ones are 6/0.5), with
an ideal amplifier holding D at 0.6 V. Against the line above them, the fan-out's share at
ss_cold is about 0.29 uA with 18 um2 copies and 0.49 uA with 9 um2 copies,
both within the 0.58 uA that the budget leaves it.

The Monte Carlo total of the core is 0.4 to 0.9 uA above the sensitivity sum,
because the kit's mismatch of the short fan-out devices exceeds sigma(Vth)
alone. Without the fan-out the two methods agree within 0.1 uA.

4. Systematic error
===================

The fold source at L = 5.5 um loses little signal through its output
resistance, and the array units are 0.5 % smaller than the master units
(W = 12.10 um against 12.16 um at one length), which cancels the signal lost
in the fan-out mirror and at the source resistance. The master and the units
share one length, so the ratio holds at every corner. The nominal offsets
below are schematic figures of the offsets bench and the thresholds bench
without mismatch.

============  ======================  =======================
corner        offsets, largest (uA)   thresholds, error (uA)
============  ======================  =======================
tt            0.01                    0.125
ss_cold       0.05                    0.125
ff_hot        0.20                    not run
============  ======================  =======================

The thresholds bench resolves 0.125 uA, so both figures there are at its
resolution.

The nominal thresholds must also hold within 0.5 uA at both ends of the
temperature range, since the thresholds row runs each corner at its own
temperature only. The following table gives the six thresholds of the
thresholds bench without mismatch at -40 C and 125 C on every corner's
process and supply, from ``signoff sim signoff/valley_flash.toml thresholds
--corner tt,ss_cold,ff_hot --samples 0 --at temp=-40,125`` on commit 4fe4487
(extracted core with the 3.6/0.36 um fan-out devices and the units 0.5 %
under the master, full ramp, 0.125 uA resolution). The same run on commit
343ca7a, after the common-mode trim was re-centred (design notes, entry 52),
gave the same thresholds at every setting.

==============  =======  =======  ======  =====  ======  ======  ==========  ==========
corner          T1       T2       T3      T4     T5      T6      error (uA)  hysteresis
==============  =======  =======  ======  =====  ======  ======  ==========  ==========
tt, -40 C       -24.625  -15.125  -5.125  4.875  14.875  24.875  0.375       0.25
tt, 125 C       -24.875  -15.125  -5.125  4.875  14.875  24.875  0.125       0.25
ss_cold, -40 C  -24.875  -15.125  -5.125  4.875  14.875  24.875  0.125       0.25
ss_cold, 125 C  -24.875  -15.125  -5.125  4.875  14.875  24.875  0.125       0.25
ff_hot, -40 C   -24.625  -15.125  -5.125  4.875  14.875  24.875  0.375       0.25
ff_hot, 125 C   -24.875  -15.125  -5.125  4.875  14.875  24.875  0.125       0.25
==============  =======  =======  ======  =====  ======  ======  ==========  ==========

Every setting holds within 0.375 uA, the largest error being T1 at -40 C on
tt and ff, and the hysteresis is 0.25 uA everywhere. With the units 1.6 %
under the master (commit 7789fa3, the same core otherwise) T6 sat 0.625 uA
inside ideal on tt and ff at both temperatures, a gain about 2 % low, since
the wider mirror loses less signal than the 1.26/0.36 um one for which the
trim was set. The units are now 12.10 um wide against 12.16 um, which raises
every reference by 1.2 %. With the earlier 1.26/0.36 um devices (commit
a1028a3) the thresholds moved by up to 0.75 uA between the two temperatures,
and at ss, 1.62 V and 125 C they sat 0.625 uA outside ideal with 0.75 uA of
hysteresis, because the fan-out lagged the ramp there.
