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
transconductance raised by the booster gain. A PMOS fold source and an lvt
folded cascode pass the summed current into a wide-swing cascode 1:1 fan-out
mirror, which copies it onto six comparison pairs and a common-mode sense
node. Each pair also receives PMOS reference units (5 uA each, mirrored from
the 40 uA bench reference), integrates the difference during the low clock
phase, and is decided by a StrongARM comparator with an SR latch on the rising
edge. The pair's reset switches close once its comparator reports done, or at
a backup delay, and open on the falling edge. A common-mode loop holds the
fan-out current at I_M = 47.5 uA through the bias sinks of both summing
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

The blocks are one SPICE subcircuit each, in cells/.

| cell | contents |
|---|---|
| vf_summing | common-gate stage, Gm booster, bias sink with trim, fold source, folded cascode (one side) |
| vf_cmfb | common-mode error amplifier with its compensation capacitor |
| vf_fanout | wide-swing cascode mirror, six comparison outputs and one sense output (one side) |
| vf_references | master, unit sources with dummies, bias generation |
| vf_comparator | StrongARM comparator, NAND SR latch, done output |
| vf_reset | reset switches, done or backup timing, antiparallel pair clamp |
| vf_clocks | clock input buffer and strobe driver |
| vf_core | both summing stages, CMFB, both fan-outs, references |
| vf_quantizer | core, comparators, resets, clocks and estimated wire loads |

## 2. Results

Every figure below comes from the schematic (no layout is drawn yet), in
ngspice with the kit's models, junction areas on every device and the
estimated wire loads of vf_quantizer.sp. All but the nominal threshold error
were made by the whole sign-off run `signoff run signoff/valley_flash.toml`
at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C) and ff_hot (ff, 1.98 V,
125 C), the delay, zin and stability rows at -40 C and 125 C on each corner.
The table gives the worst figure of each row and where it fell.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| sndr | at least 16 dB | 18.61 dB | tt | met |
| thresholds (10 mismatch samples a corner) | at most 3 uA | beyond 3.5 uA in 20 of 30 samples | every corner | not met, pending |
| thresholds, nominal (`signoff sim signoff/valley_flash.toml thresholds --corner tt --samples 0`) | at most 3 uA | 0.875 uA | tt | met without mismatch |
| delay | at most 1.4 ns | 0.863 ns | ss_cold, 125 C | met |
| delay, stretch | at most 1.0 ns | 0.863 ns | ss_cold, 125 C | met |
| zin | at most 100 Ohm | 82.4 Ohm | ff_hot, 125 C | met |
| zin, stretch | at most 50 Ohm | 82.4 Ohm | ff_hot, 125 C | missed |
| power | at most 5.5 mW | 3.75 mW | tt | met |
| function_typical | 0 codes | 0 codes | tt | met |
| function | 0 codes | 0 codes | every corner | met |
| stability | at least 45 deg | 50.5 deg | ff_hot, -40 C | met |
| q_window_low (project row) | at least 0 V | 0.026 V | ss_cold | met |
| q_window_high (project row) | at least 0 V | 0.028 V | ss_cold | met |
| model_agreement | at most 1.5 dB | not built | | pending |
| encoder_bench, encoder_reset | 0 | not built | | pending |
| encoder_setup, encoder_hold | at least 0 ns | not built | | pending |
| encoder_routing | 0 markers | not built | | pending |

The output spectrum of the typical sndr run, written by `make spectrum`, is
doc/sndr_spectrum.png.

![output spectrum](doc/sndr_spectrum.png)

## 3. Use

The sign-off tool `signoff` is required, together with ngspice, the sky130A
PDK under `$PDK_ROOT` and Python 3. Only a run whose last line reads
SIGNOFF PASS is signed off. Every row not yet met, and every part of the
specification not yet built, stands in signoff/pending with its reason.

The two commands below do all the set-up on a fresh machine (a Python
environment in build/venv with the packages of requirements.txt).

| command | what it does |
|---|---|
| `make spectrum` | full-scale sine at 7/128 of the clock at the typical corner, prints the SNDR and writes build/sndr_spectrum.png |
| `make test` | tests of the measurement code |
| `make offsets` | 100 fixed-seed mismatch samples of the core's static threshold offsets at tt and ss_cold, prints mean and sigma per threshold |

`make signoff` runs `signoff run` on every configuration in signoff/, as CI
does (.ci/run).

## 4. Benches

Each bench is a plain ngspice deck in benches/ that drives vf_quantizer as
benches/fixture.sp sets out: Norton inputs of 10 kOhm and 0.2 pF returned to
vmid, a 0 to vdd clock with 50 ps edges behind 100 Ohm, 40 uA drawn from
iref, vmid behind 50 Ohm, and every output loaded by a kit
sky130_fd_sc_hd__inv_2. The Python package measure/ turns the records into
figures.

| bench | stimulus | figures |
|---|---|---|
| function | staircase -40 to +40 uA through every code centre, then -40 and +40 uA, three cycles a level | code_errors, stack voltages (op_*), comparison-node window |
| sndr | full-scale sine at 7/128 of 300 MHz, 8 settling cycles, 128 samples | sndr_db, power_mw |
| thresholds | ramp up from -28.5 to +28.5 uA in 0.5 uA steps, then down offset by 0.25 uA | each threshold, error_max_ua, hysteresis_max_ua |
| delay | T_k - 2.5 uA and T_k + 2.5 uA on alternate cycles, input stepped 0.3 ns after the strobe | delay_ns, wrong_decisions |
| zin | AC into each summing node with the clock high, source admittance removed | zin_max_ohm |
| stability | Tian's probe at each booster output and at the CMFB output | phase_margin_deg |
| offsets | vf_core alone, comparison nodes held at vmid, input ramped slowly from -50 to +50 uA | t1_ua .. t6_ua, error_max_ua (no row, see doc/matching.rst) |

## 5. Run time

The times below were taken on this project's 8-core machine and are records,
not timed tests. One 136-cycle sndr transient at tt took 3 min 55 s of CPU
time on one core in `make spectrum` (the plan's budget is 3.5 min), of which
about 12 s is the kit's model set-up. The whole of .ci/run on a fresh clone
with an empty HOME (set-up, tests and `signoff run`) took 29.1 min of wall
time and 214 min of CPU time, most of it the 30 thresholds runs of 6 to 8 min
each.

## 6. Documents

doc/design_notes.rst keeps the design failures met so far with their causes
and fixes, doc/design_review.rst the review of the plan with the run that
covers each case, and doc/matching.rst the threshold offset budget by device
group.
