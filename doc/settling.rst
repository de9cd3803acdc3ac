=====================================
valley-flash fan-out settling budget
=====================================

After a full-scale jump of the input, the signal path from the summing nodes
to the comparison pairs must settle far enough that the first cycle after the
jump still converts. The function bench jumps from +40 to -40 uA and back,
each jump 0.3 ns after a rising edge, so the first window after a jump runs
from 1.37 to 3.03 ns after it. The path has two stages: the summing stage
with its folded cascode and fold node, and the fan-out mirror with its six
copies. The real-number model (model/vf_model.sv) represents both by one lag
of two equal poles whose time constants add up to the lag. This document
fits that lag to the transistors' jump, finds on the model the largest lag at
which the first cycle still converts, and removes the fold node's own
response to leave the budget of the fan-out loop.

Every figure below comes from the runs listed in section 6, on the code of
commit 58019cb, with the extracted core and the schematic comparators, resets
and clock buffer, at the three sign-off corners, each at its own temperature
and supply (tt at 27 C and 1.8 V, ss_cold at -40 C and 1.62 V, ff_hot at
125 C and 1.98 V). The transistor figures come from benches/settling.sp, and
the model figures from the model in Icarus with the parameters that the
model bench found at the same corner.

1. Transistor step
==================

1.1 Stimulus and nodes
----------------------

benches/settling.sp drives the quantizer as benches/fixture.sp sets out. The
input holds -40 uA, jumps to +40 uA 0.3 ns after the rising edge at
tclk0 + 3 tclk, and back to -40 uA 0.3 ns after the edge at tclk0 + 8 tclk.
Five cycles a level leave every node settled before the next jump. The bench
reads only nets that the core keeps whatever its fan-out holds, listed in the
following table, so that it can be rerun on a redrawn fan-out.

=======================================  ===================================================
node                                     use
=======================================  ===================================================
xdut.q1p .. xdut.q6p, xdut.q1n .. q6n    comparison pairs (vf_core ports), the window current
xdut.xcore.xsump_fold, xsumn_fold        fold nodes of the two summing stages, the fold's share
xdut.xcore.dp, xdut.xcore.dn             fan-out input nodes, shown for comparison only
=======================================  ===================================================

1.2 Window current
------------------

Pair k integrates its copy less threshold T_k over the low clock phase, so
q_kn - q_kp just before the deciding edge (40 ps ahead of the clock crossing,
before the comparator's kickback) is a (I - T_k) for the mean copy current I
over that window and one scale a. A straight line through these voltages
against T_k gives both a and I, so no capacitance needs to be known. The
comparison nodes compress well before their clamp (about 11 mV/uA near the
flip against 6 mV/uA at a pair 65 uA past it), so only the three pairs
nearest their flip enter the line. The settled fraction of a jump is the
first window's current less the window before the jump, divided by the step
between the window before the jump and the fifth window after it.

2. Lag fit
==========

The model takes the same stimulus (stimulus steps of model/vf_model_tb.sv)
and records each pair's integrated charge at every rising edge. The same line
through the three pairs nearest their flip gives the model's window current,
and so its settled fraction. The fit is judged by that figure alone: the
lag is bisected until the model's settled fraction after the falling jump
equals the transistors' to within a lag of 2 ps. Each lag's fraction comes
from the model with every other parameter (thresholds, decision delay and
summing-node impedance) from the model bench at that corner. The following
table gives the settled fractions of both jumps on the transistors and on the
model at the fitted lag (the step lag), beside the lag that the model bench
fits to the sampling lead on +-5 uA steps about threshold 4.

=======  =================  =================  =============  ===========  ===========  =================
corner   fall, transistors  rise, transistors  step lag (ns)  fall, model  rise, model  sampling lag (ns)
=======  =================  =================  =============  ===========  ===========  =================
tt       0.8987             0.8932             1.058          0.8988       0.8992       0.798
ss_cold  0.8443             0.8372             1.256          0.8442       0.8367       0.647
ff_hot   0.8257             0.8177             1.313          0.8258       0.8265       1.162
=======  =================  =================  =============  ===========  ===========  =================

Two or four pairs instead of three move each transistor fraction by at most
0.008. The falling and the rising jump settle alike on the present core, to
within 0.008, and the model's rising fraction at the step lag matches the
transistors' to within 0.01. The step lag exceeds the sampling lag by
0.26 ns at tt, 0.61 ns at ss_cold and 0.15 ns at ff_hot. A full-scale jump
thus settles more slowly than a 10 uA step about threshold 4, most of all at
ss_cold, and the model with its sampling lag is optimistic about the first
cycle after a large jump.

3. Conversion limit on the model
================================

The model runs the function bench's stimulus (stimulus function, the
staircase from -40 to +40 uA in 10 uA steps with three cycles a level, then
-40 uA and +40 uA), with the corner's other parameters, at lags from 0.05 to
3 ns in 50 ps steps. Bisection then places, to 5 ps, the largest lag at which
the first cycle after the falling jump, the first cycle after the rising jump
and every cycle of the staircase still convert. The limit is the last lag
before the first failure, so a longer lag that converts again cannot raise
it. The following table gives the limits, the model's settled fraction after
the falling jump at the smaller limit (the least fraction that still
converts), and the margin of the step lag to that limit.

=======  =========  =========  ==============  ==============  =============  ===========
corner   fall (ns)  rise (ns)  staircase (ns)  least fraction  step lag (ns)  margin (ns)
=======  =========  =========  ==============  ==============  =============  ===========
tt       1.375      1.375      1.375           0.8081          1.058          +0.317
ss_cold  1.375      1.375      1.375           0.8097          1.256          +0.119
ff_hot   1.372      1.372      1.372           0.8083          1.313          +0.059
=======  =========  =========  ==============  ==============  =============  ===========

The first cycles after both jumps are the first to fail at every corner, so
the staircase's own 10 uA steps set no tighter limit. The least fraction lies
near 64.5/80 = 0.806, because after the falling jump the copy of pair 1
(T_1 = -24.5 uA) must average below its threshold over the first window. The
present core converts with 0.06 ns of lag to spare at ff_hot.

4. Fold node's share
====================

The fold node passes the summing stage's current into the fan-out through
the folded cascode, whose current follows the node's source-gate voltage.
The difference of the two fold nodes (xsump_fold less xsumn_fold) therefore
stands for the current that enters the fan-out, and its normalized response
to the falling jump stands for the share of the summing stage and the fold.
The bench compares the node with itself three periods later, where it is
periodic again, so the clock's ripple drops out. The following table gives
the mean of that response over the first window after the falling jump, its
lag (the area between the response and its final level, which for two equal
poles equals their lag and which adds up along a chain), and the same two
figures of the fan-out input nodes.

=======  ==========  ===================  ===================  ===================  ============================
corner   fold, fall  fold lag, fall (ns)  fold lag, rise (ns)  fan-out input, fall  fan-out input lag, fall (ns)
=======  ==========  ===================  ===================  ===================  ============================
tt       0.9226      0.833                0.829                0.8849               1.138
ss_cold  0.8501      1.143                1.144                0.8241               1.303
ff_hot   0.8860      1.020                1.018                0.8141               1.432
=======  ==========  ===================  ===================  ===================  ============================

The fold node alone takes 0.83 to 1.14 ns of lag, most of the whole path's,
and settles with a tail of a few percent that still remains 4 ns after the
jump at ss_cold. The fan-out input nodes read slower than the copies
themselves (0.885 against 0.899 at tt), because their voltage follows the
square law of the mirror's diode rather than the current, so they serve only
as a cross-check.

5. Fan-out budget
=================

The budget of the fan-out loop is the time constant of one pole that, placed
behind the fold node's own response, brings the mean over the first window
down to the least fraction that still converts on the model (section 3).
The same construction with the transistors' own settled fraction gives the
fan-out's present lag. The fold node enters with its whole response rather
than its lag, because its tail weighs less in the first window than in the
lag. The equivalent crossing is 1 / (2 pi tau) of a
first-order loop whose closed-loop time constant is tau. The budget is
listed in the following table.

=======  ===================  ==============  ================  ==================
corner   fan-out budget (ns)  crossing (MHz)  fan-out now (ns)  crossing now (MHz)
=======  ===================  ==============  ================  ==================
tt       0.566                281             0.197             806
ss_cold  0.234                680             0.041             3846
ff_hot   0.404                394             0.341             467
=======  ===================  ==============  ================  ==================

The tightest budget is 0.23 ns at ss_cold, a first-order crossing of about
680 MHz, and at 125 C (ff_hot) it is 0.40 ns, about 390 MHz. Both lie well
above the 160 to 200 MHz of the hand estimate, because the fold node takes
0.8 to 1.1 ns of lag instead of the 0.5 ns assumed there. The present
diode-connected fan-out meets the budget at every corner, with the least
room at ff_hot (0.34 ns against 0.40 ns). At ss_cold it comes out at only
0.04 ns, which would leave the diode-connected mirror almost no lag of its
own, so the fold node's voltage there probably overstates the fold's share
and the budget at that corner is on the safe side. A faster fan-out alone gains
little where the fold node uses nearly the whole limit, so the fold node's
speed (the folded cascode's transconductance against the capacitance of the
fold source's drain and of its own gate) belongs in the same budget as the
fan-out loop.

6. Running
==========

``make settling`` runs the model bench at the three corners into
build/signoff/model (``make model``), then the settling bench at the three
corners and the script:

    signoff sim signoff/valley_flash.toml settling --corner tt,ss_cold,ff_hot -j 2 --out build/settling
    python3 scripts/settling_budget.py --steps build/settling/spec/settling --model build/signoff/model --corners tt,ss_cold,ff_hot

The figures above were made by the same steps, with the model bench run one
corner at a time on two cores rather than by ``make model``, which runs
twelve simulations at once, so ``make settling`` itself was not run as a
whole:

    signoff sim signoff/valley_flash.toml model --corner tt --out build/model_tt
    signoff sim signoff/valley_flash.toml model --corner ss_cold --out build/model_t3
    signoff sim signoff/valley_flash.toml model --corner ff_hot --out build/signoff/model
    python3 scripts/settling_budget.py --steps build/settling/spec/settling --model build/model_tt build/model_t3 build/signoff/model

The script takes each corner from the first run after --model that holds
it. It prints every figure as corner.name = value and the tables of this
document, and exits non-zero when a corner gives no figure. The settling
bench's post step (``python3 -m measure settling``) prints the transistor
figures of each run. The three settling runs took 105 s of wall time on two
cores, and the script about 12 s a corner.

7. Limits
=========

The fold nodes and the fan-out inputs are voltages that stand for currents,
so their lags carry the nonlinearity of the devices that hold them, and the
fold's share is an estimate. The window currents depend on the three pairs
nearest their flip staying in the comparison nodes' linear range, and the
choice of pairs moves a fraction by up to 0.008, about 0.03 ns of lag. The runs
cover the three sign-off corners at their own temperatures only, without
mismatch. The slow corner at 125 C and the crossed corners at 1.62 V, where
the function row fails today, were not run.
