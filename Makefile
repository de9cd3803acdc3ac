# ------------------------------------------------------------------------------
# Makefile
# Set-up, tests, spectrum, layout and sign-off of valley-flash
# ------------------------------------------------------------------------------

VENV           := build/venv
PYTHON         := $(VENV)/bin/python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS        := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SNDR_RUN       := build/signoff/valley_flash.sim.sndr/spec/sndr/tt
SNDR_TITLE     := extracted core, tt, 1.8 V, 27 C
OFFSETS        := build/signoff/offsets
NOISE          := build/signoff/noise
MODEL_RUN      := build/signoff/model
SETTLING       := build/settling
CURVES         := build/curves
LEAD           := build/lead
VMID           := build/vmid
VMID_OHMS      := 25,50,75,100,150
VMID_CAPS      := 3e-10,1e-9
CORNERS        := tt,ss_cold,ff_hot
CM_CURRENTS    := -60,-50,-40,-30,-20,-10,0,10,20,30,40,50,60
SIM            := signoff sim signoff/valley_flash.toml

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup tools test spectrum plots offsets layout extract layout-plot power noise model spectra linearity settling encoder flow signoff clean
.PHONY: lead vmid
.PHONY: curves curves-delay curves-zin curves-summing curves-range curves-transfer

all: test

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
tools:
	@for tool in ngspice signoff python3; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: \$$PDK_ROOT/sky130A" >&2; exit 1; }

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

setup: tools $(VENV)/.done

# ------------------------------------------------------------------------------
# Tests and main job
# ------------------------------------------------------------------------------
test: setup
	$(PYTHON) -m pytest -q tests

spectrum: setup extract
	signoff sim signoff/valley_flash.toml sndr --corner tt
	$(PYTHON) scripts/spectrum.py $(SNDR_RUN)/sndr.txt --vdd 1.8 --png build/sndr_spectrum.png --title "$(SNDR_TITLE)"

# ------------------------------------------------------------------------------
# Committed plots
# ------------------------------------------------------------------------------
plots: spectrum layout-plot
	cp build/sndr_spectrum.png doc/sndr_spectrum.png

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The script takes well under a second, so the GDS is always redrawn.
layout:
	@mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/vf_core.py build/layout/vf_core.gds

# Magic's extraction with the parallel fingers merged, which the benches simulate
extract: setup layout
	signoff extract -D netlist= signoff/vf_core.toml vf_core --to build/extracted/magic
	$(PYTHON) layout/reduce.py build/extracted/magic/vf_core.spice build/extracted/vf_core.reduced.spice

layout-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/vf_core.gds doc/vf_core_layout.png

# 100 fixed-seed mismatch samples of the core's static offsets a corner
offsets: setup extract
	@for corner in tt ss_cold; do \
	  signoff sim signoff/valley_flash.toml offsets --corner $$corner --samples 100 -j 2 \
	    --out $(OFFSETS)/$$corner >/dev/null || exit 1; \
	  $(PYTHON) scripts/offset_stats.py $(OFFSETS)/$$corner/spec --corner $$corner || exit 1; \
	done

# supply power of each block on the sndr stimulus, from the block schematics
power: setup
	signoff sim signoff/valley_flash.toml power --corner tt,ss_cold,ff_hot --schematic -j 3 --out build/signoff/power

# noise estimate at tt: core on the schematic (device names) and the extracted
# layout, comparator terms, and the sndr run that the penalty refers to
noise: setup extract
	signoff sim signoff/valley_flash.toml noise --corner tt --schematic --out $(NOISE)/schematic
	signoff sim signoff/valley_flash.toml noise --corner tt --out $(NOISE)/extracted
	signoff sim signoff/valley_flash.toml noise_comparator sndr --corner tt -j 2 --out $(NOISE)/transient
	$(PYTHON) scripts/noise_table.py $(NOISE)/schematic/spec/noise/tt \
	  $(NOISE)/transient/spec/noise_comparator/tt --extracted $(NOISE)/extracted/spec/noise/tt \
	  --sndr $(NOISE)/transient/spec/sndr/tt/sndr.txt --vdd 1.8

# ------------------------------------------------------------------------------
# Long records on the model
# ------------------------------------------------------------------------------
# The model bench at the three corners gives the model its parameters.
model: setup extract
	signoff sim signoff/valley_flash.toml model --corner tt,ss_cold,ff_hot -j 3 --out $(MODEL_RUN)

spectra: model
	$(PYTHON) scripts/model_records.py spectra --run $(MODEL_RUN) --source "make model" \
	  --table doc/model_spectra.rst --png doc/model_spectra.png

linearity: model
	$(PYTHON) scripts/model_records.py linearity --run $(MODEL_RUN) --source "make model" \
	  --table doc/model_linearity.rst --png doc/model_linearity.png

# Full-scale jumps on the extracted core at the three corners, then the lag
# fit, the model's conversion sweep and the fan-out budget (doc/settling.rst)
settling: model
	$(SIM) settling --corner $(CORNERS) -j 2 --out $(SETTLING)
	$(PYTHON) scripts/settling_budget.py --steps $(SETTLING)/spec/settling --model $(MODEL_RUN) \
	  --corners $(CORNERS) --work $(SETTLING)/model

# ------------------------------------------------------------------------------
# Encoder
# ------------------------------------------------------------------------------
# testbenches in Icarus, and the OpenROAD flow into build/flow
encoder:
	python3 scripts/encoder_bench.py

flow:
	python3 scripts/encoder_flow.py

# ------------------------------------------------------------------------------
# Datasheet curves
# ------------------------------------------------------------------------------
# Each target runs its benches two at a time, then writes its figure to doc/
# and prints its table, so run these targets without make -j. A bench that
# fails still leaves the others' runs, and the script then names the failed
# or missing run and exits non-zero.
curves: curves-delay curves-zin curves-summing curves-range curves-transfer

curves-delay: setup extract
	-$(SIM) delay_overdrive --corner tt -j 2 --out $(CURVES)/delay_typical
	-$(SIM) delay_overdrive --corner $(CORNERS) --at temp=-40,125 -j 2 --out $(CURVES)/delay_ends
	$(PYTHON) scripts/curve_delay.py $(CURVES)/delay_typical/spec $(CURVES)/delay_ends/spec \
	  --runs 7 --png doc/curve_delay.png

curves-zin: setup extract
	-$(SIM) zin_sweep --corner $(CORNERS) -j 2 --out $(CURVES)/zin
	-$(SIM) zin_sweep --corner $(CORNERS) --at temp=-40,125 -j 2 --out $(CURVES)/zin_ends
	$(PYTHON) scripts/curve_zin.py $(CURVES)/zin/spec $(CURVES)/zin_ends/spec \
	  --runs 7 --png doc/curve_zin.png

curves-summing: setup extract
	-$(SIM) summing_cm --corner $(CORNERS) -j 2 --out $(CURVES)/summing
	$(PYTHON) scripts/curve_summing.py $(CURVES)/summing/spec --runs 3 --png doc/curve_summing_cm.png

curves-range: setup extract
	-$(SIM) cm_range --corner tt --at icm=$(CM_CURRENTS) -j 2 --out $(CURVES)/range_tt
	-$(SIM) cm_range --corner ss_cold --at icm=$(CM_CURRENTS) -j 2 --out $(CURVES)/range_ss_cold
	$(PYTHON) scripts/curve_cm_range.py $(CURVES)/range_tt/spec $(CURVES)/range_ss_cold/spec \
	  --runs 26 --png doc/curve_cm_range.png

curves-transfer: setup extract
	-$(SIM) thresholds --corner tt --samples 0 -j 2 --out $(CURVES)/transfer_nominal
	-$(SIM) thresholds --corner tt --samples 10 -j 2 --out $(CURVES)/transfer_samples
	$(PYTHON) scripts/curve_transfer.py $(CURVES)/transfer_nominal/spec \
	  $(CURVES)/transfer_samples/spec --runs 11 --png doc/curve_transfer.png

# ------------------------------------------------------------------------------
# Datasheet figures
# ------------------------------------------------------------------------------
# Like the curve targets, these run two at a time and fail in their script when
# a run is missing, so run them without make -j.

# sampling lead at T4 (+-5 uA steps) and at T1 and T6 (full-scale steps)
lead: setup extract
	-$(SIM) sampling --corner tt --out $(LEAD)/t4_typical
	-$(SIM) sampling_outer --corner tt --at side=-1,1 -j 2 --out $(LEAD)/outer_typical
	-$(SIM) sampling --corner $(CORNERS) --at temp=-40,125 -j 2 --out $(LEAD)/t4_ends
	-$(SIM) sampling_outer --corner $(CORNERS) --at side=-1,1 --at temp=-40,125 -j 2 \
	  --out $(LEAD)/outer_ends
	$(PYTHON) scripts/lead_table.py --t4 $(LEAD)/t4_typical/spec $(LEAD)/t4_ends/spec \
	  --outer $(LEAD)/outer_typical/spec $(LEAD)/outer_ends/spec --runs 7 14

# charge and bounce at the vmid pin behind 25 to 150 Ohm, and behind 1 kOhm
# decoupled
vmid: setup extract
	-$(SIM) vmid --corner $(CORNERS) --at rsource=$(VMID_OHMS) -j 2 --out $(VMID)/resistance
	-$(SIM) vmid --corner $(CORNERS) --at rsource=1000 --at cdec=$(VMID_CAPS) -j 2 \
	  --out $(VMID)/decoupling
	$(PYTHON) scripts/vmid_table.py $(VMID)/resistance/spec $(VMID)/decoupling/spec --runs 21

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: setup extract
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
