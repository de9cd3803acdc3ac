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
451.66 um and holds 201 devices. It is clean in Magic and KLayout DRC, matches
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
iref    bias       40 uA drawn out of the pin by an external sink
vmid    bias       reset level of the comparison nodes, vdd/2, from a low-impedance source
t1..t6  output     latched decisions, t1 at the lowest threshold; each drives one
                   sky130_fd_sc_hd inv_2 input and 5 fF of wire
vdd     supply     1.62 to 1.98 V
vss     supply     ground
======  =========  ==========================================================================

The encoder's ports are listed in the following table.

=========  =========  =====  ============================================================
port       direction  width  function
=========  =========  =====  ============================================================
clk        input      1      the quantizer's clock
rst_n      input      1      asynchronous reset, active low, clears every register
t[6:1]     input      6      the quantizer's t1 to t6
code[2:0]  output     3      count of ones, 0 to 6
=========  =========  =====  ============================================================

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
clone of commit @RUN@ (`signoff run` on signoff/valley_flash.toml,
signoff/vf_core.toml and signoff/crossed.toml), in ngspice with the kit's
models. The core is the extracted layout of vf_core, and the comparators,
resets and clock buffer are schematics with junction areas and the estimated
wire loads of vf_quantizer.sp. The stability row alone runs on the schematics
of the loops' blocks, because the drawn core closes every loop inside. Each
row gives its worst figure over the corners (and over -40 C and 125 C where
the row runs both) and where it fell.

=============================  ===============  ==========================  =====================  ======================  =========
row                            limit            worst figure                where                  from                    status
=============================  ===============  ==========================  =====================  ======================  =========
sndr                           >= 16 dB         18.07 dB                    tt, 27 C               extracted core          met
thresholds (10 samples each)   <= 3 uA          9.125 uA                    ss_cold, sample 9      extracted core          not met
delay                          <= 1.4 ns        0.797 ns                    ss_cold, 125 C         extracted core          met
delay, stretch                 <= 1.0 ns        0.797 ns                    ss_cold, 125 C         extracted core          met
zin                            <= 100 Ohm       82.1 Ohm                    ss_cold, 125 C         extracted core          met
zin, stretch                   <= 50 Ohm        82.1 Ohm                    ss_cold, 125 C         extracted core          missed
zin, core alone                <= 100 Ohm       82.1 Ohm                    ss_cold, 125 C         extracted core          met
power                          <= 5.5 mW        4.12 mW                     tt, 27 C               extracted core          met
function_typical               0 codes          0 codes                     tt                     extracted core          met
function                       0 codes          0 codes                     every corner           extracted core          met
stability                      >= 45 deg        52.0 deg                    ff_hot, 125 C          schematic               met
model_agreement                <= 1.5 dB        0.25 dB                     tt                     model and extracted     met
encoder_bench                  0 errors         0                           RTL with the model     Icarus                  met
encoder_reset                  0 bits           0                           RTL                    Icarus                  met
encoder_setup                  >= 0 ns          0.383 ns                    slow Liberty corner    routed encoder          met
encoder_hold                   >= 0 ns          0.144 ns                    fast Liberty corner    routed encoder          met
encoder_routing                0 markers        0                           detailed route         routed encoder          met
vf_core DRC and LVS            0, match         0 errors, 201 devices       drawn core             layout                  met
=============================  ===============  ==========================  =====================  ======================  =========

The thresholds row stays unmet. Over its 30 samples the worst threshold error
is 7.6 uA at tt, 9.1 uA at ss_cold and 6.1 uA at ff_hot, and 6 of 30 samples
hold within 3 uA. The diode-connected fan-out, whose devices are small so that
a +-40 uA jump settles within a cycle, leaves 2.7 to 3.9 uA of static sigma per
threshold (doc/matching.rst). Three attempts are recorded in
doc/design_notes.rst, entry 27. The sndr row gives 18.25 dB at ss_cold and
18.32 dB at ff_hot, and the power is 3.41 mW at ss_cold and 5.02 mW at ff_hot,
where the row does not apply.

4.2 Project rows
----------------

The project adds the rows in the following table, from the same run.

=====================  ===============  ==========================  =========================  ==================  =========
row                    limit            worst figure                where                      from                status
=====================  ===============  ==========================  =========================  ==================  =========
q_window_low           >= 0 V           0.072 V                     ss_cold, -40 C             extracted core      met
q_window_high          >= 0 V           0.016 V                     ss_cold, -40 C             extracted core      met
reset_order            0 cycles         0                           every corner, both temps   extracted core      met
register_levels        0 levels         0                           every corner, both temps   extracted core      met
startup_branch         <= 150 mV        68.1 mV                     ff_hot                     extracted core      met
startup_codes          0 codes          1 code                      ss_cold and ff_hot         extracted core      not met
model_thresholds       <= 3 uA          0.75 uA                     ff_hot                     model               met
crossed, function      0 codes          2 codes                     ff and ss at 1.62 V and    extracted core      not met
                                                                    125 C, fs at 1.62 V, -40 C
crossed, other rows    as above         79.9 Ohm, 53.5 deg, 0, 0    ss_hot, ff_rc_high         extracted core      met
=====================  ===============  ==========================  =========================  ==================  =========

The q window rows keep the outer comparison nodes between 0.35 V and
vdd - 0.4 V on the whole staircase. reset_order and register_levels hold the
comparators at 0.25 uA of overdrive: every decision must finish before its
own reset closes, and every output must be at a valid level at the next
rising edge, where the encoder registers it. startup_branch and startup_codes
ramp the supply with the clock running. model_thresholds holds the model's
thresholds, which come from the transistors without mismatch, to the 0.3 LSB
of the specification. The crossed-corner runs are described in
doc/crossed_corners.rst.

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
layout_fanout_copy_wrong_node.patch    a fan-out copy strapped to q2p where q3p    LVS of vf_core
                                       was meant
encoder_pair_loop_short.patch          the ones count stops one pair short, so t5  encoder_bench
                                       and t6 are never counted
=====================================  ==========================================  ================

With the reset switch fault the model bench reads 10.75 uA of threshold
error at tt against 0.25 uA without it (`signoff sim` on a patched copy).
