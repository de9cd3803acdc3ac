# ------------------------------------------------------------------------------
# Makefile
# Set-up, tests, spectrum and sign-off of valley-flash
# ------------------------------------------------------------------------------

VENV     := build/venv
PYTHON   := $(VENV)/bin/python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SNDR_RUN := build/signoff/valley_flash.sim.sndr/spec/sndr/tt
OFFSETS  := build/signoff/offsets

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup tools test spectrum offsets signoff clean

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

spectrum: setup
	signoff sim signoff/valley_flash.toml sndr --corner tt
	$(PYTHON) scripts/spectrum.py $(SNDR_RUN)/sndr.txt --vdd 1.8 --png doc/sndr_spectrum.png --title "schematic, tt, 1.8 V, 27 C"

# 100 fixed-seed mismatch samples of the core's static offsets a corner
offsets: setup
	@for corner in tt ss_cold; do \
	  signoff sim signoff/valley_flash.toml offsets --corner $$corner --samples 100 -j 2 \
	    --out $(OFFSETS)/$$corner >/dev/null || exit 1; \
	  $(PYTHON) scripts/offset_stats.py $(OFFSETS)/$$corner/spec --corner $$corner || exit 1; \
	done

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: setup
	@cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
