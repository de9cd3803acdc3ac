===========================
valley-flash design review
===========================

The plan was reviewed before design work by reviewers who had no part in it,
working from the requirements and the plan alone. Each case below is a fault
they worked through step by step, with its fix and the run of this project
that covers it. Severity is what the fault would have done to the
specification had it stayed in.

1. Findings
===========

The first review found nine faults. Rows name the bench whose figure covers
the case, and "pending" where the covering part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 60 degree booster loop with gm_X = 1.5 mS and the true summing-node
       load of 0.34 pF gives 116 Ohm at 100 MHz, worst at ss, 125 C.
     - fails zin or stability
     - gm_X of at least 2.5 mS (about 200 uA in the common-gate device),
       booster fast enough, its poles counted.
     - zin and stability benches, every corner at -40 C and 125 C
   * - 2
     - The summing node sits at the booster Vgs, so booster offset drives
       0.1 uA per mV through the 10 kOhm source. An lvt booster of 1 um2
       costs 0.77 uA of threshold sigma.
     - fails thresholds
     - nfet_01v8 booster of 20 um2 with a matched load.
     - thresholds bench, ten mismatch samples at each corner
   * - 3
     - A fan-out sized for matching alone puts its diode pole at 30 to
       40 MHz, so a step after the strobe is not settled in the next
       window.
     - blocks delay, fails thresholds
     - Fan-out pole of at least 250 MHz, up and down ramps, input stepped
       right after the strobe.
     - delay bench (wrong_decisions), function bench (+-40 uA jumps),
       thresholds bench
   * - 4
     - pfet_01v8 needs 1.14 V at ss, -40 C, so no PMOS cascode bias fits
       under 1.62 V, and the booster output runs into its ceiling.
     - blocks ss_cold
     - Every PMOS cascode and the StrongARM PMOS in pfet_01v8_lvt, the
       booster output and folded-cascode gate in the headroom table.
     - function bench stack voltages (op_*) at ss_cold, function row
   * - 5
     - A reset that closes 0.2 ns after the strobe pulls the pair together
       before the StrongARM has decided, and a 15 uA switch cannot carry a
       node that holds 32.5 uA.
     - fails thresholds, risk to function
     - Reset closes on the comparator's done, with a backup delay, opens on
       the falling edge. Switch sized for 40 uA at vmid.
     - function bench at ss_cold with +-40 uA jumps, thresholds bench
   * - 6
     - q1p carries 3 unit drains and q1n 8, so kickback and injection differ
       by 16 to 30 mV between the nodes of a pair.
     - fails thresholds
     - Every comparison node carries the same number of unit drains, the
       unused ones standard-Vt dummies.
     - thresholds bench
   * - 7
     - A two-unit master costs 1 % of gain, and a 0.5 uA ramp step costs
       +-0.25 uA of resolution.
     - fails thresholds
     - Eight-unit master at 40 uA, down ramp offset by 0.25 uA.
     - thresholds bench
   * - 8
     - A configuration of kind models runs no DRC or LVS, so a drawn core
       would never be checked.
     - blocks the layout rows
     - vf_core listed with its layout and extraction, plus a configuration
       of kind analog for the core alone.
     - signoff/vf_core.toml (DRC, LVS and the zin row on the extracted
       core)
   * - 9
     - About 500 BSIM4 devices take 2.2 to 4.7 minutes for a 136-cycle run,
       and sign-off needs about 60 such runs.
     - risk to CI time
     - Kit inverter loads instead of flip-flops, faults on short rows, the
       time of one long run recorded.
     - CPU time in the README

2. Review of the revised fan-out and matching plan
==================================================

The first cut failed the thresholds row under mismatch, and the plan's
matching budget, fan-out and headroom were revised. A reviewer who had no
part in the revision read it against the requirements and found five more
faults, numbered on from the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A flipped-voltage-follower input is no faster than a diode, because
       only the input step charges the gate line. With 0.85 pF of copies
       at 27.5 uA the line settles with 5.4 ns, and the +40 to -40 uA jump
       reads code 4 in the next cycle.
     - fails function
     - A non-inverting driver that charges the gate line from its own
       current was built, and then withdrawn because its loop was too slow
       at 125 C (design notes, entry 24). The landed fan-out is
       diode-connected with small devices.
     - function row at every corner (first cycle after each +-40 uA jump)
   * - 11
     - A common-source amplifier from the mirror input to its gate line is
       positive feedback and latches at a rail. A non-inverting OTA in its
       place leaves two poles under 2 MHz.
     - blocks function, fails stability
     - The withdrawn driver had a lead zero at the input node and a
       cascoded output. Start-up from a supply ramp is shown for the landed
       core.
     - startup rows, every corner
   * - 12
     - The new loop had no break point for Tian's probe, and the stability
       bench ran at zero input only, while the mirror's gm spans 83 to
       203 uS over +-40 uA.
     - blocks stability
     - The withdrawn driver had its output and the gate line as two ports
       of vf_fanout, and the stability bench broke that loop at 0 and
       +-40 uA. The landed diode-connected fan-out has no such loop. The
       stability bench builds the core from its blocks, so that every
       remaining loop has its own break point.
     - stability row at every corner, -40 C and 125 C
   * - 13
     - At the sizes first named the matching budget came to about 1.0 uA,
       not 0.78 uA, and the fold source could not run at gm/Id 5 on the
       master's gate.
     - fails thresholds
     - Sinks of at least 230 um2, fold sources of at least 1200 um2 on a
       bias line of their own, larger reference units and comparator
       pair, a budget line for the driver offset.
     - offsets bench (``make offsets``, doc/matching.rst), thresholds row
       with ten samples at every corner
   * - 14
     - A fold node at 1.12 V with 0.5 V on the fold source needs the
       folded-cascode gate at 0.25 to 0.32 V, which the shared cascode
       bias cannot give without capping the comparison nodes near 1.09 V.
       The booster output already measured 1.448 V at ss_cold against a
       1.42 V ceiling.
     - risks zin at ss_cold, comparison-node window
     - A replica bias of its own for the folded-cascode gate, and a lower
       booster output.
     - function bench stack voltages at ss_cold and ff_hot, zin row,
       q_window rows

3. Review of the third fan-out revision
=======================================

The diode-connected fan-out misses the thresholds row under mismatch, so the
fan-out was revised a third time, back to a driven gate line. The revision
was reviewed once, by reading and hand calculation against the requirements
and the landed cells, and the four faults found were checked against this
project's own figures. The driven fan-out was then attempted three times on
development benches and is not in the landed core (design notes, entry 42),
so the last column names what has been run so far and the run that covers
the case once the fan-out is built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Copies of 6 to 10 um2 sized from A_VT alone give 0.42 to 0.70 uA of
       threshold sigma, but 0.45 to 1.45 uA when scaled from the offsets run
       on 17 um2 copies (0.51 to 0.86 uA at ss_cold, where A_VT predicts
       0.39 uA). With the other groups, the comparator and the driver this
       comes to about 1.2 uA of sigma at ss_cold and a worst near 3.3 uA in
       ten samples.
     - fails thresholds
     - Copies sized from the share measured at ss_cold: 0.58 uA for the
       fan-out takes 15 to 25 um2 at gm/Id 4, or 0.85 to 1.5 pF on the gate
       line. The offsets bench checks the copies before the driver is sized.
     - offsets bench at ss_cold on a development copy with 6/3 and
       4.2/2.1 um copies (design notes, entry 43, doc/matching.rst): 0.29
       and 0.49 uA of fan-out share. Then the thresholds row on the built
       fan-out
   * - 16
     - A constant-gm driver bias leaves the loop's crossing to follow the
       mirror's gm, which moves with sqrt(mu) and the branch current by 2.35
       to 3.7 times between -40 C at 67.5 uA (least phase margin) and 125 C
       at 27.5 uA (slowest settling). The second revision's loop crossed
       near 100 MHz on the hot falling side, where 20 to 25 uA of the 80 uA
       jump is still missing in the next window.
     - fails function at ff_hot and the crossed corners
     - Both ends are specified: a crossing of 160 to 200 MHz or more on the
       hot falling side, 45 degrees on the cold rising side, non-dominant
       poles above 1 to 1.5 GHz (R_z near 1 to 1.5 kOhm, driver gm of 2 to
       5 mS) and class-AB slew sized at ss_cold. The model's lag, fitted to
       the falling-side step, sets the budget.
     - not yet covered. Three development loops (entry 42) crossed at
       38 to 485 MHz over the corners and missed the margin or the
       settling, and doc/settling.rst puts the budget at 390 to 680 MHz.
       With an ideal driver (entry 50) the loop keeps 48 to 50 degrees at
       ff, -40 C only at a gain that settles the 125 C corners only as well
       as the landed mirror or worse, since the copies' own transit frequency is
       0.38 to 1.1 GHz.
       Once built: stability bench broken at the driver output at 0 and
       +-40 uA, every corner at both temperatures and the crossed corners
       (signoff/crossed.toml), function rows
   * - 17
     - A pfet_01v8_lvt source follower from the mirror input D to the gate
       line cannot hold D, because its threshold moves three times as far
       as the mirror's. D then sits at 0 to 0.45 V at ss_cold, with the
       input cascode and the mirror input in triode and the loop gain near
       1, and at 0.7 to 0.9 V at ff, 1.62 V, 125 C.
     - fails thresholds and the crossed corners
     - No follower. A non-inverting amplifier holds D at a replica of the
       input cascode's source plus one Vdsat, and D at +-20 uA a side is
       added to the headroom table.
     - development bench of entry 42 (D held at 0.57 to 0.79 V by the
       amplifier over the corners run). Once built: function bench stack
       voltages (op_*) at ss_cold and at ff, 1.62 V, 125 C
       (signoff/crossed.toml)
   * - 18
     - With D as the dominant pole the loop cannot cross at 500 MHz. D
       carries 70 to 80 fF before any driver, and the follower adds 65 to
       250 fF, which puts the crossing at 45 to 135 MHz on the hot falling
       side. The follower's 250 uA a side was also over the power budget.
     - fails function
     - Dropped with the follower of case 17. Both drivers together are
       budgeted at 1.0 mW at tt, and I_M may fall to 37.5 uA to save
       reference power.
     - not yet covered (no driver is in the core). A hand estimate from
       operating-point figures puts a loop that integrates on D through a
       line buffer at about 2.2 mW for both sides (design notes, entry 49),
       and the development loops of entry 50 (a transistor PMOS follower
       behind a gain stage whose pole must lie at 3 to 5 GHz) at 2.2 to
       2.9 mW. Once built: power row and ``make power``, stability row

4. Cases found in design
========================

The cases below were found by simulation while the circuit was built, and
were worked as the review's findings were.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - At ss, -40 C with comparator 6 at its threshold, pairs 1 to 3 carry
       15 to 25 uA for 1.6 ns on about 40 fF and leave the 0.35 V to
       vdd - 0.4 V window by up to 0.6 V. Their mirror devices enter triode
       and pull gate charge from the shared diode node.
     - fails thresholds
     - Antiparallel lvt diodes across every pair (W = 20 um, L = 0.35 um),
       sized with the reset pedestal counted.
     - rows q_window_low and q_window_high of the function bench, every
       corner
   * - 20
     - At 1.62 V and 125 C (ff and ss) and at fs, -40 C, the first cycle
       after a +-40 uA jump decides wrong, because the diode-connected
       fan-out input near 1.0 V leaves the folded cascode 0.10 to 0.17 V.
     - fails function at crossed corners
     - Mirror devices at L = 0.36 um for speed, then widened to 3.6/0.36 um,
       which lowers the input node by about 0.2 V and leaves the folded
       cascode 0.23 to 0.30 V there (design notes, entry 48).
     - row function of signoff/crossed.toml, every crossing
   * - 21
     - The booster output sat 0.14 V under vdd at fs, 1.62 V, -40 C.
     - risks zin and the booster loop
     - Short nfet_01v8 booster (120/0.15 um), output 0.20 V under vdd
       there.
     - function bench stack voltages at the crossed corners
   * - 22
     - The backup reset at ss_cold lands close to the slowest decisions, so
       a pair decided near its threshold could see its reset close during
       regeneration.
     - risks thresholds and function
     - None needed: at 0.25 uA of overdrive every reset closes 0.08 ns or
       more after its comparator is done, at every corner and crossing.
     - rows reset_order and register_levels (margin bench), every corner
       at -40 C and 125 C and every crossing
   * - 23
     - After a supply ramp the reference bias could rest at zero current
       (vbpc sunk from vbn, vbn fed through a cascode on vbpc), and then the
       fold bias took 1.4 us to come down.
     - blocks start-up
     - vbn without a cascode, and a pull-down on the fold bias while the
       fold node is low.
     - rows startup_branch and startup_codes, every corner
   * - 24
     - The startup bench's first decision after its +20 to -20 uA step reads
       code 2 at ss_cold and ff_hot on the extracted core: comparator 2
       (T = -15 uA) has 5 uA of room there, and the diode-connected fan-out
       has not settled that far 3 ns after a 40 uA step.
     - fails startup_codes
     - The same widened mirror as case 20 (design notes, entry 48).
     - row startup_codes, every corner
   * - 25
     - A device written with m = N draws one finger's threshold mismatch in
       ngspice, since the kit divides sigma(Vth) by sqrt(W L mult) and m
       leaves mult at 1 (design notes, entry 29).
     - misstates thresholds
     - The merged extracted netlist gives every merged device mult = m = N,
       and the core's schematics write their multi-finger devices the same
       way (design notes, entry 53).
     - tests/test_reduce.py, every mismatch row on the extracted core
   * - 26
     - The trim of the common-mode loop rose by 24 to 25 uA from -40 C to
       125 C and sat at 14.7 uA of its 60 uA range at ss_cold, because the
       vbs source (6/1.5 um devices) copied iref with a temperature slope
       that the 9.2:1 sink mirror multiplied.
     - narrows the common-mode input range (-10 to +40 uA at ss_cold)
     - vbs copied by four 11.96/2.6 um devices at the master's length and a
       35 kOhm vmid resistor: trim 20.9 to 40.7 uA over corners and
       temperatures (design notes, entry 52).
     - ``make curves-range`` (-20 to +30 uA at ss_cold), function rows at
       every corner and crossing
   * - 27
     - Multi-finger devices written in the schematics as one wide instance
       carry about 8 % less than their drawn fingers, since the kit bins its
       models by finger width. The block schematics put the trim at tt at
       16.7 uA against 31.7 uA on the extracted core.
     - misstates the stability row's bias
     - The 34 instances written as their fingers with mult = m = N
       (design notes, entry 53).
     - stability row on the block schematics, every corner at both
       temperatures and the crossed corners; ``make power`` matches the
       power row
   * - 28
     - The datasheet gave neither the iref pin's voltage (0.32 V at
       ss_cold) nor the time from power-up to valid codes.
     - misleads the sink and the loop's start
     - Both stated, in datasheet sections 2 and 4.2.
     - an operating point at the three corners; row startup_codes
