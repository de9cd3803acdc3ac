=======================
valley-flash datasheet
=======================

valley-flash is a fully differential 7-level current-mode adder-quantizer for
the loop of a feed-forward continuous-time sigma-delta modulator, on SKY130 at
300 MS/s, 1.62 to 1.98 V and -40 to 125 C. It sums the feed-forward currents
and the direct-path DAC current at two low-impedance summing nodes and
quantizes them there, with no voltage-mode summing amplifier, resistor ladder
or preamplifier. One LSB is 10 uA differential, the thresholds sit at +-5,
+-15 and +-25 uA, and full scale is a 35 uA differential peak. A registered
thermometer-to-binary encoder with bubble correction turns the six decisions
into a 3-bit code.

1. Design
=========

1.1 Signal path
---------------

Each summing node is held by a common-gate lvt device whose gate is driven by
a common-source Gm booster, so the node impedance is the common-gate
transconductance raised by the booster gain. A long PMOS fold source on a bias
line of its own and an lvt folded cascode, whose gate comes from a replica
bias, pass the summed current into a wide-swing cascode 1:1 fan-out mirror
with a diode-connected input. Each of the six comparison pairs receives one
copy on each side together with PMOS reference units (5 uA each, mirrored
from the 40 uA drawn from iref), integrates the difference on its two
high-impedance nodes during the low clock phase, and is decided by a StrongARM
comparator with an SR latch on the rising edge. The pair's reset switches
close once its comparator reports done, or at a backup delay, and open on the
falling edge, which returns both nodes to vmid every cycle. A common-mode loop
holds each fan-out at I_M = 47.5 uA through the trims of both summing stages.

::

  inp --> summing P --> fold --> fan-out P --> q1p..q6p --+          +--> SR --> t1..t6
     (Gm booster, common gate)                            +- 6 x StrongARM
  inn --> summing N --> fold --> fan-out N --> q1n..q6n --+          +--> reset, clamp
  iref --> reference array (8-unit master, 5 uA units) --> q nodes, sense node
  sense node --> CMFB --> trims of both bias sinks       clk --> clock buffer --> strobe
  t1..t6 --> vf_encoder (comparator register, ones count, code register) --> code[2:0]

Comparator k takes q_kn on its positive input, and t_k is 1 when
I_d = I(inp) - I(inn) exceeds T_k = -25, -15, -5, 5, 15, 25 uA. The output
code is the number of ones.

1.2 Blocks
----------

Every block is one hand-written SPICE subcircuit in cells/, and the encoder is
SystemVerilog in rtl/. The blocks are listed in the following table.

================  ===========================================================================
cell              contents
================  ===========================================================================
vf_summing        common-gate stage, Gm booster, bias sink with trim, fold source, folded
                  cascode (one side)
vf_cmfb           common-mode error amplifier with its compensation capacitor
vf_fanout         wide-swing cascode mirror, six comparison outputs and one sense output
                  (one side)
vf_references     master, unit sources with dummies, bias generation
vf_comparator     StrongARM comparator, NAND SR latch, done output
vf_reset          reset switches, done or backup timing, antiparallel pair clamp
vf_clocks         clock input buffer and strobe driver
vf_core           both summing stages, CMFB, both fan-outs, references (drawn)
vf_quantizer      core, comparators, resets, clocks and the estimated wire loads outside
                  the core
vf_encoder        registered thermometer-to-binary encoder (rtl/vf_encoder.sv)
================  ===========================================================================

1.3 Layout
----------

The matching-critical core, vf_core, is drawn by layout/vf_core.py, a
klayout.db script. The two summing stages are mirrored about the vertical
axis, each fan-out is one interdigitated row with dummies at both ends, and
the reference units sit in a common-centroid grid inside a ring of dummies,
with the CMFB and its capacitor beside them. The cell is 223.65 um by
458.52 um and holds 201 devices. It is clean in Magic and KLayout DRC, matches
its schematic in netgen LVS, and every quantizer bench simulates its
extraction (capacitance only), with parallel fingers merged by
layout/reduce.py. The comparators, resets and clock buffer stay schematics
with junction areas and estimated wire loads.

.. image:: vf_core_layout.png
   :width: 45%

2. Pins
=======

The quantizer's pins are listed in the following table.

======  =========  ==========================================================================
pin     direction  function
======  =========  ==========================================================================
inp     input      positive summing node, low impedance, sits near the booster Vgs
inn     input      negative summing node
clk     input      300 MHz clock, 0 to vdd; decisions on the rising edge
iref    bias       40 uA drawn out of the pin by an external sink; the pin sits 0.32 V
                   (ss_cold) to 0.93 V (ff_hot) above vss, and the sink must hold
                   40 uA down to 0.32 V (table below)
vmid    bias       reset level of the comparison nodes, vdd/2, driven from at most 25 Ohm,
                   returns 0.11 to 0.25 pC at each rising edge and draws 0.15 to 0.25 pC
                   back at each falling edge (section 2.1)
t1..t6  output     latched decisions, t1 at the lowest threshold; each drives one
                   sky130_fd_sc_hd inv_2 input and 5 fF of wire
vdd     supply     1.62 to 1.98 V
vss     supply     ground
======  =========  ==========================================================================

The iref pin is the gate line of the PMOS reference master, one source-gate
voltage below vdd. A sink that needs the pin near mid-supply to stay
saturated leaves saturation at ss_cold, and every reference unit, bias and
threshold follows its current. The pin's voltage is listed in the following
table, from an operating point of vf_quantizer on commit 19e4d89 (extracted
core, no input, 40 uA drawn, clock held high and held low with the same
result, each corner at its own temperature), taken from the zin bench's deck
with its analyses replaced by ``op``.

==============  ======  ======
corner          vdd     iref
==============  ======  ======
tt, 27 C        1.80 V  0.60 V
ss_cold, -40 C  1.62 V  0.32 V
ff_hot, 125 C   1.98 V  0.93 V
==============  ======  ======

2.1 vmid
--------

The resets connect the twelve comparison nodes to vmid in every cycle, so the
pin carries a charge pulse at each clock edge. As the resets close after the
rising edge, the nodes return charge to vmid within about 0.5 ns, and as they
open at the falling edge the switches draw a similar charge back.
benches/vmid.sp measures the current into the pin on the full-scale sine of
the sndr bench, with the fixture's 50 Ohm replaced by a source resistance and,
in some runs, a capacitor from the pin to ground. The charge of an edge is the
charge of its half cycle less the current that the half cycle ends with,
counted positive into the pin. The peaks after each edge are taken from vmid's
level at that edge, and "left" is the largest distance from that level at the
next edge. A source is adequate when vmid is back within 1 mV by the next
edge, that is, when the resets begin to open and again when they close, and
when vmid's mean stays within 10 mV of vdd/2. The figures are listed in the
following table (the runs of ``make vmid`` on commit 4fe4487, extracted
core with the 3.6/0.36 um fan-out devices, 16 cycles recorded after 8 of
settling, charges averaged over the cycles), printed by
scripts/vmid_table.py.

==============  ==============  =========  =========  ===============  ===============  =========  ==========
corner          source          rise (pC)  fall (pC)  after rise (mV)  after fall (mV)  left (mV)  settled
==============  ==============  =========  =========  ===============  ===============  =========  ==========
tt, 27 C        25 Ohm          -0.195     +0.196     40.2             -97.3            0.13       yes
tt, 27 C        50 Ohm          -0.189     +0.190     74.8             -163.2           0.26       yes
tt, 27 C        75 Ohm          -0.180     +0.188     103.3            -222.0           0.50       yes
tt, 27 C        100 Ohm         -0.170     +0.185     131.3            -281.3           0.92       yes
tt, 27 C        150 Ohm         -0.148     +0.182     178.2            -366.9           3.34       no
tt, 27 C        1 kOhm, 0.3 nF  -0.202     +0.256     0.7              -0.7             0.73       yes
tt, 27 C        1 kOhm, 1 nF    -0.202     +0.256     0.2              -0.2             0.22       yes
ss_cold, -40 C  25 Ohm          -0.108     +0.146     21.8             -66.3            0.61       yes
ss_cold, -40 C  50 Ohm          -0.090     +0.145     42.8             -121.4           1.72       no
ss_cold, -40 C  75 Ohm          -0.075     +0.144     62.8             -160.4           3.17       no
ss_cold, -40 C  100 Ohm         -0.064     +0.142     81.1             -190.5           4.75       no
ss_cold, -40 C  150 Ohm         -0.048     +0.139     112.8            -258.8           8.18       no
ss_cold, -40 C  1 kOhm, 0.3 nF  -0.123     +0.169     0.5              -0.5             0.52       yes
ss_cold, -40 C  1 kOhm, 1 nF    -0.123     +0.168     0.2              -0.1             0.15       yes
ff_hot, 125 C   25 Ohm          -0.253     +0.254     58.7             -116.1           0.15       yes
ff_hot, 125 C   50 Ohm          -0.240     +0.242     108.7            -216.7           0.27       yes
ff_hot, 125 C   75 Ohm          -0.229     +0.233     149.6            -289.3           0.48       yes
ff_hot, 125 C   100 Ohm         -0.216     +0.228     182.9            -341.5           0.92       yes
ff_hot, 125 C   150 Ohm         -0.190     +0.220     240.7            -421.1           2.68       no
ff_hot, 125 C   1 kOhm, 0.3 nF                                                                     no (level)
ff_hot, 125 C   1 kOhm, 1 nF                                                                       no (level)
==============  ==============  =========  =========  ===============  ===============  =========  ==========

The charge of each edge varies by less than 0.05 pC over the sine. A
resistive source settles within 1 mV at 100 Ohm at tt and ff_hot, but
ss_cold leaves 1.72 mV at the fixture's 50 Ohm and 0.61 mV at 25 Ohm, so
vmid must be driven from at most 25 Ohm up to the clock frequency. A 1 nF
capacitor at the pin also settles the bounce behind 1 kOhm at tt and ss_cold.
At ff_hot, however, vmid behind 1 kOhm lay 0.71 to 0.75 V below vdd/2 on
average over the record, where the pin draws 0.38 to 0.47 mA. A decoupled
high-resistance source is therefore not shown to work, and its bounce figures
are left out. The benches themselves keep the fixture's 50 Ohm.

The encoder's ports are listed in the following table.

================  =========  =====  ======================================================
port              direction  width  function
================  =========  =====  ======================================================
clk               input      1      the quantizer's clock
rst_n             input      1      asynchronous reset, active low, clears every register
t[6:1]            input      6      the quantizer's t1 to t6
thermometer[6:1]  output     6      t1 to t6 retimed on the next rising edge, for the
                                    direct-path DAC
code[2:0]         output     3      count of ones, 0 to 6
================  =========  =====  ======================================================

3. Operating conditions
=======================

Every figure of this datasheet was taken under the conditions in the following
table, which benches/fixture.sp and benches/drive.sp set.

=========================  ==================================================================
condition                  value
=========================  ==================================================================
supply                     1.62 to 1.98 V (1.8 V typical)
temperature                -40 to 125 C (27 C typical)
clock                      300 MHz, 0 to vdd, 50 ps edges, behind 100 Ohm
input                      two Norton sources, 10 kOhm and 0.2 pF to vmid each, driven with
                           +-I_d/2
full scale                 35 uA differential peak
iref                       40 uA
vmid                       vdd/2 behind 50 Ohm (0.81, 0.90 and 0.99 V at the three corners)
outputs                    each into a sky130_fd_sc_hd inv_2 and 5 fF
=========================  ==================================================================

The corners are listed in the following table. The delay, zin, stability and
margin rows also run each corner at -40 C and at 125 C.

=========  =======  ======  ======  ==========================
corner     process  supply  temp    resistors and capacitors
=========  =======  ======  ======  ==========================
tt         tt       1.80 V  27 C    typical
ss_cold    ss       1.62 V  -40 C   high
ff_hot     ff       1.98 V  125 C   low
=========  =======  ======  ======  ==========================

4. Results
==========

4.1 Rows of the specification
-----------------------------

The figures below come from the whole sign-off run of .ci/run on a fresh
clone of commit e0d5bca with an empty HOME (``signoff run`` on
signoff/valley_flash.toml, signoff/vf_core.toml and signoff/crossed.toml), in
ngspice with the kit's models, with the fan-out devices at 3.6/0.36 um and
both trims re-set (doc/design_notes.rst, entries 51 and 52). The stability
figures come from ``signoff sim`` of the same rows on commit f58c11c, whose
block schematics write each multi-finger device as its drawn fingers (entry
53). The
core is the extracted layout of vf_core, and the comparators,
resets and clock buffer are schematics with junction areas and the estimated
wire loads of vf_quantizer.sp. The stability row alone runs on the schematics
of the loops' blocks, so that each loop is broken at its own port. Each
row gives its worst figure over the corners (and over -40 C and 125 C where
the row runs both) and where it fell.

=============================  ===============  ==========================  =====================  ======================  =========
row                            limit            worst figure                where                  from                    status
=============================  ===============  ==========================  =====================  ======================  =========
sndr                           >= 16 dB         18.27 dB                    ff_hot, 125 C          extracted core          met
thresholds (10 samples each)   <= 3 uA          5.75 uA or more, 5 samples  ss_cold, tt, ff_hot    extracted core          not met
delay                          <= 1.4 ns        0.753 ns                    ss_cold, 125 C         extracted core          met
delay, stretch                 <= 1.0 ns        0.753 ns                    ss_cold, 125 C         extracted core          met
zin                            <= 100 Ohm       78.4 Ohm                    ss_cold, 125 C         extracted core          met
zin, stretch                   <= 50 Ohm        78.4 Ohm                    ss_cold, 125 C         extracted core          missed
zin, core alone                <= 100 Ohm       78.4 Ohm                    ss_cold, 125 C         extracted core          met
power                          <= 5.5 mW        4.13 mW                     tt, 27 C               extracted core          met
function_typical               0 codes          0 codes                     tt                     extracted core          met
function                       0 codes          0 codes                     every corner           extracted core          met
stability                      >= 45 deg        52.4 deg                    ff_hot, 125 C          schematic               met
model_agreement                <= 1.5 dB        0.35 dB                     ss_cold                model and extracted     met
encoder_bench                  0 errors         0                           RTL with the model     Icarus                  met
encoder_reset                  0 bits           0                           RTL                    Icarus                  met
encoder_setup                  >= 0 ns          0.403 ns                    slow Liberty corner    routed encoder          met
encoder_hold                   >= 0 ns          0.159 ns                    fast Liberty corner    routed encoder          met
encoder_routing                0 markers        0                           detailed route         routed encoder          met
vf_core DRC and LVS            0, match         0 errors, 201 devices       drawn core             layout                  met
=============================  ===============  ==========================  =====================  ======================  =========

The thresholds row stays unmet. In 5 of its 30 samples (tt sample 1, ss_cold
samples 1, 5 and 8, ff_hot sample 1) an outer threshold lies at or beyond the
end of the bench's ramp of +-31 uA, 5.75 uA or more from ideal, so those runs
give no figure. The other 25 give 2.125 to 6.625 uA (worst 5.875 uA at tt,
6.625 uA at ss_cold and 5.125 uA at ff_hot), and 3 of the 30 samples hold
within 3 uA. The diode-connected fan-out, whose devices are small so that a
+-40 uA jump settles within a cycle, leaves 2.9 to 3.8 uA of static sigma per
threshold at ss_cold (doc/matching.rst). Three attempts are recorded in
doc/design_notes.rst, entry 27, and the driven fan-out that the row needs in
entries 42, 49 and 50. The sndr row gives 18.32 dB at tt and at ss_cold.

4.2 Project rows
----------------

The project adds the rows in the following table, from the same run.

=====================  ===============  ==========================  =============================  ==================  =========
row                    limit            worst figure                where                          from                status
=====================  ===============  ==========================  =============================  ==================  =========
q_window_low           >= 0 V           0.063 V                     ss_cold, -40 C                 extracted core      met
q_window_high          >= 0 V           0.015 V                     ss_cold, -40 C                 extracted core      met
reset_order            0 cycles         0                           every corner, both temps       extracted core      met
register_levels        0 levels         0                           every corner, both temps       extracted core      met
startup_branch         <= 150 mV        30.2 mV                     ff_hot                         extracted core      met
startup_codes          0 codes          0 codes                     every corner                   extracted core      met
wrong_decisions        0 decisions      0                           every corner, both temps       extracted core      met
model_thresholds       <= 3 uA          0.5 uA                      every corner                   model               met
crossed, function      0 codes          0 codes                     every crossing                 extracted core      met
crossed, other rows    as above         76.6 Ohm, 53.6 deg, 0, 0    ss_hot, ff_rc_high             extracted core      met
=====================  ===============  ==========================  =============================  ==================  =========

The q window rows keep the outer comparison nodes between 0.35 V and
vdd - 0.4 V on the whole staircase. reset_order and register_levels hold the
comparators at 0.25 uA of overdrive: every decision must finish before its
own reset closes, and every output must be at a valid level at the next
rising edge, where the encoder registers it. startup_branch and startup_codes
ramp the supply with the clock running: benches/startup.sp raises vdd, vmid,
iref and the clock's amplitude from zero over 1 us, and every code it reads,
from 0.87 us after the ramp's end, is right at every corner (the run above).
The reference gate line and the fold bias settle only after the ramp
(doc/design_notes.rst, entries 22 and 23), and the bench reads no earlier
cycle, so codes before that time are not valid: the loop, or the encoder's
reset, must be held until 0.87 us after vdd, vmid and iref reach their
levels. wrong_decisions counts the decisions of the delay bench, at LSB/4 of
overdrive, that do not follow their own cycle's input. model_thresholds
holds the model's thresholds, which come from the transistors without
mismatch, to the 0.3 LSB of the specification. The crossed-corner runs are
described in doc/crossed_corners.rst.

4.3 Planted faults
------------------

Each planted fault is a patch in tests/faults/ that sign-off applies to a copy
of the project, and each must make its row fail. All four were caught in the
run above.

=====================================  ==========================================  ================
patch                                  slip                                        caught by
=====================================  ==========================================  ================
cmfb_comp_cap_short.patch              CMFB compensation capacitor at L = 2 um     stability
                                       where 20 um was meant
reset_switch_narrow.patch              one reset switch at a tenth of its partner  model_thresholds
layout_fanout_copy_wrong_node.patch    a fan-out copy strapped to q5p where q4p    LVS of vf_core
                                       was meant
encoder_pair_loop_short.patch          the ones count stops one pair short, so t5  encoder_bench
                                       and t6 are never counted
=====================================  ==========================================  ================

In the run above the reset switch fault moved the model's threshold error
to 8.5 to 13.5 uA over the three corners (13.5 uA at ff_hot), against 0.5 uA
at each without it, and the capacitor fault dropped the stability margin to
-8.7 degrees (-6.8 degrees on commit f58c11c). With the earlier 1.26/0.36 um fan-out devices the
function bench read 19 wrong codes of 33 at tt, 14 at ss_cold and 19 at
ff_hot with the same fault (``signoff sim`` on a patched copy), so the
function row would catch it in a single run at tt, but the fault stays on
model_thresholds, because it is the circuit fault that must move a figure of
the model.

5. Timing and interface in the loop
===================================

5.1 Sampling instant and decision delay
---------------------------------------

Each pair integrates over the low clock phase, behind the lag of the fan-out,
so the quantizer samples its input well before the rising edge that decides.
The effective sampling instant is measured by benches/sampling.sp: the input
steps across threshold 4 at a swept time before the edge, and the decision
flips where that time equals the sampling lead. The decision delay runs from
the clk pin at vdd/2 to t_k at vdd/2, at LSB/4 (2.5 uA) of overdrive. Both are
listed in the following table from the model bench of the run in section 4
(extracted core, at each corner's own temperature).

==================================  =====  =======  ======
figure                              tt     ss_cold  ff_hot
==================================  =====  =======  ======
sampling lead before the edge (ns)  1.476  1.351    1.576
decision delay after the edge (ns)  0.481  0.679    0.419
==================================  =====  =======  ======

Over -40 C and 125 C the delay row gives 0.44 and 0.54 ns at tt, 0.68 and
0.75 ns at ss_cold, and 0.32 and 0.42 ns at ff_hot.

The middle of the low phase lies 0.83 ns before the edge, and the rest of
the lead is the fan-out's lag. From the sampling instant to a settled output
the quantizer therefore takes about 2.0 ns at every corner (2.1 ns at
ss_cold with the delay at 125 C), and a DAC driven from t1..t6 adds its own
delay to this.

The lead above belongs to a 10 uA step across a middle threshold. A
full-scale step must arrive earlier to be seen, because the level before it
leaves 60 uA of overdrive of the other sign against the 5 uA after it, and the
fan-out's settling tail still carries part of that current into the window.
benches/sampling_outer.sp measures this lead about the outer thresholds. The
input steps from -35 uA to T6 + 5 uA (decided by t6) or from +35 uA to
T1 - 5 uA (decided by t1), holds the level before each step for at least a
cycle, and passes the threshold 1.5 to 6.4 ns before the deciding edge in
0.1 ns steps. The leads are listed in the following table together with the
T4 lead of benches/sampling.sp at the same settings. The spread is the largest
of the three leads less the smallest, and it is the excess delay that a
full-scale transition sees beyond the small-signal lead. The figures come from
the runs of ``make lead`` on commit 7789fa3 (extracted core of section 4,
schematic comparators, resets and clocks), printed by scripts/lead_table.py,
with the runs made by ``signoff sim`` as the target makes them but more at
once. The full-scale runs at -40 C were made again with the sweep from 1.5 ns
instead of 2.5 ns, because every lead from 2.5 ns decided right there, and
the steps from 2.5 ns on are the same in both.

==============  ===============  ====================  ====================  ===========
corner          T4, +-5 uA (ns)  T6, from -35 uA (ns)  T1, from +35 uA (ns)  spread (ns)
==============  ===============  ====================  ====================  ===========
tt, 27 C        1.476            2.742                 2.742                 1.266
tt, -40 C       1.376            2.451                 2.451                 1.075
tt, 125 C       1.576            3.144                 3.144                 1.568
ss_cold, -40 C  1.351            2.442                 2.442                 1.091
ss_cold, 125 C  1.525            3.251                 3.251                 1.725
ff_hot, -40 C   1.426            2.446                 2.447                 1.021
ff_hot, 125 C   1.576            3.145                 3.145                 1.569
==============  ===============  ====================  ====================  ===========

The T4 leads agree with those of the model bench in the table above. The
full-scale lead is the same toward T6 and toward T1, because the two sides
are mirror images, and it grows with temperature. A loop designed for
full-scale transitions must therefore allow 1.0 to 1.1 ns of excess delay
beyond the small-signal lead at -40 C, 1.3 ns at 27 C and 1.6 to 1.7 ns at
125 C. With the earlier 1.26/0.36 um fan-out devices (``make lead`` on
commits 7670726 and 82e117a) the spread was 1.5 ns at tt, 27 C and up to
2.3 ns at 125 C, and at ss, 1.62 V and 125 C no full-scale step was decided
within 6.4 ns, where it now takes 3.25 ns (design notes, entry 48).

5.2 Delay spread and the retiming register
------------------------------------------

The delay depends on the overdrive and on the direction of the output
(doc/curves.rst, section 1, ``make curves-delay``). A rising output is faster
than a falling one, because the NAND SR latch raises q straight from its set
input while a falling q waits for qb. The spread is listed in the following
table for a middle and an outer comparator, over overdrives of 0.25 to 20 uA
(extracted core, commit 4fe4487).

==============  ======  ==========================  =========================
corner          output  rise less fall, worst (ns)  slowest less fastest (ns)
==============  ======  ==========================  =========================
tt, 27 C        t4      0.088                       0.165
tt, 27 C        t6      0.093                       0.167
ss_cold, -40 C  t4      0.096                       0.255
ss_cold, 125 C  t4      0.136                       0.269
ff_hot, 125 C   t4      0.082                       0.137
==============  ======  ==========================  =========================

A DAC driven straight from t1..t6 would switch each unit at these instants, so
the charge that it delivers in a cycle would depend on the decision's
direction and on the input's distance from the threshold. At ss_cold, 125 C
the spread is 0.269 ns, 8.1 % of the period, or on one 10 uA unit the charge
of 0.81 uA held for a whole cycle. The direct-path DAC must therefore be
driven from a register on the quantizer clock, so that every unit switches at
the register's own clock-to-output time whatever the decision. The encoder's
comparator register, which samples t1..t6 on the next rising edge, is that
register, and its outputs come out of the encoder as thermometer[6:1] (section
7). They give the DAC exactly one clock of excess loop delay, which the loop's
direct path must compensate. Hold is safe, since no output moves earlier than
0.264 ns after the edge. A register on the falling edge would halve the excess
delay but leave only 1.667 - 0.847 = 0.82 ns at ss_cold and 125 C for its
setup time and the clock skew, and no bench here checks that.

5.3 Summing-node common mode
----------------------------

The summing nodes sit at the gate-source voltage of the booster's input
device, and the loop filter's outputs must work into that level. During the
full-scale sine each clock edge disturbs the common mode of the two nodes by
no more than 0.2 mV (doc/curves.rst, section 3, ``make curves-summing``). Both
figures are listed in the following table (extracted core, commit 4fe4487).

==============  ===============  ============================  =============================
corner          common mode (V)  after rising edge, peak (mV)  after falling edge, peak (mV)
==============  ===============  ============================  =============================
tt, 27 C        0.565            0.17                          0.17
ss_cold, -40 C  0.656            0.14                          0.13
ff_hot, 125 C   0.454            0.18                          0.19
==============  ===============  ============================  =============================

5.4 Common-mode input current
-----------------------------

The common-mode loop holds each fan-out at I_M while its trim has range, so
the common-mode current that each summing node receives must stay inside the
range listed in the following table (``make curves-range`` on commit
81406f4, the function staircase with a common-mode current added to both
nodes, extracted core, the reference units still 1.6 % under the master).
The range counts the current that the bench's 10 kOhm returns to vmid feed in
at the node's own level (33.5 uA at tt and 15.4 uA at ss_cold). Outside it
the outer comparison nodes leave their window of 0.35 V to vdd - 0.4 V.

==============  =================================  ===============================
corner          added to each node (uA)            total into each node (uA)
==============  =================================  ===============================
tt, 27 C        -40 to +30                         -6.5 to 63.5
ss_cold, -40 C  -20 to +30                         -4.6 to 45.4
==============  =================================  ===============================

6. Real-number model
====================

6.1 Equations
-------------

model/vf_model.sv is a real-number SystemVerilog model of the quantizer,
stepped every 10 ps. The source current I_s divides between the source
resistance R_s = 10 kOhm and the summing-node impedance Z_in, behind the pole
of C_s = 0.2 pF with R_s || Z_in:

    I_node = I_s R_s / (R_s + Z_in)

Each fan-out copy follows I_node through two equal poles, the fold and the
mirror gate, whose time constants add up to the lag tau_f. Pair k is released
at the falling edge and integrates I_copy - T_k until the rising edge decides
it, where T_k is the threshold referred to the summing node:

    Q_k = integral over the low phase of (I_copy - T_k R_s / (R_s + Z_in)) dt

    t_k = (Q_k > 0), latched t_d after the rising edge

6.2 Parameters
--------------

The model bench (model/bench.py, bench model) takes every parameter from
transistor runs at the corner at which it runs, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, on the extracted core with the schematic comparators,
resets and clocks. It runs benches/model_thresholds.sp (the six thresholds,
from a ramp of -45 to +45 uA in 2 uA steps whose down ramp sits half a step
off, so each is resolved to 0.5 uA), benches/sampling.sp (the sampling lead,
its steps rerun about the threshold 4 found where that lies more than 2.5 uA
off its place), benches/delay.sp (the decision delay at LSB/4 overdrive about
the thresholds found), benches/zin.sp (Z_in, its largest value up to
100 MHz) and benches/sndr.sp (the transistors' own SNDR). The lag is then
fitted on the model itself until the model's sampling lead on the same
stimulus is within 10 ps of the transistors', or, where no lag reaches it,
set to 1.8 ns, where the model's lead stops growing, and the lead that the
model misses is printed. The model then runs in Icarus on the sndr stimulus
and on the threshold ramp, and the bench prints the model's SNDR, its
thresholds' largest error and sndr_error_db, the difference of the model's
SNDR from the transistors'. The parameters of the run in section 4 are listed
in the following table.

=================================  ======  =======  ======
parameter                          tt      ss_cold  ff_hot
=================================  ======  =======  ======
T_1 (uA)                           -24.50  -24.50   -24.50
T_2 (uA)                           -15.50  -15.50   -15.50
T_3 (uA)                           -4.50   -4.50    -4.50
T_4 (uA)                           +4.50   +4.50    +4.50
T_5 (uA)                           +14.50  +14.50   +15.50
T_6 (uA)                           +24.50  +24.50   +24.50
sampling lead (ns)                 1.476   1.351    1.576
tau_f (ns)                         0.715   0.539    0.920
model lead less transistors' (ps)  -3      +2       -8
t_d (ns)                           0.482   0.680    0.421
Z_in (Ohm)                         48.5    42.6     66.6
SNDR, transistors (dB)             18.32   18.32    18.27
SNDR, model (dB)                   18.32   17.97    18.04
sndr_error_db (dB)                 0.00    0.35     0.23
model threshold error (uA)         0.50    0.50     0.50
=================================  ======  =======  ======

6.3 Long records
----------------

``make spectra`` and ``make linearity`` run the model bench at the three corners
and then the model alone on records too long for ngspice (figures from the
model). The spectra hold 8192 decisions of a low tone (bin 67, 2.45 MHz) and a
high tone (bin 2731, 100.0 MHz), each at full scale and at -6 dBFS. The ramp
runs from -40 to +40 uA over 16384 cycles and gives the INL of every
threshold and the DNL of every inner code. The tables, with every corner, are
doc/model_spectra.rst and doc/model_linearity.rst, made with the parameters
of the run in section 4. At tt the full-scale low tone gives 18.11 dB of SNDR
and the -6 dBFS low tone 12.94 dB, and the INL stays within 0.05 LSB and the
DNL within 0.1 LSB at every corner, the resolution of the thresholds that the
model takes. The model carries no mismatch, so these figures show the
systematic thresholds alone.

.. image:: model_spectra.png
   :width: 80%

7. Encoder
==========

rtl/vf_encoder.sv registers t1 to t6 in a comparator register on each rising
edge, takes the count of ones by pairs, and holds it in a code register. The
comparator register's outputs are brought out as thermometer[6:1] for the
direct-path DAC (section 5.2).
Because the code is a count of ones, a thermometer code with one bubble gives
the code of its ones count, and no input pattern gives a code above 6.

The comparators decide on rising edge n, and their outputs settle within
1.4 ns. The comparator register samples them on edge n + 1, and the code is
valid after edge n + 2. A low rst_n clears both registers at once, with or
without a running clock, and the inputs may be unknown while it is asserted.
rst_n must be released through a synchronizer on clk, because its release is
timed against the clock. After the release the code stays 0 for one edge and
follows the inputs from the second.

The encoder testbench (benches/vf_encoder_tb.sv) drives the model with a
staircase and a ramp through every code and past full scale, and with random
jumps, and checks every registered code against a code that it computes
itself from the input. It then forces every single-bubble pattern of every
code into the encoder and checks those too (861 checks). The reset test
(benches/vf_encoder_reset_tb.sv) counts unknown output bits after reset with
unknown inputs (89 checks).

The flow script (scripts/encoder_flow.py) runs OpenROAD-flow-scripts on the
encoder for sky130hd with the constraints in the following table, then times
the routed design with OpenSTA one corner at a time.

=============  ==================================================================
item           constraint
=============  ==================================================================
clock          3.333 ns period, 0.05 ns uncertainty, 50 ps edge at clk
t1 to t6       0 to 1.4 ns after the rising edge, driven by an inv_2
rst_n          0 to 0.667 ns after the rising edge
code,          valid 0.667 ns before the next edge, 10 fF load
thermometer
derate         5 %, early and late, on cells and nets
slow corner    ss, 1.60 V, -40 C (the kit has no 1.62 V library)
fast corner    ff, 1.95 V, -40 C (the kit has no library above 1.95 V)
=============  ==================================================================

The routed encoder's slack and markers are given in section 4.1.

8. Power and noise
==================

8.1 Power by block
------------------

The power of each block, below, comes from ``make power``: the sndr stimulus on
the quantizer built from its block schematics, each block on a supply of its
own (benches/power.sp, 128 recorded cycles, commit f58c11c). Its total at tt
equals the power row's 4.134 mW on the extracted core to within 0.001 mW.
Before the schematics wrote each multi-finger device as the fingers that the
core draws (design notes, entry 53), the totals lay 0.09 to 0.11 mW under. The references carry the 40 uA drawn from
iref, and the fan-outs draw their current from the summing stages' fold
sources. The encoder is not counted.

===================================================  ========  ========  ========
block                                                tt (mW)   ss_cold   ff_hot
===================================================  ========  ========  ========
summing stages and fan-outs (vf_summing, vf_fanout)  1.12      0.97      1.26
common-mode amplifier (vf_cmfb)                      0.16      0.13      0.20
references and bias (vf_references)                  1.44      1.29      1.59
comparators (6 x vf_comparator)                      0.57      0.41      0.85
resets (6 x vf_reset)                                0.59      0.44      0.80
clock buffer (vf_clocks)                             0.25      0.19      0.33
total                                                4.13      3.43      5.02
===================================================  ========  ========  ========

8.2 Noise
---------

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise is an estimate from .noise at tt (``make noise``,
doc/noise.rst). A decision sees the input noise current averaged over the
1.67 ns integration window. The estimate is listed in the following table,
referred to the differential input current.

=====================================  ==============  ===================================
source                                 rms in window   from
=====================================  ==============  ===================================
summing stages, fan-outs, references   246.9 nA        .noise, extracted core
comparator input pair                  40.8 nA         .noise of the pair, node gain from
                                                       a transient
reset kT/C                             21.2 nA         node capacitance from a transient
total                                  251.2 nA        extracted core
=====================================  ==============  ===================================

Against the rms quantization noise of a 10 uA LSB (2.89 uA) the total lowers
the SNDR of the full-scale tone by 0.03 dB (18.315 to 18.285 dB at tt, make
noise on commit 4fe4487). The summing stages carry 49 % of the core's noise
power and the fan-outs 44 %, with the bias sinks, the fan-out copies and
diodes and the fold sources leading, and flicker noise dominates below about
5 MHz.

9. Known limits
===============

The thresholds row is not met under mismatch (section 4.1). The fan-out is
diode-connected, with devices of 3.6/0.36 um so that a +-40 uA jump settles
within a cycle at every corner, and their mismatch sets most of the threshold
spread. Three attempts are recorded in doc/design_notes.rst (entries 24 to
27), three attempts at a driven fan-out after step 3 in entry 42, and the
power that a driven line with large copies would need in entries 49 and 50.
With an ideal driver, copies long enough for matching settle the 125 C
corners only as well as the landed mirror or worse at the gain that keeps 48
to 50 degrees at -40 C, because their own transit frequency is 0.38 to 1.1 GHz, and
a transistor line buffer with its gain stage would take 2.2 to 2.9 mW for
both sides against the 1.38 mW that the power limit leaves. The
settling budget that such a fan-out must meet is in doc/settling.rst. The
rows that failed in the first cycle after a large step with the earlier
1.26/0.36 um devices (start-up codes, crossed function at 1.62 V and
wrong_decisions) are met since the devices were widened (entry 48).

The stretch row on the summing-node impedance (50 Ohm) is missed, with
78.5 Ohm at ss_cold and 125 C.

Each summing node must receive -4.6 to 45.4 uA of common-mode current at
ss_cold (-6.5 to 63.5 uA at tt, section 5.4), a negative figure being
current drawn out of the node. The upper end is set by the 60 uA tail of the
common-mode amplifier at both corners (doc/design_notes.rst, entries 39 and
52).

The comparators, resets and clock buffer are not drawn, and the wire loads
between them and the core are estimates. The encoder is routed alone and its
connection to the quantizer is not drawn.

10. Plots
=========

Every plot below is a small PNG in doc/, written by a committed script from a
run named beside it. The output spectrum of the sndr run at tt of section 4
on the extracted core (scripts/spectrum.py, as ``make plots`` draws it):

.. image:: sndr_spectrum.png
   :width: 60%

The threshold transfer at tt on the extracted core, nominal and the ten
fixed-seed mismatch samples of the thresholds row (``make curves-transfer``):

.. image:: curve_transfer.png
   :width: 60%

The clock-to-output delay against overdrive on the extracted core at every
corner and temperature (``make curves-delay``):

.. image:: curve_delay.png
   :width: 70%

The summing-node impedance against frequency on the extracted core
(``make curves-zin``):

.. image:: curve_zin.png
   :width: 70%

The summing nodes' common mode through four clock cycles of the sndr
stimulus (``make curves-summing``) and the common-mode current range
(``make curves-range``), both on the extracted core:

.. image:: curve_summing_cm.png
   :width: 60%

.. image:: curve_cm_range.png
   :width: 60%

The INL and DNL of the model at the three corners (``make linearity``):

.. image:: model_linearity.png
   :width: 70%
