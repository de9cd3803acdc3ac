==========================
valley-flash design notes
==========================

Each entry is a design failure met while the circuit was built, with its
cause and the fix. Figures are from schematic runs of ``signoff sim`` at the
corner named, or from the development decks described in the entry.

1. Common-mode loop without compensation
========================================

The first common-mode loop crossed unity near 300 MHz with no phase margin
left at any corner, because the sense node was the only high-impedance node
and carried about 50 fF. A 0.9 pF gate capacitor brought the crossing to
75 MHz, where the fold node, the fan-out diode and the CMFB load still cost
about 90 degrees. The sense node now carries about 4 pF of nfet_01v8 gate
(W = 24 um, L = 20 um), which puts the crossing near 25 MHz with 55 to 60
degrees of margin (stability bench, tt, ss_cold and ff_hot).

2. Dummy drains leaking at 125 C
================================

The unused unit positions first used off pfet_01v8_lvt cascodes with their
gates at vdd. At ff_hot, five of them leaked 1.17 uA into q1p, which shifted
the outer thresholds by more than 1 uA. The dummies are now pfet_01v8 of the
same size, which leak picoamperes there.

3. Common-mode trim out of range at ff_hot
==========================================

With a 200 uA fixed sink and a 40 uA CMFB tail, the trim needed 108 uA at
ff_hot (source return current 46 uA plus a strong fold source) and the loop
railed. The fixed sink is now 180 uA and the trim is twice a 60 uA-tail
half, 0 to 120 uA, which the three corners need as 30 to 73 uA.

4. Fold source out of saturation at ss_cold
===========================================

A 1 um by 1 um lvt diode for the cascode bias left the fold source 0.16 V
at ss_cold, at the edge of saturation. The diode is now W = 0.5 um, which
gives the fold source and every reference unit about 0.3 V.

5. Summing-node impedance above 100 Ohm
=======================================

The first summing stage measured 200 to 600 Ohm at 100 MHz. Two causes were
found. The common-gate device at L = 0.15 um had gm/gds near 14, so the fold
node's signal swing came back into the summing node. The fold node swing also
drove the common-gate Cgd, which loaded the booster output as about 300 fF
and put the booster's own unity gain near 150 MHz. The common-gate device is
now L = 0.25 um, and the booster runs at 80 uA (W = 80 um, L = 0.25 um) so
that its gm outruns that load. The zin bench now reads 53 to 78 Ohm on the
schematic at tt, ss_cold and ff_hot.

6. Signal lost in the fold source
=================================

The fold node moved 16 mV for a 5 uA input, and the 300 um fold source lost
4.6 % of the signal through its output resistance, a gain error that scales
every threshold. A wider folded cascode (W = 66 um) halved the swing, and the
loss is now 2.5 %. Step 2 takes the rest up.

7. Full-scale step not settled within one cycle
===============================================

On the function staircase the first decision after a jump from +40 uA to
-40 uA was wrong. The fan-out branch fell to 7.5 uA there, and its diode node
carried eight gates of 3.5 um2, so the branch settled with a time constant
of 1.2 ns. The fan-out now runs at I_M = 47.5 uA (each comparison node has a
four-unit base source, the sense node eight), and the mirror devices are
L = 0.5 um. The branch now settles in about 0.5 ns and the staircase converts
without error at tt, ss_cold and ff_hot. The smaller mirror devices cost
matching, which step 2 must recover.

8. Operating point lost by a measure
====================================

The function bench failed its transient operating point at tt while the zin
bench, with the same circuit, converged. The cause was ``.meas ... par()``
lines, which ngspice turns into behavioural sources inside the netlist. The
measures now run in the control block.

9. Outer comparison nodes below their window at ss_cold
=======================================================

With the 6 um clamp, q1p and q6n fell to 0.33 V on the function staircase at
ss_cold, 21 mV under the 0.35 V floor. A pair at +-40 uA pushes 32.5 uA
through the clamp, and the reset pedestal lowers both nodes by about 0.1 V
when the switches open. The clamp devices are now W = 20 um, which holds the
nodes 26 mV inside the floor and 28 mV inside the ceiling there (rows
q_window_low and q_window_high).

10. Threshold gain error
========================

The nominal thresholds at tt sat 0.875 uA outside ideal at the outer pair,
with the outer thresholds pushed outward. A DC sweep of the core gave 97.6 %
of the differential input in the fan-out copies: 1.9 % was lost in the fold
source's output resistance and 0.6 % in the fan-out mirror. The fold source
is now 400/5.5 um, and the array's reference units are drawn 1.6 % narrower
than the master's, which scales every reference by the signal path's own
gain. Master and units share one length (2.6 um), because units and master
of different lengths drifted by 0.3 uA between corners. The thresholds bench
without mismatch now reads 0.125 uA, its resolution, at tt and ss_cold
(schematic, ``signoff sim signoff/valley_flash.toml thresholds --corner tt
--samples 0`` and the same at ss_cold).

11. Slow DC sweep of the core
=============================

A DC sweep of the input in the offsets bench needed gmin stepping at every
point and took 5.5 minutes a run. The bench now ramps the input as a
transient whose steps are far longer than any time constant of the core, so
each point is still a DC solution, and a run takes 1.4 s. Its ramp first
ended at +-34 uA, beyond which one ss_cold sample moved T1. It now spans
+-50 uA.

12. Fold source at gm/Id 5
==========================

At gm/Id 5 the fold source needs a source-gate voltage of 1.52 V at
ss_cold, which leaves its gate at 0.10 V, too low for any sink to feed it.
The fold source is now W = 400 um, L = 5.5 um (gm/Id near 6.3 at tt) on its
own bias line, whose diode is fed by a weak-inversion sink so that the gate
sits at 0.21 V at ss_cold.

13. Booster output above its ceiling
====================================

The booster output sat at 1.448 V at ss_cold, above vdd - 0.2 V. An lvt
booster brought it down but cut the booster loop's margin to 44 degrees.
A short nfet_01v8 (W = 120 um, L = 0.15 um) gives 1.391 V there with 52 to
57 degrees.

14. Common-mode amplifier tail in triode
========================================

At ss, 125 C the CMFB pair's common source sat at 0.10 V, its tail left
saturation and the common-mode loop had no unity-gain crossing. The pair is
now W = 20 um and the compensation device about 8 pF.

15. Trim range across corners
=============================

The common-mode current returned through the vmid source resistance varies
with vmid and with the booster threshold, so the trim needed 8 to 67 uA
across corners. A 50 kOhm poly resistor from vmid into the sink bias diode
makes the fixed sinks follow that current, and the trim now runs at 13 to
44 uA of its 0 to 60 uA range at every corner and both temperatures.

16. Wrong codes at ff_hot after the full-scale jump
===================================================

After the first resize, the first decision after the +-40 uA jumps was
wrong twice at ff_hot. The junction of the 400 um fold source slowed the
fold node. The fold source is drawn as 16 fingers with shared drains, which
halves that junction.

17. Fan-out driver with too little gain
=======================================

The first gate-line driver had a plain output stage and a gain near 7, so
the fan-out input moved 26 mV between -40 and +40 uA. The lead network at
that node turned the movement into an error of 3 to 8 uA that lasted about
17 ns after each jump. The output stage and the mirror devices behind it
are now cascoded at equal drain voltages.

18. Common-mode loop inside the fan-out loop
============================================

The common-mode loop (20 to 38 MHz) closed through the sense copy on the
driven gate line, inside the fan-out loop, and its phase margin fell to 12
to 35 degrees. Half of the sense copy now sits behind a low-pass filter,
which moves the common-mode crossing to 3 to 16 MHz.

19. Charge returned by the lead network
=======================================

The resistor and capacitor that give the fan-out loop its lead zero store
the error charge of a slew and return it through the mirror input. With
5 pF this overshot by about 5 uA. With 20 pF (a 100 um by 100 um MIM
capacitor a side) the overshoot is about 1 uA.

20. Driver reference kicked by the pair
=======================================

The slewing input pair disturbed the driver's reference voltage through its
gate capacitance and cut a notch into the loop gain near 25 MHz at ff_hot.
The reference now carries 1.25 pF.

21. Input cascode in triode at ff, 125 C
========================================

With the driver holding the input node at the cascode's own level, the
input cascode left saturation at ff, 125 C and the copies lost 1.9 % of
gain. The reference is now shifted up by 5 uA through 20 kOhm.

22. Reference bias at zero current after power-up
=================================================

On a supply ramp the reference bias stayed dead: vbpc is sunk by a device
on vbn, and vbn was fed through a cascode whose gate is vbpc. vbpc rested
near vdd and every cascode was off. The vbn source now has no cascode, so
vbn follows iref alone and pulls vbpc down.

23. Slow fold bias after a supply ramp
======================================

After the reference bias was mended, the core still stayed dead for about
1.4 us after a supply ramp. The fold bias line follows vdd during the ramp,
and only 20 uA slews the 25 pF of fold-source gate, so the fold node sat at
the summing node (0.08 V), the booster output railed and the fan-out carried
nothing. Three small devices a side now pull the fold bias down while the
fold node is low and let go once it passes about 0.7 V. A PMOS pull-down
gated by the fold node did nothing at ss_cold because of body effect, and one
keyed on the fan-out gate line let go too late. The start-up bench now reads
the settled sense node against vmid, since the device currents it read first
do not exist in the flat extracted netlist.

24. Driven fan-out too slow at 125 C
====================================

The driven fan-out met the thresholds row on the schematic (ten samples,
2.625 uA worst at tt and 2.875 uA at ss_cold, ``signoff sim
signoff/valley_flash.toml thresholds --corner tt --samples 10 --schematic``
and the same at ss_cold), but its loop crosses near 80 MHz at 125 C against
200 MHz at -40 C, where phase margin sets the ceiling. At ff_hot the first
cycle after the +40 to -40 uA jump read code 1 (3 to 4 wrong codes on the
function staircase), the start-up bench read one wrong code after its
+20 to -20 uA step, and the delay bench made wrong decisions at 125 C on
every corner. The crossing goes as the mirror gm times the zero resistor
times the driver gm over the gate-line capacitance, and every term but the
resistor and the capacitance falls with mobility. No tracking fix was found
in time (no kit resistor has a coefficient above 1.5e-3/K, and a bias that
rises with temperature from iref gives about 12 % of gm), so the driven
fan-out was withdrawn and the diode-connected mirror restored. Its netlist
stays in the history of cells/vf_fanout.sp.

25. Full-scale jump on the extracted core at ff_hot
===================================================

With the diode-connected fan-out back at W = 1.75 um, L = 0.5 um, the
extracted core gave 2 wrong codes at ff_hot, again the first cycle after each
+-40 uA jump, while the schematic gave none. The extracted wiring adds about
35 fF to the mirror input node, whose fall to 27.5 uA was then 91 % settled
3 ns after the step. The mirror devices are now W = 1.26 um, L = 0.36 um
(the same W/L), which halves their gate area, and the staircase converts at
tt, ss_cold and ff_hot. L = 0.24 um was tried and raised the input node by
60 mV, which left the folded cascode 56 mV at ss_cold and failed there. An
lvt mirror lowered the input node by 0.12 V but failed at ff_hot.

26. Crossed corners at 1.62 V
=============================

At ff, 125 C, at ss, 125 C and at fs, -40 C, all at 1.62 V, the first cycle
after each +-40 uA jump still decides wrong (2 codes). The diode-connected
input sits near 1.0 V and leaves the folded cascode only 0.10 to 0.17 V
there, so the fold node recovers slowly from the jump. Moving 80 mV from the
fold source to the folded cascode (replica resistor l = 42 um) mended fs,
-40 C but cost ff_hot, and was not kept. The row function_hot_low of
signoff/crossed.toml holds these three crossings and stands in
signoff/pending. The driven fan-out of entry 24 lowered this node to 0.6 V
and is the way on once its loop is fast at 125 C.

27. Thresholds under mismatch: attempts
=======================================

The thresholds row (every threshold within 3 uA on ten fixed-seed samples at
each corner) was attempted three times.

1. First cut (diode-connected fan-out, 0.875 um2 devices, sinks and fold
   sources at gm/Id near 10): 2.1 to 3.6 uA where measured, and 20 of 30
   samples moved an outer threshold beyond the ramp.
2. Static devices resized (entries 10 to 16): sinks, trims, fold sources,
   references and comparator pair within their budgets, 0.44 to 0.49 uA of
   sigma from these groups together, the nominal error at the bench's
   resolution. The fan-out, still small for speed, left 1.5 to 1.9 uA:
   2.1 to 4.1 uA at tt, 2 of 10 samples beyond the ramp.
3. Driven fan-out with 17 um2 devices (entries 17 to 21 and 24): met on the
   schematic, 2.625 uA worst at tt and 2.875 uA at ss_cold, but withdrawn
   because the function row failed at ff_hot.

The landed core is attempt 2 with the fan-out of entry 25, whose smaller
devices match worse still. The row stays in signoff/pending with its figure
from the sign-off run.

28. Core layout against the rule decks
======================================

The first drawings of vf_core failed DRC and LVS in the ways below, each
mended in layout/vf_core.py.

- Latch-up (Magic LU.2 and LU.3): the 38 um fold-source strips and the
  41 um CMFB capacitor left points over 15 um from a tap. Wide devices are
  now split into diffusions of at most 20 um with a tap between them and at
  both ends of every row.
- li.5 on contacts (about 1,000 hits in KLayout and Magic): the licons on the
  gate bar sat 0.05 um from the end of the li. The licon array now stays
  0.1 um inside the bar. A fan-out device of W = 1.225 um hit the same rule
  on its diffusion contacts, so the mirror is drawn at W = 1.26 um,
  L = 0.36 um.
- Wiring capacitance: with every strap in side channels, gp carried 43 fF
  and the extracted zin reached 94.7 Ohm at ff_hot, 125 C. Each net's met3
  strap now sits near the middle of its connections, and the worst extracted
  zin is 82.1 Ohm.
- Dummies: LVS drops only dummies whose terminals all sit on one rail, so
  dummies are separate diffusions with the gate on the rail, never end
  fingers of a live gate.
- MIM capacitors (for the withdrawn driven fan-out): the KLayout deck refuses
  capm wider than 40 um in both directions (capm.6) and capm over device or
  met2 edges, and Magic wants 1.34 um from capm to other met3. They were
  drawn as 25 um strips in rows of their own.
- Reference grid: the sense node's 19 units make the unit count odd, and the
  master units are wider than the array units. The odd unit takes the grid
  centre beside a dummy on its own diffusion, and the master fills whole unit
  pairs next to the centre.
- High-po resistors: Magic measures their length from the 66/13 marker, so
  that box is drawn exactly l long, with 2.3 um heads and a 2.2 um pitch set
  by the rpm rules.

29. Simulation time of the extracted core
=========================================

With the drawn core in every row, one thresholds run took 8 to 10 min with
eight running at once, against about 2.5 min on the schematic, and the whole
CI run took 56.6 min. Magic writes each finger and each dummy as a device of
its own: 613 devices, 105 of them dummies with all four terminals on one
rail, where the schematic has about 40 instances. Each time step evaluates
them all (17.7 s against 47.6 s for the first 120 ns of a thresholds run at
tt, alone on the machine). layout/reduce.py now merges the fingers that share
all four nets, model, W and L, and leaves the shorted dummies out (115
devices, every capacitor kept). The merged device carries mult = m = N: in
ngspice, m alone multiplies the current but keeps one finger's threshold
mismatch, because the kit divides sigma(Vth) by sqrt(W L mult) and m does not
set mult (24 seeds of a W = 1, L = 1 nfet: 3.8 mV with m = 1, 5.7 mV with
m = 16, 1.2 mV with mult = m = 16). With mult the merged device draws the
sigma of N independent fingers. The schematics' own m = N devices (the
reference cascodes, the dummy drains) therefore draw one finger's sigma in
schematic runs, which overstates their share there; the extracted runs are
not affected. Ten thresholds samples at tt now take 4.6 min on eight cores,
and the whole CI run took 14.1 min of wall time (README, section 4).

30. Power bench behind the quantizer's wire loads
=================================================

The first power bench, which rebuilds the quantizer with a supply a block,
left out the 5 fF loads that vf_quantizer.sp puts on t1 to t6, so the
comparators' share came out 2 uW low at tt. tests/test_power_bench.py now
holds the bench's instances and wire loads to vf_core.sp and vf_quantizer.sp,
and the loads are in.

31. Model's fan-out lag against the sampling lead
=================================================

The transistors sample about 1.5 ns before the rising edge (benches/sampling.sp
at tt, 1.526 ns), well ahead of the middle of the low phase (0.83 ns). The
first model followed the summing node with one pole and integrated over the
low phase. Its lag was set from the closed form for a single step, but on the
bench's own stimulus the previous cycle's level still decays in the copy when
the window opens, and the model's lead stopped growing at 1.46 ns however long
the lag (lag 1.6 and 2.4 ns both gave 1.458 ns). With two equal poles, the
fold and the mirror gate, the lead reaches 1.63 ns, and the model bench now
fits the total lag on the model itself by secant steps until the model's lead
on the same stimulus is within 10 ps of the transistors' (0.81 ns at tt).

32. Sampling lead from a quantized record
=========================================

The first model records wrote the clock as a logic step every 20 ps, so each
edge read back up to 10 ps off, and the model's 10 ps lead sweep came out
non-monotonic (the decision changed three times). The model testbench now
writes the clock with 50 ps ramps centred on its edges and runs the sweep with
a 2 ps step, and the lead is monotonic again.

33. Model thresholds past the measured range
============================================

A reset switch at a tenth of its partner moves all six thresholds by 6 to
7 uA (thresholds bench without mismatch: t1 stays 1 over the whole -31 to
+31 uA ramp at tt and ff_hot, error 6.9 uA at ss_cold), so the model bench,
built on that bench, stopped with no figure, and so did its sampling sweep,
whose steps no longer crossed threshold 4. The model bench now reads its
thresholds from benches/model_thresholds.sp (-45 to +45 uA in 2 uA steps,
the down ramp half a step off), reruns the sampling steps about the
threshold 4 that it found when that lies more than 2.5 uA off, and places
the delay bench's steps about the thresholds found (the first CI run with the
fault stopped again at ff_hot, where the delay bench's outputs never fell).
With the fault the model bench now reads 10.5 uA at tt, 8.5 uA at ss_cold and
13.5 uA at ff_hot, against 0.5 uA at each without it (``signoff sim`` on a
patched copy).

34. Ones count at the slow corner
=================================

The flow first mapped the encoder's ones count onto the kit's full adders
(1.1 ns each at the slow corner) and then onto maj3 and or3 gates, about 1 ns
each, for setup slacks of -1.34 ns and then -0.32 ns. The resizer could not
help, since the delay was the cells' own. The count is now taken by pairs in
the RTL, with adder mapping off (ADDER_MAP_FILE empty) and ABC's area script
(ABC_AREA = 1), for +0.38 ns. The flow had also first timed ss at 100 C,
which passed with 0.16 ns; at 1.60 V the -40 C library is the slower one and
failed, so the flow now times ss at 1.60 V and -40 C.

35. Encoder testbench against the model's lag
=============================================

The encoder testbench first changed its levels at the falling edge, so the
model carried a large jump into the integration window and made wrong
decisions that the bench charged to the encoder. Levels are now applied
0.3 ns after the rising edge, at least 1 uA from any threshold, and the bench
holds the model's lag at 0.2 ns, so that full-scale jumps settle within their
cycle and every model decision is the ideal one. A hold buffer that the flow
puts on rst_n delays the clear of the routed encoder by about 2.7 ns at the
slow corner, so the reset test checks for a cleared code before the next
edge rather than at once.

36. Noise analysis and KLU
==========================

ngspice here is built with KLU, and under option klu it refuses .noise
("Noise simulation is not (yet) supported with 'option KLU'"). Both noise
benches set option sparse.

37. Fan-out settling after a large step: attempts
=================================================

The project row startup_codes and the crossed-corner row function_hot_low both
fail in the first cycle after a large step (+20 to -20 uA after the supply
ramp, +-40 uA jumps at 1.62 V), where the diode-connected fan-out has not
settled. Three attempts are recorded.

1. Driven fan-out (entry 24): settled fast at -40 C, but its loop crossed
   near 80 MHz at 125 C, and the function row then failed at ff_hot.
   Withdrawn.
2. Mirror devices at half the gate area, W/L = 1.26/0.36 um (entry 25):
   mended the function row at ff_hot on the extracted core. L = 0.24 um and
   an lvt mirror were tried beside it and failed at ss_cold and ff_hot.
3. 80 mV moved from the fold source to the folded cascode (entry 26):
   mended fs at -40 C but cost ff_hot, and was not kept.

Both rows stay in signoff/pending with their figures. A driven gate line
whose loop holds its speed at 125 C would serve these rows and the
thresholds row together.

38. Model's lag against a lead beyond its reach
===============================================

With the reset switch fault at ff_hot the transistors' sampling lead came to
1.66 ns, beyond the 1.63 ns that the model's two poles reach on the same
stimulus, so the secant steps ran the lag far out, where the model's own
sweep turned non-monotonic and the bench stopped with no figure. The fit now
keeps each step inside a bracket, bisects where a step would leave it, stops
at a lag of 1.8 ns, and the bench prints the lead that the model misses
(model_lead_error_ns). Near the flip the transistors' decisions may also
change back and forth within a few tens of picoseconds of lead, where the
pair's overdrive is nearly nil, so the lead is then placed by the count of
decisions, as long as the changes lie within 0.2 ns.

39. Common-mode input current at ss_cold
========================================

With no current added, the trim of the common-mode loop sits at 10 to 20 uA
of its 60 uA range at ss_cold, against about 30 uA at tt. Drawing 20 uA more
from each summing node turns it off, and the comparison nodes rise out of
their window, which has only 16 mV of room there (make curves-range). The
quantizer converts from -10 to +40 uA of added current at ss_cold and from
-30 to +40 uA at tt. Re-centring the trim (a smaller fixed sink or a larger
error-amplifier tail) would widen the range; it was not done, and the
datasheet gives the range as measured.

40. Model ramp from a cold start
================================

The first linearity record on the model failed at ff_hot with the code
falling in its second cycle: the model starts with its copies at 0 uA, code
3, and with the 1.1 ns lag of ff_hot the first decision on the -40 uA ramp
still read code 1. scripts/model_records.py now leaves out the first 16
cycles of the ramp, as it does for the spectra.

41. CI time with the model bench
================================

The first whole run with the model bench took 29.1 min, close to the
30 min aim: the bench ran its thresholds ramp (1 uA steps), then its sampling
steps, one after the other at each corner, and the planted fault reran it all
at the three corners. The ramp now takes 2 uA steps, the sampling run starts
beside it and is rerun only when threshold 4 lies far off, only the short
delay run waits for the thresholds, and four simulations run at once, which
brought the run to 24 to 26 min.

42. Driven fan-out after step 3: attempts
=========================================


The fan-out was attempted again as a driven gate line, which would hold the
mirror input D near 0.6 V and let the copies grow for matching. Each attempt
was run on a development bench of the schematic core built from its blocks,
with every reset closed, the comparison nodes at vmid through the reset
switches, 35 fF added on D for wiring, and the input jumping by 80 uA (and
from +20 to -20 uA) 0.3 ns after a clock edge. The figure is the part of the
jump still missing from the differential copy current, averaged over the
integration window that follows (1.37 to 3.03 ns after the jump). On that
bench the landed diode-connected fan-out leaves 12 % at ss_cold, 21 % at
ff_hot, 39 % at ff, 1.62 V, 125 C and 48 % at ss, 1.62 V, 125 C, and the
quantizer converts the first cycle after the jump at the first two only.
Every attempt used copies of 6/3 um (18 um2, gm/Id near 4) under the lvt
cascodes, a replica of the input cascode's source plus 0.1 V as the driver's
reference, and a constant-gm bias (a K = 4 beta multiplier on a
res_high_po_0p35 resistor, the same poly as the lead resistor).

1. Class-A driver with a lead at D. A PMOS lvt pair with diode loads and 4x
   output mirrors, cascoded, about 40 uA of tail current at ss_cold, and
   2 kOhm with 3.2 pF of MIM capacitor from D to ground. The loop crossed at
   38 MHz (0 uA) and 45 MHz (+40 uA) at ss_cold with 72 and 64 degrees, and
   57 % of the jump was missing in the window. The first start-up device of the bias, a follower from a
   diode node, could not lift the bias line past its threshold and left a
   second operating point; an always-on weak pull-up mended it.
2. Shunted-diode push-pull driver with the same lead. Current sinks take
   about three quarters of each side of the pair, so the 8x output mirrors
   multiply the signal and not the standing current, and the output slews
   in class AB. The window error was 3 to 18 % at ss_cold (29 %
   after the +20 to -20 uA step), 34 to 47 % at ff_hot, 45 to 57 % at ff,
   1.62 V, 125 C and 70 to 80 % at ss, 1.62 V, 125 C. D rises by about
   0.16 V before the line moves, the lead capacitor keeps that charge, and
   the mirror returns it for about 10 ns (the copies overshot by 14 to
   17 uA after the jump at ss_cold). A PMOS output
   cascode on vbpc also limited the pull-up until it was removed.
3. Zero resistor between the input device's gate and the copies' line, with
   no capacitor at D, so that the copies see a second-order response with no
   stored charge. With 0.4 pF added at D the crossing at 0 uA ran from
   136 MHz (ff, 1.62 V, 125 C) to 485 MHz (ff, 1.98 V, -40 C) with -20 to 28
   degrees of margin, and the bench rang at ss_cold (the +20 to -20 uA step
   never settled). The zero (the resistor with the line) and the pole (the
   resistor with the input gate and the driver drains) sit only
   C_line/C_in, about 5.5, apart, which bounds the margin near 42 degrees
   before any other pole, while the crossing moves 3.6 times over the
   corners.

Every attempt fails at the same place: the crossing follows the mirror's gm,
which moves 2.35 to 3.7 times between -40 C at 67.5 uA and 125 C at 27.5 uA,
while the window of phase that a lead network gives is narrower, and a type-2
loop whose lead capacitor carries the signal returns a slow tail after every
large step. The landed core keeps the diode-connected fan-out, and the
thresholds, startup_codes, wrong_decisions and crossed function_hot_low rows
stay in signoff/pending. Two ways on are left untried: a type-1 loop that
integrates on D through a line buffer inside the loop (about 5 mS of output
conductance at 1 GHz on 0.9 pF, near 0.3 mA a side), and a lead whose
resistor tracks the mirror's gm. The settling budget of doc/settling.rst,
fitted after these attempts, asks more of the loop than the 160 to 200 MHz
of the hand estimate (about 680 MHz at ss_cold and 390 MHz at ff_hot, since
the fold node takes 0.83 to 1.14 ns of the lag). The offsets bench (entry 43)
shows that the copies may be half the planned area, which halves the line.

43. Copy size from the offsets bench
====================================

Before a driver was sized, the offsets bench was run with 100 fixed-seed
samples on a development copy of the schematic core whose fan-out has the
chosen copies and an ideal amplifier (not a product circuit) holding D at
0.6 V. With 6/3 um copies the static sigma per threshold came to 0.56 to
0.59 uA at tt and 0.64 to 0.67 uA at ss_cold, and with 4.2/2.1 um copies
(9 um2) to 0.74 to 0.78 uA at ss_cold, against 0.55 to 0.62 uA with the
fan-out's mismatch made ten times smaller (doc/matching.rst). The fan-out's
share is then about 0.29 uA at 18 um2 and 0.49 uA at 9 um2 at ss_cold, close
to what sigma(Vth) alone predicts for these long devices (0.31 uA at
18 um2), where step 2's 17 um2 copies at L = 2 um had measured 0.51 to
0.86 uA on a different bench. Both sizes meet the 0.58 uA share at ss_cold.
The systematic offset moved to +0.34 uA at T1 and -0.40 uA at T6, because
the 1.6 % trim of the reference units was set for the landed mirror's gain
loss and must be set again with the driven one.
=======
44. Comparison-node integrals on the settling bench
===================================================

The settling bench (benches/settling.sp, ``make settling``) first took the
mean signal current of a window from a straight line through all six pairs'
end-of-window voltages against their thresholds. The outer pairs swing up
to 0.6 V and the comparison nodes compress well before that (about 11 mV/uA
near the flip against 6 mV/uA at the far pair), so settled windows read
about 43 uA for a 40 uA input and the settled fraction after the falling jump
came out 0.876 at tt and 0.788 at ff_hot. The latter is past the model's own
limit of 0.81, though the transistors convert there. measure/settling.py now
fits the line through the three pairs nearest their flip only, which gives
0.899 and 0.826 (two or four pairs move the fraction by at most 0.008). The
model's charge record was also first read at the rising edge itself, where
the model's own edge races the read by one 10 ps step; it is now read 1 ps
ahead.

45. Model bench time
====================

The planted reset switch fault reruns the model bench at the three corners,
where threshold 4 lies far off, so the sampling steps are rerun after the
threshold ramp and the two run one after the other. Three changes shorten
the bench without moving a figure. Its four transient decks (model
thresholds, sndr, sampling and delay) now set option klu. The sampling sweep
starts at 0.6 ns instead of 0.1 ns on the transistors (34 steps each way
against 44) and on the model, since a step later than the window's middle,
0.83 ns before the edge, cannot win the decision. The lag fit takes its first
step on the model's own slope (0.6 ns of lead per ns of lag) rather than 1.3
times the guess, which saves one model run of about 20 s at ss_cold. Run
alone side by side on one core each at ss_cold, the sndr deck took 203 s
against 224 s, the model thresholds deck 137 s against 155 s and the
sampling deck 119 s against 152 s, so KLU saves about a tenth on these decks
here, not the half that a single earlier sndr run showed. The whole bench at
ss_cold on two cores (``signoff sim signoff/valley_flash.toml model --corner
ss_cold``, four simulations sharing the two cores) took 442 s before and 344
to 373 s after, on a machine that other work shared, with the same figures
(transistor SNDR 18.251 dB, sampling lead 1.4258 ns, delay 0.6944 ns, Z_in
48.68 Ohm, threshold error 0.5 uA, sndr_error_db 0.064 dB; lag 0.6479 ns
before and 0.6472 ns after, both within the fit's 10 ps of lead). At tt and
ff_hot the fitted lag moved within the same tolerance against the datasheet's
CI run (0.804 to 0.798 ns, 1.145 to 1.162 ns), and sndr_error_db stayed
0.13 dB and 0.00 dB. With the reset switch fault applied to a copy, the same
run at ss_cold took 657 s before and 460 s after. Its threshold error
(8.5 uA) and sndr_error_db (2.20 dB) stayed the same, while the sampling lead
moved from 1.4517 to 1.4546 ns and the fitted lag from 0.665 to 0.691 ns,
both within the fit's 10 ps of lead.

46. CI time on a slower host
============================

The whole .ci/run on commit 11ff7b6 took 62.6 min of wall time and 371 min
of CPU time, against 25.8 min and 140 to 182 min for the same rows on
earlier hosts, so it misses the aims of 30 min and 150 min. Each run does no
more work than before. KLU was added to the thresholds deck (two samples at
ss_cold, 827 s of CPU against 1116 s, run beside other work, identical
thresholds) and to the start-up and function decks (659 s against 765 s at
ss_cold for both, identical figures), beside the model bench's own savings
(entry 45). The host was slower instead: the sndr bench at tt alone took
about 190 s of CPU where the notes of the earlier host give 136 s, and with
eight runs at once each thresholds run took 7 to 8 min against about 2 min
before. The thresholds row's 30 runs are about 60 % of the CPU time. Windows
of +-4 uA about each threshold in place of the full ramp were tried and not
kept: they cut the ramp from 254 to 223 cycles, about 12 %, with the same
thresholds on four samples at ss_cold and ff_hot, but a sample whose
threshold lies beyond its window then gives no figure, and 24 of the 30
samples of the landed core do. The start-up bench cannot start its reading
earlier, because the sense node at ff_hot comes within 20 mV of its final
level only 0.58 us after the ramp. A 2-core machine as slow as this host
would need well over CI's 120 min, so the thresholds stimulus is the first
place to save once the row is near its limit.

47. CI time: fault row and start-up deck
========================================

The planted reset switch fault was aimed at model_thresholds, so every run
reran the model bench at the three corners for it: 742 s of CPU time at tt
and 1403 s at ss_cold and ff_hot together, on a patched copy on two cores.
The cheaper rows were run on the same copy. The function bench reads 19, 14
and 19 wrong codes of 33 at tt, ss_cold and ff_hot with the fault and none
without it, and q_window_high misses at tt and ss_cold (-0.126 V and
-0.299 V). zin and stability do not see it (81.9 Ohm and 52.0 deg worst, as
without it). wrong_decisions and startup_codes failed without the fault on
that core (before entry 48), so they could not catch it, and the rows that
run at both temperatures run six points each. One function run at tt took 72 s of CPU time with the fault,
but the fault stays on model_thresholds, because it is the planted circuit
fault that must move a figure of the model, and the other circuit fault
moves the stability row, which the model does not have.

The start-up bench at tt takes 37139 time points (5093 rejected) and 164060
Newton iterations, three quarters of its time in device evaluation. Only the
last 3.5 ns, 79 time points or 0.2 %, lie after the last code that a row
reads, and the deck already sets option klu and saves ten nodes. A 200 ps
maximum step in place of the 100 ps that tstep gives took 31911 time points
and 6 % fewer iterations, but moved sense_error_mv from 18.31192 to
18.30646 mV, so the deck is unchanged.

48. Fan-out input node lowered by wider mirror devices
=======================================================

The rows that failed in the first cycle after a large step (crossed
function_hot_low, startup_codes at ss_cold and ff_hot, wrong_decisions at
ss_cold, 125 C) shared one cause with the fan-out's speed: the diode-connected
input D sat near 1.0 V, which left the folded cascode 0.10 to 0.20 V at
1.62 V, so the fold node recovered slowly from an 80 uA step. The mirror
devices went from 1.26/0.36 um to 3.6/0.36 um (nfet_01v8, W/L of 10 at the
same length), which lowers D by the smaller overdrive, about 0.2 V, and
leaves the folded cascode 0.23 to 0.30 V at the crossed corners (function
bench operating points: D at 0.79 to 0.89 V, op_fc_vsd_v 0.23 V at fs_cold,
0.28 V at ff_hot_low, 0.30 V at ss_hot). The larger gate area slows the
mirror itself, but the fold node gains more.

The following table gives the part of the jump missing from the copies in
the first integration window after it, on the step bench of entry 42 (a
development deck outside the repository, schematic core from its blocks,
35 fF added on D, the largest of the +-40 uA jumps and of the +20 to -20 uA
step), with the largest D over the run.

===================  ============  ============  ============  ===============  ===============
mirror devices       ss_cold       tt            ff_hot        ff, 1.62 V,      ss, 1.62 V,
                                                               125 C            125 C
===================  ============  ============  ============  ===============  ===============
1.26/0.36 (landed)   12.1 %        12.7 %        21.4 %        39.1 %           44.9 %
D max                1.12 V        1.11 V        1.12 V        1.12 V           1.18 V
3.6/0.36             3.7 %         6.9 %         12.5 %        11.1 %           14.8 %
D max                0.91 V        0.88 V        0.84 V        0.84 V           0.88 V
3.6/0.36 lvt         3.1 %         6.1 %         11.6 %        9.8 %            13.4 %
===================  ============  ============  ============  ===============  ===============

Eleven other sizes were run at the last three corners (lvt at 1.26/0.36,
1.26/0.25, 1.8/0.36, 0.84/0.25, 2.5/0.36, 1.8/0.25, 2.5/0.5, 3.6/0.72,
2.5/0.3, 3.0/0.3 and 2.0/0.3, and nfet_01v8 at 6/0.36, 8/0.5 and 5/0.3). D
alone sets the order: L = 0.25 to 0.3 um gains 1 to 2 points more, L = 0.5
um and above loses it again to the gate capacitance, and the same W/L at a
smaller area (0.84/0.25) is worse, because its overdrive is higher. The lvt
devices at 3.6/0.36 mended every row on the extracted core too, but the
offsets bench at ss_cold (100 fixed-seed samples, extracted core) gave 4.2 to
5.4 uA of sigma per threshold against 3.2 to 3.9 uA for the landed mirror.
The nfet_01v8 devices at 3.6/0.36 give 2.9 to 3.8 uA there, and were kept.

On the extracted core (signoff sim, one corner at a time) the 3.6/0.36
mirror gives 0 wrong codes in the function bench at ff_hot_low, ss_hot and
fs_cold of signoff/crossed.toml (2 each before at the first two and at
fs_cold), 0 start-up codes at ss_cold and ff_hot (1 each before), and 0
wrong decisions on the delay bench at every corner at -40 and 125 C (5 at
ss_cold, 125 C before), with the delay at 0.754 ns worst (0.797 ns before),
zin at 78.5 Ohm worst and the q windows at 63 and 16 mV at ss_cold. The
whole sign-off run of .ci/run on commit 7789fa3 gave the same figures, with
every row met but thresholds (8.125 uA worst, 9.125 uA before), the sndr at
18.32 dB at tt (18.07 dB before), stability at 52.2 degrees and every crossed
corner passing. The thresholds row stays unmet: the fan-out's mismatch is
that of the earlier mirror, since sigma(I) of a strong-inversion copy goes
with 1/L rather than with the area.

The wider mirror also changed the figures that follow the fan-out's lag and
its gain loss (runs on the extracted core of commit 7789fa3, recorded in the
datasheet and doc/matching.rst). The nominal thresholds no longer move
between -40 C and 125 C, with 0.25 uA of hysteresis at every setting
(0.75 uA and 0.625 uA outside ideal at ss, 1.62 V, 125 C before), and T6
still sits 0.625 uA inside ideal on tt and ff. The full-scale sampling lead
exceeds the T4 lead by 1.0 to 1.7 ns over the corners and temperatures, and
at ss, 1.62 V and 125 C, where no full-scale step was decided within 6.4 ns
before, it is 3.25 ns. At -40 C every lead of the outer sampling bench's
sweep (2.5 to 6.4 ns) decided right, so the bench gave no figure there and
its sweep now starts at 1.5 ns (leads of 2.44 to 2.45 ns). The crossed
corners' function rows, split while three crossings failed, are one row
again. The common-mode input range at tt closes at +30 uA of
added current instead of +40 uA, where the low outer comparison nodes leave
their window by 11 mV, and the ss_cold range is unchanged.

49. Power of a driven gate line
===============================

The thresholds row still needs a fan-out whose copies are large and whose
line is driven (entries 42 and 43). An operating-point run of one 4.2/2.1 um
nfet_01v8 with its drain at 0.4 V (kit models at the corner, a development
deck) gives gm from 0.11 mS (ss, 1.62 V, 125 C) to 0.26 mS (ff, -40 C,
67.5 uA) and 52 to 60 fF of gate capacitance, so eight such gates put about
0.45 pF on the line, and D carries about 0.12 pF. A loop that integrates on
D alone, through an amplifier of gain A and a buffer on the line, crosses at
A gm / (2 pi C_D). At least 400 MHz at the slow end asks for A of 2.7, which
puts the crossing at 930 MHz at the fast end, so the line's pole must lie
near 1.9 GHz (6 mS on 0.45 pF, about 0.4 mA in a PMOS follower at gm/Id of
15) and the amplifier's near 3 GHz (a 0.9 kOhm load on the follower's gate,
about 3 mS and 0.2 mA). That is about 0.6 mA a side, 2.2 mW for both sides
at 1.8 V, against 1.38 mW left under the specification's 5.5 mW power limit
(4.12 mW now). The type-2 loops of entry 42 cost less but leave either a
phase window narrower than the gm spread or a slow tail from the lead
capacitor. These are hand estimates from the operating-point figures, not a
simulated driver.

50. Driven gate line: the copies' own speed and the driver's power
==================================================================

A driven gate line was tried again on the step bench of entry 42 (schematic
blocks, every reset closed, 35 fF added on D, the part of the largest jump
missing from the copies in the first window after it) and on a loop-break
bench of the same deck (Tian's method at the driver output, the p side only,
at 0 and +-40 uA). Both are development decks outside the repository. The
driver's reference was an ideal 0.6 V, and the gain stage was a behavioural
transconductor on 1 kOhm with a slow integrating path in parallel, so that D
sat within about 15 mV of the reference at every corner.

A long copy is slow in itself. The operating point of one copy at the corner
(drain at 0.6 V) gives the following transit frequencies, gm / (2 pi C_gg),
between 27.5 and 67.5 uA.

============  ===============  ===============  ===============
copy (um)     ff, -40 C        ff, 125 C        ss, 1.62 V, 125 C
============  ===============  ===============  ===============
4.2/2.1       581 to 847 MHz   392 to 484 MHz   380 to 465 MHz
3.6/1.8       780 to 1137 MHz  531 to 659 MHz   513 to 630 MHz
3.6/0.36      8.2 to 12.9 GHz  6.5 to 9.7 GHz   6.2 to 9.2 GHz
============  ===============  ===============  ===============

The channel charge of the input device returns part of its gate current at
its drain, so the transadmittance from the line into D of a 4.2/2.1 um input
device under its cascode rises from 0.137 mS to 0.197 mS at 1 GHz with 66
degrees of lag (tt), a right-half-plane zero near 1 GHz. Every loop through
the input device crosses within reach of that zero, whatever drives the line.

The following table gives the loops tried, with the worst phase margin at
ff, -40 C and at ff, 125 C, and the missing part of the jump beside that of
the landed 3.6/0.36 um diode-connected mirror on the same bench.

======================================  =========  ========  =======  =====  =======  ==========  ==========
loop                                    PM -40 C   PM 125 C  ss_cold  tt     ff_hot   ff, 1.62 V  ss, 1.62 V
                                                                                      125 C       125 C
======================================  =========  ========  =======  =====  =======  ==========  ==========
landed diode-connected mirror           -          -         3.7 %    6.9 %  12.5 %   11.1 %      14.8 %
A: 4.2/2.1, ideal driver, gain 1.5      49.6 deg   57.3 deg  1.4 %    5.1 %  17.4 %   16.9 %      17.7 %
A: 3.6/1.8, ideal driver, gain 2.0      48.0 deg   55.7 deg  1.2 %    4.1 %  12.2 %   10.9 %      13.0 %
B: 3.6/1.8, follower, ideal gain 1.7    54.0 deg   60.3 deg  1.7 %    4.1 %  9.8 %    7.9 %       11.9 %
B: as above, gain pole at 3 GHz         40.0 deg   52.6 deg  2.0 %    3.9 %  8.6 %    6.6 %       10.8 %
======================================  =========  ========  =======  =====  =======  ==========  ==========

A. An ideal driver (a gain stage with no pole and a buffer of no output
   impedance) behind the landed input cascode. With 4.2/2.1 um copies the
   gain that keeps 50 degrees at -40 C leaves the 125 C corners 3 to 6
   points worse than the landed mirror, and a gain of 2 keeps only 32
   degrees. The shorter 3.6/1.8 um copies (6.5 um2, whose fan-out share,
   scaled as 1/L from entry 43, is about 0.57 uA at ss_cold) match the landed
   mirror at a gain of 2 with 48 degrees, before any driver pole.
B. The input cascode removed, so that D is the input device's drain, and the
   line driven by a PMOS follower (pfet_01v8, sixteen 5/0.15 um devices, 200
   uA pulled up from vdd) behind the ideal gain stage. Behind the cascode,
   whose source sat at 0.32 V (tt, 4.2/2.1 um, vcn at 1.04 V), the loop gain
   of the side at 67.5 uA had come out 3.6 dB below that of the side at 27.5
   uA at 100 MHz (ff, -40 C), where the input device's gm should raise it, so
   the device sat near triode (its gate is at 1.05 V at ff, -40 C and at 1.14
   to 1.19 V at 125 C). With D at 0.6 V the loop settles better than the
   landed mirror at every corner, with 54 degrees. The gain stage's own pole
   then costs the margin: 40.0, 44.3 and 46.9 degrees with the pole at 3, 4.5
   and 6.4 GHz (200 uA follower), and 46.8 and 41.5 degrees at 3 and 2 GHz
   with a 400 uA follower. The lower window errors with the 3 GHz pole come
   from ringing.

The follower's input takes 42 to 54 fF between 0.5 and 1.25 GHz at ff,
-40 C, so a gain stage with its pole at 3 to 5 GHz needs about 2 mS of load
conductance and, for a gain of 1.7, about 3.2 mS at its input pair. At the
gm/Id of 8 to 10 that these short loads and a pair sized for D's capacitance
allow, that is about 0.4 mA a side, and 0.6 to 0.8 mA a side with the
follower, 2.2 to 2.9 mW for both sides at 1.8 V against the 1.38 mW left
under the 5.5 mW power limit (4.12 mW now). This is a hand figure from the
simulated pole and capacitance, not a simulated gain stage. A landing would
need D and the copies' drains at 0.6 V or more (vcn above its 1.05 V), I_M
lowered to 37.5 uA (about 0.2 mW less in the references) and a gain that
rises with temperature as the mirror's gm falls, none of which was built. The
offsets runs of entry 43 put their copies under 20/0.5 um cascodes at the
same vcn, whose sources sit higher than those of the landed 6/0.5 um ones,
and whether those copies were saturated was not checked. The thresholds row
stays in signoff/pending with the landed mirror.

51. Unit trim after the wider mirror
====================================

With the 3.6/0.36 um mirror the nominal T6 sat 0.625 uA inside ideal on tt
and ff at both temperatures (doc/matching.rst), against the 0.5 uA aim. The
reference units had been drawn 1.6 % under the master to cancel the signal
lost in the 1.26/0.36 um mirror, and the wider mirror loses less. The units
are now 12.10 um against the master's 12.16 um, 1.2 % more current in every
reference and in the sense node, and the thresholds bench without mismatch
holds every setting within 0.375 uA (commit 4fe4487, three corners at -40 C
and 125 C, extracted core). The core was redrawn and extracted with DRC
clean and LVS matched.

52. Common-mode trim across temperature
=======================================

With no current added, the trim of the common-mode loop sat at 14.7 uA of
its 0 to 60 uA range at ss_cold against 31.0 uA at tt, and it rose by 24 to
25 uA from -40 C to 125 C at every process (operating points of the extracted
core, XMtd's current), so the common-mode input range at ss_cold was only
-10 to +40 uA. Two causes share the slope. The 10 kOhm returns feed the
summing nodes about 13 uA more at 125 C, and the fixed sinks lost about
11 uA, about 10 uA of it because the vbs source XUs (four 6/1.5 um devices)
is no true copy of the 12.16/2.6 um master, so its 20 uA fell by 1.1 uA with
temperature and the 9.2:1 sink mirror multiplied that. The vmid resistor XRs
cannot correct it, because vbs sits at 0.855 to 0.865 V everywhere, near the
diode's zero-temperature point. A sweep of XRs (25 to 60 kOhm), of the diode
XMs (9.5 and 11 um), of the sinks XMsnk (90 and 98 um) and of a 70 uA
amplifier tail showed that XMs and XMsnk shift every corner alike, that XRs
trades ss against ff until ff at -40 C collapses, and that the tail moves only
the top of the range.

XUs is now four 11.96/2.6 um devices at the master's length, which removes
about 10 uA of the slope, and XRs is 35 kOhm. The trim runs at 20.9 to 40.7 uA
over the three corners at -40 C, 27 C and 125 C (22.5 uA at ss_cold, 31.7 uA
at tt), and at 18.1 to 48.5 uA over the crossed corners, where every
function run reads 0 codes. The common-mode range is -20 to +30 uA at ss_cold
and -40 to +30 uA at tt (doc/curves.rst, section 3.2). Two tries failed. Eight
5.98 um fingers for XUs, to keep the row's height, copied 7 % more of iref
because the kit bins its models by width, and took 6 to 13 uA from the trim
at every corner, so the drawn fingers are 11.96 um wide. XUs written as one
47.84 um device carried 19.0 uA against 19.68 uA for the drawn fingers, so
the schematic writes it as four. The checks on the extracted core after the
change (function at the three corners, zin at ss_cold and 125 C, stability at
ff_hot and 125 C and at ss_cold and -40 C, start-up at ss_cold, sndr at tt)
met their rows, with stability at 51.96 degrees (52.2 before), zin at
78.46 Ohm, the q windows at 63.1 and 15.4 mV at ss_cold and the sndr at
18.315 dB. Common-mode loop
probes on the extracted core, a development deck, gave 53.3 degrees worst
against 53.4 degrees before, with the common-mode loop itself 4.7 degrees
lower at most.

53. Schematic devices written wider than drawn
==============================================

Several multi-finger devices of the core are written in the schematics as one
wide instance but drawn as fingers, for example XUw and XUn in
vf_references.sp as one 24/1.5 um device against four 6/1.5 um fingers. The
kit bins its models by the width of a finger, so the drawn fingers carry
about 8 % more current. The extracted core, which every row but stability
simulates, has the drawn fingers. The block schematics put the trim at tt at
16.7 uA against 31.7 uA on the extracted core, and writing every multi-finger
instance as its fingers gives 31.66 uA. The stability row and ``make power``
and the schematic lines of ``make noise`` run on those schematics, so their
bias differed from the drawn core's. The 34 such instances of vf_summing,
vf_cmfb and vf_references are now written as their fingers (W per finger and
m = N, diffusion figures per finger), and netgen still matches the drawn core.
On commit f58c11c the stability row reads 52.41 degrees worst (ff_hot, 125 C)
against 51.91 degrees in the CI run on e0d5bca, the crossed corners 53.61
against 53.28 degrees, the planted capacitor fault still drops the margin to
-6.8 degrees, and the block power at tt is 4.134 mW, the power row's figure
on the extracted core. The schematic lines of doc/noise.rst were run before
the change. Written with m = N alone, those 34 devices would each have drawn
one finger's mismatch in a schematic sample (entry 29), so every m = N
instance of the three core schematics, the reference cascodes and dummy
drains among them, now carries mult = m = N as the extraction does. mult
enters only the kit's mismatch terms, and the stability row at ff_hot, 125 C
reads the same 52.41 degrees with it.
