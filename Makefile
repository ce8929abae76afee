# ----------------------------------------------------------------------------
# Makefile : build, benches, tests and sign-off of Illico-DAC
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
BENCH   ?= wake
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WAKE    := build/signoff/illico_dac.sim.wake/spec/wake/tt/wake.txt

CROSSINGS        := crossings/illico_dac.toml
CROSSING_CORNERS := slow_3v6 fast_3v0 ss_hot ff_cold sf_cold fs_cold ss_bcs ff_wcs
CROSSING_BENCHES := function wake linearity loop

.PHONY: all build layout rules wake sim crossings test signoff check clean

all: build

# ------------------------------------------------------------------- build --

build: build/wake_seq layout

build/wake_seq: rtl/wake_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------ layout --

# The drawn buffer and its plot; the GDS stays under build/
layout:
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON) -m layout.buffer

# LU.b and wide-metal spacing of the drawn buffer
rules: layout
	$(PYTHON) -m layout.rule_check build/gds/buffer.gds --top buffer

# ------------------------------------------------------------------ design --

# Main job: the wake at typical through the sequencer, with its plot
wake: build
	signoff sim signoff/illico_dac.toml wake --corner tt
	$(PYTHON) -m measure.plot_wake $(WAKE) doc/plots/wake_tt.png "Wake at tt (extracted buffer, code 128)"

# One bench at one corner, e.g. make sim BENCH=loop CORNER=slow
sim: build
	signoff sim signoff/illico_dac.toml $(BENCH) --corner $(CORNER)

# --------------------------------------------------------------- crossings --

# Each block's shortest bench at every crossing corner, outside CI, three
# runs at a time. A run that fails is left for the table, whose script then
# exits non-zero.
crossings: build
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do for bench in $(CROSSING_BENCHES); do \
	    echo $$corner $$bench; \
	done; done | xargs -P 3 -L 1 sh -c \
	    'signoff sim $(CROSSINGS) $$1 --corner $$0 -j 1 --out build/crossings/$$0.$$1 \
	        > build/crossings/$$0.$$1.log 2>&1; echo $$? > build/crossings/$$0.$$1.rc'
	$(PYTHON) -m measure.crossings build/crossings

# ------------------------------------------------------------------- tests --

test:
	$(PYTHON) -m pytest -q tests

# Only a last line of SIGNOFF PASS is signed off; OPEN means that every
# failure stands in signoff/pending, which is printed below.
signoff: build
	@for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    signoff run $$config > $$log 2>&1; \
	    cat $$log; \
	    tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "$$config: not signed off or open"; exit 1; }; \
	done
	@echo; echo "== signoff/pending =="; cat signoff/pending

check: build test rules signoff

clean:
	rm -rf build
