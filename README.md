# valley-flash

valley-flash is a fully differential 7-level current-mode adder-quantizer for
the loop of a feed-forward continuous-time sigma-delta modulator, on SKY130 at
300 MS/s, 1.62 to 1.98 V and -40 to 125 C. It sums the feed-forward currents
and the direct-path DAC current at two low-impedance summing nodes and
quantizes them there, with no voltage-mode summing amplifier, resistor ladder
or preamplifier. One LSB is 10 uA differential, the thresholds sit at +-5,
+-15 and +-25 uA, and full scale is a 35 uA differential peak.

## 1. Design

Each summing node is held by a common-gate lvt device whose gate is driven by
a common-source Gm booster, so the node impedance is the common-gate
transconductance raised by the booster gain. A long PMOS fold source on a
bias line of its own and an lvt folded cascode, whose gate comes from a
replica bias, pass the summed current into a wide-swing cascode 1:1 fan-out
mirror with a diode-connected input. Its devices are small (1.26/0.36 um), so
that a +-40 uA jump settles within a clock cycle on the extracted core, and
their mismatch sets most of the threshold spread (section 2). Each
comparison pair also receives PMOS reference units (5 uA each, mirrored
from the 40 uA bench reference), integrates the difference during the low
clock phase, and is decided by a StrongARM comparator with an SR latch on the
rising edge. The pair's reset switches close once its comparator reports
done, or at a backup delay, and open on the falling edge. A common-mode loop
holds the fan-out current at I_M = 47.5 uA through the trims of both summing
stages.

```
 inp ─► summing P ─► fold ─► fan-out P ─► q1p..q6p ─┐        ┌─► SR ─► t1..t6
  (Gm booster, common gate)                         ├─ 6 x StrongARM
 inn ─► summing N ─► fold ─► fan-out N ─► q1n..q6n ─┘        └─► reset, clamp
 iref ─► reference array (8-unit master, 5 uA units) ─► q nodes, sense node
 sense node ─► CMFB ─► trim of both bias sinks     clk ─► clock buffers ─► strobe
```

Comparator k takes q_kn on its positive input, and t_k is 1 when
I_d = I(inp) - I(inn) exceeds T_k = -25, -15, -5, 5, 15, 25 uA. The output
code is the number of ones.

The blocks are one SPICE subcircuit each, in cells/. The core (vf_core) is
drawn by layout/vf_core.py, a klayout.db script, and every quantizer bench
simulates its extracted netlist (capacitance only). Magic writes each finger
and dummy of the drawn core as a device of its own (613 in all);
layout/reduce.py merges the fingers that share all four nets into one device
with mult = m = N and leaves out the 105 dummies whose four terminals sit on
one net, which gives 115 devices and every capacitor unchanged. Sign-off
checks this netlist against the schematic and Magic's capacitance, and it
simulates about three times faster.

| cell | contents |
|---|---|
| vf_summing | common-gate stage, Gm booster, bias sink with trim, fold source, folded cascode (one side) |
| vf_cmfb | common-mode error amplifier with its compensation capacitor |
| vf_fanout | wide-swing cascode mirror, six comparison outputs and one sense output (one side) |
| vf_references | master, unit sources with dummies, bias generation |
| vf_comparator | StrongARM comparator, NAND SR latch, done output |
| vf_reset | reset switches, done or backup timing, antiparallel pair clamp |
| vf_clocks | clock input buffer and strobe driver |
| vf_core | both summing stages, CMFB, both fan-outs, references (drawn) |
| vf_quantizer | core, comparators, resets, clocks and estimated wire loads of the nets outside the core |

The drawn core is shown below (doc/vf_core_layout.png, written by
`make layout-plot`). The two summing stages are mirrored about the vertical
axis, each fan-out is one interdigitated row with dummies at both ends, and
the reference units sit in a common-centroid grid inside a ring of dummies,
with the CMFB and its capacitor beside them. The fold sources fill the
bottom row, so that only the fold nodes and their bias pass the summing
nodes. The cell is 223.65 um by 451.66 um and holds 201 devices.

![vf_core layout](doc/vf_core_layout.png)

## 2. Results

The figures below come from the whole sign-off run of .ci/run on a fresh
clone of commit 36545ff (`signoff run` on signoff/valley_flash.toml,
signoff/vf_core.toml and signoff/crossed.toml; section 5), in ngspice with the
kit's models. The core is the extracted layout of vf_core (capacitance only,
fingers merged by layout/reduce.py), and the comparators, resets and clocks are
schematics with junction areas and the estimated wire loads of
vf_quantizer.sp. The stability rows alone run on the schematics of the
loops' blocks, because the drawn core closes every loop inside. The locked
corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff,
1.98 V, 125 C), and the delay, zin, stability and margin rows also run each
corner at -40 C and 125 C. The table gives the worst figure of each row and
where it fell.

| row | limit | worst figure | where | from | status |
|---|---|---|---|---|---|
| sndr | at least 16 dB | 18.07 dB | tt, 27 C | extracted core | met |
| thresholds (10 mismatch samples a corner) | at most 3 uA | 9.125 uA; 1.9 to 9.1 uA over the 30 samples, 6 of 30 within 3 uA | ss_cold sample 9 | extracted core | not met, pending |
| delay | at most 1.4 ns | 0.797 ns | ss_cold, 125 C | extracted core | met |
| delay, stretch | at most 1.0 ns | 0.797 ns | ss_cold, 125 C | extracted core | met |
| zin | at most 100 Ohm | 82.1 Ohm | ss_cold, 125 C | extracted core | met |
| zin, stretch | at most 50 Ohm | 82.1 Ohm | ss_cold, 125 C | extracted core | missed |
| zin, core alone (vf_core.toml) | at most 100 Ohm | 82.1 Ohm | ss_cold, 125 C | extracted core | met |
| power | at most 5.5 mW | 4.12 mW | tt, 27 C | extracted core | met |
| function_typical | 0 codes | 0 codes | tt, 27 C | extracted core | met |
| function | 0 codes | 0 codes | every corner | extracted core | met |
| stability | at least 45 deg | 52.0 deg | ff_hot, 125 C | schematic of the loops' blocks | met |
| q_window_low (project row) | at least 0 V | 0.072 V | ss_cold, -40 C | extracted core | met |
| q_window_high (project row) | at least 0 V | 0.016 V | ss_cold, -40 C | extracted core | met |
| reset_order (project row) | 0 cycles | 0 | every corner, -40 C and 125 C | extracted core | met |
| register_levels (project row) | 0 levels | 0 | every corner, -40 C and 125 C | extracted core | met |
| startup_branch (project row) | at most 150 mV | 68.1 mV | ff_hot | extracted core | met |
| startup_codes (project row) | 0 codes | 1 code | ss_cold and ff_hot | extracted core | not met, pending |
| crossed corners, function (crossed.toml) | 0 codes | 2 codes | ff and ss at 1.62 V, 125 C, fs at 1.62 V, -40 C | extracted core | not met, pending |
| crossed corners, zin, stability, margin rows | as above | 79.9 Ohm, 53.5 deg, 0, 0 | ss_hot, ff_rc_high | extracted core | met |
| vf_core DRC, LVS | 0 errors, match | 0 errors, 201 devices match, and the merged netlist matches | | drawn core | met |
| model_agreement | at most 1.5 dB | not built | | | pending |
| encoder_bench, encoder_reset | 0 | not built | | | pending |
| encoder_setup, encoder_hold | at least 0 ns | not built | | | pending |
| encoder_routing | 0 markers | not built | | | pending |

The sndr row's figures at the other corners are 18.25 dB (ss_cold) and
18.32 dB (ff_hot). The power is 3.41 mW at ss_cold and 5.02 mW at ff_hot,
where the row does not apply. The thresholds row's worst sample is 7.6 uA at
tt, 9.1 uA at ss_cold and 6.1 uA at ff_hot; two samples of ten hold within
3 uA at each corner.

The power of each block, below, comes from `make power`: the sndr stimulus
on the quantizer built from its block schematics, each block on a supply of
its own (benches/power.sp, 128 recorded cycles). Its totals lie 0.09 to 0.11
mW under the sndr row's figures on the extracted core, whose wiring
capacitance the block schematics leave out. The references carry the 40 uA
drawn from iref, and the fan-outs draw their current from the summing
stages' fold sources.

| block | tt, 1.8 V, 27 C (mW) | ss_cold, 1.62 V, -40 C (mW) | ff_hot, 1.98 V, 125 C (mW) |
|---|---|---|---|
| summing stages and fan-outs (vf_summing, vf_fanout) | 1.06 | 0.91 | 1.20 |
| common-mode amplifier (vf_cmfb) | 0.16 | 0.11 | 0.20 |
| references and bias (vf_references) | 1.40 | 1.25 | 1.54 |
| comparators (6 x vf_comparator) | 0.57 | 0.41 | 0.85 |
| resets (6 x vf_reset) | 0.59 | 0.44 | 0.80 |
| clock buffer (vf_clocks) | 0.25 | 0.19 | 0.33 |
| total | 4.02 | 3.32 | 4.91 |

The output spectrum of the typical sndr run is doc/sndr_spectrum.png
(`make plots` refreshes it).

![output spectrum](doc/sndr_spectrum.png)

One known limit stands beside the rows: at ss, 1.62 V and 125 C the delay
bench's 5 uA steps are not all settled within the cycle (5 wrong decisions of
24 at ss_cold, 125 C). The pending rows startup_codes and function_hot_low
fail the same way, in the first cycle after a 40 or 80 uA step. All three
come from the diode-connected fan-out, whose input node near 1.0 V settles
slowly after a large step (doc/design_notes.rst, entries 24 to 26;
doc/crossed_corners.rst).

## 3. Use

The sign-off tool `signoff` is required, together with ngspice, Magic,
netgen, KLayout with its Python module (`$PYTHON_EXE`), the sky130A PDK under
`$PDK_ROOT` and Python 3. Only a run whose last line reads SIGNOFF PASS is
signed off. Every row not yet met, and every part of the specification not
yet built, stands in signoff/pending with its reason.

The commands below set up a Python environment in build/venv with the
packages of requirements.txt on first use.

| command | what it does |
|---|---|
| `make layout` | draws the core into build/layout/vf_core.gds |
| `make extract` | extracts the drawn core with Magic (`signoff extract`) and merges its fingers into build/extracted/vf_core.reduced.spice, the netlist that every bench simulates |
| `make spectrum` | full-scale sine at 7/128 of the clock at tt on the extracted core, prints the SNDR and writes build/sndr_spectrum.png |
| `make test` | tests of the measurement code |
| `make power` | supply power of each block on the sndr stimulus at tt, ss_cold and ff_hot, from the block schematics |
| `make offsets` | 100 fixed-seed mismatch samples of the core's static threshold offsets at tt and ss_cold, prints mean and sigma per threshold |
| `make plots` | refreshes the committed plots, doc/sndr_spectrum.png and doc/vf_core_layout.png |
| `make signoff` | `signoff run` on every configuration in signoff/, as CI does (.ci/run) |

## 4. Benches

Each quantizer bench is a plain ngspice deck in benches/ that drives
vf_quantizer as benches/fixture.sp sets out: Norton inputs of 10 kOhm and
0.2 pF returned to vmid, a 0 to vdd clock with 50 ps edges behind 100 Ohm,
40 uA drawn from iref, vmid behind 50 Ohm, and every output loaded by a kit
sky130_fd_sc_hd__inv_2. The Python package measure/ turns the records into
figures.

| bench | stimulus | figures |
|---|---|---|
| function | staircase -40 to +40 uA through every code centre, then -40 and +40 uA, three cycles a level | code_errors, stack voltages (op_*), comparison-node window |
| sndr | full-scale sine at 7/128 of 300 MHz, 8 settling cycles, 128 samples | sndr_db, power_mw |
| thresholds | ramp up from -31 to +31 uA in 0.5 uA steps, then down offset by 0.25 uA | each threshold, error_max_ua, hysteresis_max_ua |
| delay | T_k - 2.5 uA and T_k + 2.5 uA on alternate cycles, input stepped 0.3 ns after the strobe | delay_ns, wrong_decisions |
| margin | as delay, at T_k - 0.25 uA and T_k + 0.25 uA | early_resets, invalid_outputs, reset_margin_ns, decision_max_ns |
| zin | AC into each summing node with the clock high, source admittance removed | zin_max_ohm |
| stability | core built from its blocks, Tian's probe at each booster output and at the CMFB output | phase_margin_deg |
| startup | supply, vmid, iref and clock ramped from zero over 1 us, then +20 and -20 uA | sense_error_mv, code_errors |
| power | as sndr, 128 cycles, on the quantizer built from its block schematics with a supply a block | summing_mw, cmfb_mw, references_mw, comparators_mw, resets_mw, clocks_mw, total_mw (no row) |
| offsets | vf_core alone, comparison nodes held at vmid, input ramped slowly from -50 to +50 uA | t1_ua .. t6_ua, error_max_ua (no row, see doc/matching.rst) |
| zin (vf_core.toml) | benches/zin_core.sp: the extracted core alone with closed resets, as zin | zin_max_ohm |

## 5. Run time

The times below are records, not timed tests, each with the load it was
taken under on this project's 8-core machine.

The whole of .ci/run on a fresh clone of commit ae6827b with an empty HOME
(set-up, tests and `signoff run` on all three configurations) took 14.1 min
of wall time and 89.6 min of CPU time, with nothing else running. Most of it
is the 30 thresholds runs, 128 s each on average (146 s at most) with eight
running at once, then the three start-up runs (2 us of the whole quantizer,
217 s at most) and the three sndr runs (86 s at most). The crossed-corner
configuration took about 1.5 min and vf_core.toml under a minute. The same
run on commit 36545ff, which adds the power bench (run by no row) and
documents, took 14.6 min of wall time and 92.5 min of CPU time, with the same
figures in every row. The run before these, on the extracted netlist as
Magic writes it (613 devices against 115 after layout/reduce.py merges the
fingers), took 56.6 min of wall time and 364 min of CPU time (design notes,
entry 29). `make power` takes about
70 s a corner on one core, and `make offsets` about a minute a corner on two
cores, each with the machine otherwise idle.

## 6. Documents

doc/design_notes.rst keeps the design failures met so far with their causes
and fixes, doc/design_review.rst the review of the plan with the run that
covers each case, doc/matching.rst the threshold offset budget by device
group, and doc/crossed_corners.rst the runs at the crossed corners.
