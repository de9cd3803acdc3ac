====================
valley-flash noise
====================

1. Noise of a decision
======================

Each comparison pair integrates the difference of its fan-out copy and its
reference units on two high-impedance nodes during the low clock phase
(T = 1.67 ns), and the comparator decides on the voltage that this leaves. A
decision therefore sees the input noise current averaged over the window,
which weights its power density by sinc^2(f T), with the first null at
600 MHz and a noise bandwidth of 1/(2T) = 300 MHz. The reset switches add the
kT/C that they leave on both nodes when they open, and the StrongARM adds
its own input noise during its first phase.

ngspice has no periodic noise analysis and its devices are silent in
transient, so the figures below are an estimate from .noise at tt (27 C,
1.8 V), with the node gain and the comparator's decision window taken from a
short transient. They are not a simulation of the clocked circuit. Noise is referred to the
differential input current by the gain from the input to pair 4 at the test
tone (16.4 MHz, 0.988). The estimate comes to 0.25 uA rms, about a
twelfth of the rms quantization noise of a 10 uA LSB (2.89 uA), and it
lowers the SNDR of the full-scale tone by 0.03 dB. Every figure below comes
from ``make noise``'s three runs on commit 4fe4487 (fan-out devices of
3.6/0.36 um).

``make noise`` makes every table in this document. It runs the benches
through ``signoff sim`` at tt and prints the tables with
scripts/noise_table.py, in under three minutes on two cores.

=====================================  ===================================================
run                                    command
=====================================  ===================================================
core, schematic (device names)         ``signoff sim signoff/valley_flash.toml noise
                                       --corner tt --schematic``
core, extracted                        ``signoff sim signoff/valley_flash.toml noise
                                       --corner tt``
comparator terms and sndr, extracted   ``signoff sim signoff/valley_flash.toml
                                       noise_comparator sndr --corner tt``
=====================================  ===================================================

2. Core
=======

benches/noise.sp holds vf_core as the offsets bench does, with its three
loops closed and every comparison node at vmid on its own source, and sets
the input at threshold 4 (+5 uA). The output is the difference of the two
source currents of pair 4. The spot noise below is the core alone, with the
bench's source resistors left out, from the schematic. The last column is
the same figure on the extracted core.

=========  ===============  ======  ===============  ===============
f (MHz)    pair 4           gain    input            input,
           (pA/rtHz)                (pA/rtHz)        extracted
=========  ===============  ======  ===============  ===============
0.01       215.9            0.989   218.3            219.6
1          34.2             0.989   34.5             34.8
16.4       17.0             0.988   17.2             17.4
100        14.3             0.933   15.3             15.6
300        12.0             0.677   17.7             18.4
1000       8.7              0.211   41.1             51.9
=========  ===============  ======  ===============  ===============

Flicker noise sets the spectrum below about 5 MHz, and the thermal noise of
the summing stages and the fan-out sets it above. The gain falls with the
fan-out's pole, so the input-referred density rises above 300 MHz, where the
window has little weight.

The rms current in the window is split by block below. Each device's output
density from .noise is integrated in the window and referred to the input by
the gain at the tone. The blocks add in power. The common-mode amplifier
drives both sides alike and cancels in the pair.

===========================  ========  =========
block                        rms (nA)  share (%)
===========================  ========  =========
summing stages, both sides   173.3     48.8
fan-outs, both sides         164.0     43.7
references and bias          67.7      7.4
common-mode amplifier        0.4       0.0
core, schematic              248.0     100
core, extracted              246.9
bench source (10 kOhm)       26.0      not counted
===========================  ========  =========

Five kinds of device, one of each on either side, carry 88 % of the power,
as the next table shows. The bias sinks (XMsnk, 94/6.5 at gm/Id near 6) lead
because their whole drain noise enters the summing node. The fan-out's copy
and diode follow, closer behind than with the earlier 1.26/0.36 um devices,
because the wider devices carry the same current at a higher gm.

=========================  =============  ======================
device                     rms, one side  share, both sides (%)
                           (nA)
=========================  =============  ======================
bias sinks, XMsnk          87.8           25.0
fan-out copy 4, XMb4       83.8           22.8
fan-out diodes, XMb0       79.6           20.6
fold sources, XMfld        66.1           14.2
trims, XMtrm               42.1           5.8
=========================  =============  ======================

Only pair 4 is run. The other pairs see the same summing stages, diodes and
bias, and their own copies and reference currents are the same size, so
their figures should differ little, but they were not run.

The kit's devices were checked to make noise in .noise. The bench places one
lone res_high_po_0p35 of the size of XRf, and its noise at 1 MHz is
1.00 times 4kTR. The poly resistors of the core (XRs, XRf) sit in the bias
and add 0.3 nA. Every MOS device that carries current reads positive drain
noise with a flicker part. The script refuses a run whose device
contributions do not add up to the total output noise within 1 %, or in
which any noise source reads negative. ngspice refuses .noise under KLU, so
both noise benches set Sparse.

3. Comparator and reset
=======================

The StrongARM is latched at the operating point and silent in transient, so
its noise is estimated in three steps by benches/noise_comparator.sp on the
extracted core.

1. A copy of the input pair and tail (tests/test_noise_benches.py holds its
   sizes to vf_comparator) is biased as in the first decision phase, with the
   gates at vmid, the tail on and the drains 0.25 V under vdd. .noise gives
   the pair's input-referred density S_v and its gm.
2. A short transient of the quantizer gives the transconductance of
   comparator 4's input device from the strobe until the mean of its drains
   has fallen 0.5 V, when the cross-coupled pair takes over. Its integral
   divided by the copy's gm is an effective window T1, and the input noise is
   S_v weighted by sinc^2(f T1).
3. The same transient holds pair 4 at 2 uA above and then 2 uA below its
   threshold. The difference of the pair's node voltages at the strobe gives
   the node gain, which refers the comparator noise to the input and, with
   T, gives the node capacitance for the kT/C of the reset.

The later phases of the StrongARM are not counted. Their noise is divided by
the gain that the first phase has built, and even twice the comparator term
would raise the total only from 251.2 nA to 260.9 nA.

======================================  =====================
term                                    value
======================================  =====================
comparison node gain                    11.03 mV/uA
node capacitance, T / gain              151 fF
pair copy bias, gm                      361 uA, 3.40 mS
first phase, effective window T1        65 ps, 34.2 ps
comparator, at its input                0.450 mV rms
comparator, input-referred              40.8 nA rms
reset kT/C, input-referred              21.2 nA rms
======================================  =====================

4. Total and SNDR penalty
=========================

The terms add in power, with the core taken from the extracted layout. The
right-hand column leaves out the noise below one bin of the 128-sample
record (2.34 MHz), which the sndr measurement counts as DC.

==========================  ========  ====================
term                        rms (nA)  above 2.34 MHz (nA)
==========================  ========  ====================
core, extracted             246.9     235.3
comparator                  40.8
reset kT/C                  21.2
total                       251.2
==========================  ========  ====================

The SNDR penalty follows from the power of the full-scale tone (35 uA peak)
against the quantization noise of the 7-level quantizer (LSB^2/12 with a
10 uA LSB) and, for the transistors, against the error power of the sndr
run on the extracted core at tt, which has no noise.

=======================================  ============  ===============  ============
case                                     without (dB)  with noise (dB)  penalty (dB)
=======================================  ============  ===============  ============
ideal 7-level quantizer                  18.663        18.630           0.033
transistors, extracted core, tt          18.315        18.285           0.030
=======================================  ============  ===============  ============

5. What is not counted
======================

The estimate is made at tt alone. It leaves out the noise of the reset
switches and the clamp while they are off, the comparator's kickback and the
later phases of the StrongARM. It takes the window as the whole low phase,
although the reset opens a little after the falling edge. A window 0.1 ns
shorter would raise the white part of the core figure by 3 %.
