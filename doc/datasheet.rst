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
