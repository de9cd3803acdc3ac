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
     - pending (core_layout, step 2)
   * - 9
     - About 500 BSIM4 devices take 2.2 to 4.7 minutes for a 136-cycle run,
       and sign-off needs about 60 such runs.
     - risk to CI time
     - Kit inverter loads instead of flip-flops, faults on short rows, the
       time of one long run recorded.
     - CPU time in the README

2. Second review
================

A second reading of the plan found one more case, on the comparison nodes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ss, -40 C with comparator 6 at its threshold, pairs 1 to 3 carry
       15 to 25 uA for 1.6 ns on about 40 fF and leave the 0.35 V to
       vdd - 0.4 V window by up to 0.6 V. Their mirror devices enter triode
       and pull gate charge from the shared diode node.
     - fails thresholds
     - Antiparallel lvt diodes across every pair (W = 20 um, L = 0.35 um),
       sized with the reset pedestal counted.
     - rows q_window_low and q_window_high of the function bench, every
       corner
