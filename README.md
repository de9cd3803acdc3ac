# valley-flash

valley-flash is a fully differential 7-level current-mode adder-quantizer for
the loop of a feed-forward continuous-time sigma-delta modulator, on SKY130 at
300 MS/s, 1.62 to 1.98 V and -40 to 125 C. It sums the feed-forward currents
and the direct-path DAC current at two low-impedance summing nodes and
quantizes them there, with no voltage-mode summing amplifier, resistor ladder
or preamplifier. One LSB is 10 uA differential, the thresholds sit at +-5,
+-15 and +-25 uA, and full scale is a 35 uA differential peak.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the design,
its pins and operating conditions, every result with the run that made it,
the timing that a loop designer needs, the real-number model, the encoder and
the known limits. This page covers building and checking the project.

## 1. Results

Every figure below comes from the whole sign-off run of .ci/run on a fresh
clone of commit e0d5bca with an empty HOME (`signoff run` on the three
configurations in signoff/), except stability, which was run again with
`signoff sim` on commit f58c11c after the block schematics were written as
the fingers that the core draws (same corners and temperatures). The core is
its extracted layout, and the comparators, resets and clock buffer are
schematics. The datasheet gives every row with its corner and temperature.

| row | limit | worst figure | from | status |
|---|---|---|---|---|
| sndr | at least 16 dB | 18.27 dB (ff_hot), 18.32 dB at tt | extracted core | met |
| thresholds, 10 mismatch samples a corner | at most 3 uA | 6.625 uA (ss_cold, sample 4) among 25 samples; in 5 more an outer threshold lies at or beyond the end of the bench's +-31 uA ramp | extracted core | not met, pending |
| delay | at most 1.4 ns | 0.753 ns (ss_cold, 125 C) | extracted core | met |
| zin | at most 100 Ohm | 78.4 Ohm (ss_cold, 125 C) | extracted core | met |
| power | at most 5.5 mW | 4.13 mW (tt) | extracted core | met |
| function, function_typical | 0 codes | 0 codes | extracted core | met |
| stability | at least 45 deg | 52.4 deg (ff_hot, 125 C) | schematic of the loops' blocks | met |
| model_agreement | at most 1.5 dB | 0.35 dB (ss_cold) | model against extracted core | met |
| encoder_bench, encoder_reset | 0 | 0, 0 | RTL in Icarus | met |
| encoder_setup, encoder_hold | at least 0 ns | 0.403 ns, 0.159 ns | routed encoder | met |
| encoder_routing | 0 markers | 0 | routed encoder | met |
| vf_core DRC, LVS, zin | 0, match, at most 100 Ohm | 0, match, 78.4 Ohm | drawn and extracted core | met |
| model_thresholds (project) | at most 3 uA | 0.5 uA | model | met |
| startup_codes (project) | 0 codes | 0 codes | extracted core | met |
| wrong_decisions (project) | 0 decisions | 0 | extracted core | met |
| crossed corners, function | 0 codes | 0 codes | extracted core | met |

## 2. Use

On a fresh clone, these two commands set up and run the project:

```
make spectrum
make test
```

`make spectrum` creates the Python environment in build/venv from
requirements.txt, draws and extracts the core, runs the full-scale sine at 7/128
of the clock at tt on the extracted core, prints the SNDR and writes
build/sndr_spectrum.png. `make test` runs the tests of the measurement code,
the model bench and the encoder scripts.

The sign-off tool `signoff` is required, together with ngspice, Magic,
netgen, KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`), the sky130A PDK
under `$PDK_ROOT` and Python 3. Only a run whose last line reads SIGNOFF PASS is
signed off. Every row not yet met, and every part of the specification not
yet built, stands in signoff/pending with its reason.

The other targets are listed below, and those that need the Python environment
create it on first use.

| command | what it does |
|---|---|
| `make layout` | draws the core into build/layout/vf_core.gds |
| `make extract` | extracts the drawn core with Magic (`signoff extract`) and merges its fingers into build/extracted/vf_core.reduced.spice, the netlist that every bench simulates |
| `make power` | supply power of each block on the sndr stimulus at tt, ss_cold and ff_hot, from the block schematics |
| `make offsets` | 100 fixed-seed mismatch samples of the core's static threshold offsets at tt and ss_cold, prints mean and sigma per threshold |
| `make plots` | refreshes the committed plots, doc/sndr_spectrum.png and doc/vf_core_layout.png |
| `make model` | the model bench at tt, ss_cold and ff_hot into build/signoff/model |
| `make spectra` | 8192-point spectra on the model at the three corners, doc/model_spectra.rst and .png |
| `make linearity` | slow ramp on the model at the three corners, DNL and INL, doc/model_linearity.rst and .png |
| `make settling` | full-scale jumps on the extracted core at the three corners, the model's lag fitted to them and swept on the function staircase, and the fan-out's settling budget (doc/settling.rst) |
| `make noise` | noise estimate at tt from .noise, the tables of doc/noise.rst |
| `make encoder` | the encoder's self-checking testbench and reset test in Icarus |
| `make flow` | the encoder through OpenROAD-flow-scripts on sky130hd, slack and routing markers |
| `make curves` | the characterisation curves of doc/curves.rst (delay against overdrive, impedance, summing-node common mode, common-mode current range, transfer under mismatch), about 30 min on two cores; run without -j |
| `make lead` | sampling lead of +-5 uA steps about T4 and of full-scale steps toward T1 and T6 at tt and at tt, ss_cold and ff_hot at -40 C and 125 C, prints the table of doc/datasheet.rst, section 5.1; run without -j |
| `make vmid` | charge and bounce at the vmid pin on the full-scale sine at tt, ss_cold and ff_hot, with source resistances of 25 to 150 Ohm and with 1 kOhm decoupled by 0.3 and 1 nF, prints the table of the datasheet's pin section; run without -j |
| `make signoff` | `signoff run` on every configuration in signoff/, as CI does (.ci/run) |

## 3. Benches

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
| sampling | steps from T4 - 5 uA to T4 + 5 uA and back at 0.6 to 2.25 ns before the edge | sampling_lead_ns (run by the model bench and by `make lead`) |
| sampling_outer | three-cycle steps from -35 uA to T6 + 5 uA (side = 1) or from +35 uA to T1 - 5 uA (side = -1), passing the threshold 1.5 to 6.4 ns before the edge | sampling_lead_t6_ns or sampling_lead_t1_ns (no row, `make lead`) |
| vmid | as sndr, 8 settling and 16 recorded cycles, with the vmid source resistance (rsource) and decoupling (cdec) as parameters | charge into the pin each half cycle and each edge's pulse, bounce after each edge, bounce left at the next edge (no row, `make vmid`) |
| model_thresholds | ramp up from -45 to +45 uA in 2 uA steps, then down offset by 1 uA | thresholds (run by the model bench) |
| settling | -40 uA, +40 uA from 0.3 ns after edge 3 and -40 uA from 0.3 ns after edge 8 | rise_fraction, fall_fraction, fold and fan-out input lags (no row, see doc/settling.rst) |
| model | command bench (model/bench.py): model_thresholds, sndr, sampling, delay and zin on the transistors, then the model in Icarus on the sndr and thresholds stimuli | sndr_error_db, threshold_error_max_ua, model_sndr_db, transistor_sndr_db, each parameter |
| encoder | command bench (scripts/encoder_bench.py): benches/vf_encoder_tb.sv around the model and benches/vf_encoder_reset_tb.sv in Icarus | failures, unknown_outputs |
| flow | command bench (scripts/encoder_flow.py): OpenROAD-flow-scripts on the encoder, then OpenSTA on the routed design at the slow and fast corners with a 5 % derate | setup_slack_ns, hold_slack_ns, route_violations |
| noise, noise_comparator | .noise of the core and of the comparator's input pair, a short transient for the node gain | tables of doc/noise.rst (no row) |
| delay_overdrive, zin_sweep, summing_cm, cm_range | the curves of doc/curves.rst | (no row) |
| zin (vf_core.toml) | benches/zin_core.sp: the extracted core alone with closed resets, as zin | zin_max_ohm |

## 4. Run time

The times below are records, not timed tests, each with the load it was
taken under on this project's 8-core machine.

The whole of .ci/run on a fresh clone with an empty HOME, timed with
`/usr/bin/time -v` and with nothing else running on the machine, took
30.6 min of wall time and 183.7 min of CPU time (user) on commit 506a3d8,
and 24.7 min and 144.9 min on 472c240. The two commits run the same work;
only documents and signoff/pending differ. The faster run meets the aims of
30 min of wall time and 150 min of CPU time and the slower misses both, so
the aims are not met on every run. A 2-core machine as fast as the slower
run would need about 95 min, within the 120 min that CI allows, and one as
slow as the run on e0d5bca (45.7 min and 280.7 min, the same core and
benches) about 140 min. The runs on bf99321 and 7789fa3, the core before the
two trims, took 43.0 min and 266.5 min, and 41.6 min and 264.2 min. The
thresholds row's 30 runs remain the largest part (design notes, entry 46).

The run on commit 11ff7b6, with the earlier 1.26/0.36 um fan-out devices,
took 62.6 min of wall time and 371.3 min of CPU time on the same machine,
also with nothing else running, and the run on ee579ee (documents only)
64.8 min and 375.2 min. The work of each run did not grow between those runs
and the one on 7789fa3: the decks are the same but for the fan-out devices,
and the run on 11ff7b6 had the same planted faults. How much of the
difference comes from the circuit and how much from the machine was not
measured. On commit 75136e9 the same run took 25.8 min of wall time, and on
cd65d91 24.1 min and 140.5 min of CPU time, both with nothing else running.

Before the model, the encoder and its flow, the run took 14.1 min of wall
time and 89.6 min of CPU time (commit ae6827b), and before layout/reduce.py
merged the extracted fingers (613 devices against 115) it took 56.6 min
(design notes, entry 29). `make power` takes about 70 s a corner on one core
and `make offsets` about a minute a corner on two cores, with the machine
otherwise idle. `make spectra` and `make linearity` take about 6 min each with
their model bench, and `make curves` about 30 min on two cores, both with
other work sharing the machine. The runs of `make lead` on commit 7789fa3
took about 13 min with up to nine simulations at once on the machine, each
full-scale run about 4 min with the sweep from 2.5 to 6.4 ns, and the six
runs at -40 C with the sweep from 1.5 ns about 11 min three at a time beside
other runs. Those of `make vmid` took about 20 min on two cores.

## 5. Documents

doc/datasheet.rst is the datasheet. doc/design_notes.rst keeps the design
failures met so far with their causes and fixes, doc/design_review.rst the
review of the plan with the run that covers each case, doc/matching.rst the
threshold offset budget by device group, and doc/crossed_corners.rst the runs
at the crossed corners. doc/curves.rst holds the characterisation curves,
doc/noise.rst the noise estimate, doc/model_spectra.rst and
doc/model_linearity.rst the long records on the model, and doc/settling.rst
the settling budget of the fan-out.
