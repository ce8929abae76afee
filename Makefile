# ----------------------------------------------------------------------------
# Makefile : build, benches, tests and sign-off of Illico-DAC
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
BENCH   ?= wake
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
WAKE    := build/wake/spec/wake/tt/wake.txt

CROSSINGS        := crossings/illico_dac.toml
CROSSING_CORNERS := slow_3v6 fast_3v0 ss_hot ff_cold sf_cold fs_cold sf_hot fs_hot ss_bcs ff_wcs
CROSSING_BENCHES := function wake linearity loop supplies

.PHONY: all build layout rules setup wake sim crossings wake-boost wake-codes bias-turn-on nulling records model-records datasheet test signoff check clean

all: build

# ------------------------------------------------------------------- build --

build: build/wake_seq build/model/illico_dac.osdi layout

build/wake_seq: rtl/wake_seq.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

build/model/illico_dac.osdi: model/illico_dac.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------ layout --

# The drawn buffer and its plot; the GDS stays under build/
layout:
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON) -m layout.buffer

# LU.b and wide-metal spacing of the drawn buffer
rules: layout
	$(PYTHON) -m layout.rule_check build/gds/buffer.gds --top buffer

# ------------------------------------------------------------------ design --

# Python packages that the measurements and the layout import
setup:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

# Main job: the wake at typical through the sequencer, with its plot
wake: setup build
	signoff sim records/illico_dac.toml wake --corner tt --out build/wake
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

# ----------------------------------------------------------------- records --

# Runs outside CI whose results the datasheet and the design notes quote.
# Each writes under build/records; the small tables in doc/records are
# generated from them and committed with the run that made them.
RECORDS        := build/records
BOOST_SWEEP    := --at code=0,128,255 --at boost_cycles=0,1,2 --at t_request=0.99u,1.01u
CODE_SWEEP     := --at code=0,1,8,32,64,96,128,192,255
BIAS_TAU_SWEEP := --at bias_tau=0.1u,0.3u,1u,2u,3u --at code=0,128,255 --at t_request=0.99u,1.01u
RAMP_SWEEP     := --at bias_scale=0.05,0.1,0.2,0.3,0.5,0.75,1
BIAS_SWEEP     := --at code=0 --at bias_scale=0.05,0.1,0.2,0.3,0.5,0.75,1
FIXED_RZ       := -D buffer=$(RECORDS)/buffer_fixed_rz.spice
comma          := ,
empty          :=
space          := $(empty) $(empty)

# Wake at codes 0, 128 and 255, boost_cycles 0, 1 and 2 and both request
# phases, at the three corners and the ten crossings; READY must come at
# least one clock period after the settled output. The sequencer bench's
# macro settles at the slowest of these wakes plus one clock period. Rows
# that the runs miss are left to the table.
wake-boost: build
	rm -rf $(RECORDS)/wake_boost
	mkdir -p $(RECORDS)/wake_boost doc/records
	signoff sim records/illico_dac.toml wake --corner tt,slow,fast $(BOOST_SWEEP) -j 3 \
	    --out $(RECORDS)/wake_boost/corners > $(RECORDS)/wake_boost/corners.log 2>&1
	signoff sim $(CROSSINGS) wake --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) $(BOOST_SWEEP) -j 3 \
	    --out $(RECORDS)/wake_boost/crossings > $(RECORDS)/wake_boost/crossings.log 2>&1 \
	    || echo "wake-boost: rows missed at the crossings, see $(RECORDS)/wake_boost/crossings.log"
	$(PYTHON) -m measure.wake_boost doc/records/wake_boost.csv \
	    $(RECORDS)/wake_boost/corners $(RECORDS)/wake_boost/crossings
	$(PYTHON) -m measure.seq_macro

# Wake at nine codes from 0 to 255, boost_cycles 2, at the three corners
# and the ten crossings, against the wake, overshoot and READY targets
wake-codes: build
	rm -rf $(RECORDS)/wake_codes
	mkdir -p $(RECORDS)/wake_codes doc/records
	signoff sim records/illico_dac.toml wake --corner tt,slow,fast $(CODE_SWEEP) -j 3 \
	    --out $(RECORDS)/wake_codes/corners > $(RECORDS)/wake_codes/corners.log 2>&1
	signoff sim $(CROSSINGS) wake --corner $(subst $(space),$(comma),$(CROSSING_CORNERS)) $(CODE_SWEEP) -j 3 \
	    --out $(RECORDS)/wake_codes/crossings > $(RECORDS)/wake_codes/crossings.log 2>&1 \
	    || echo "wake-codes: rows missed at the crossings, see $(RECORDS)/wake_codes/crossings.log"
	$(PYTHON) -m measure.wake_codes doc/records/wake_codes.csv \
	    $(RECORDS)/wake_codes/corners $(RECORDS)/wake_codes/crossings

# READY's output error against the turn-on time constant of the core's
# bias source, at tt and slow, codes 0, 128 and 255 and both request phases
bias-turn-on: build
	rm -rf $(RECORDS)/bias_turn_on
	mkdir -p doc/records
	signoff sim records/illico_dac.toml wake --corner tt,slow $(BIAS_TAU_SWEEP) -j 5 \
	    --out $(RECORDS)/bias_turn_on > $(RECORDS)/bias_turn_on.log 2>&1 \
	    || echo "rows missed at some turn-on times: see $(RECORDS)/bias_turn_on.log"
	$(PYTHON) -m measure.bias_turn_on doc/records/bias_turn_on.csv $(RECORDS)/bias_turn_on

# Mz's resistance against 1/gm5 with the bias frozen along its ramp and at
# the boost, with the replica and with a fixed rppd of Mz's settled value
nulling: build
	rm -rf $(RECORDS)/nulling
	mkdir -p $(RECORDS)/nulling doc/records
	$(PYTHON) -m measure.fixed_rz cells/buffer.spice $(RECORDS)/buffer_fixed_rz.spice
	for variant in replica fixed; do \
	    option=$$( [ $$variant = fixed ] && echo "$(FIXED_RZ)" ); \
	    signoff sim records/illico_dac.toml nulling --corner tt,slow,fast $(RAMP_SWEEP) -j 3 --schematic $$option \
	        --out $(RECORDS)/nulling/$$variant/ramp > $(RECORDS)/nulling/$$variant.log 2>&1 || exit 1; \
	    signoff sim records/illico_dac.toml nulling --corner tt,slow,fast --at bias_scale=1 --at boost=1 -j 3 \
	        --schematic $$option --out $(RECORDS)/nulling/$$variant/boost >> $(RECORDS)/nulling/$$variant.log 2>&1 || exit 1; \
	done
	$(PYTHON) -m measure.nulling doc/records/nulling.csv doc/plots/ds_nulling_track.png \
	    $(RECORDS)/nulling/replica $(RECORDS)/nulling/fixed

# Curves of the datasheet: wake, step, loop gain, supplies, VOUT's decay, linearity with its
# samples, and the phase margin against bias with the replica-driven Mz
# and with a fixed rppd of Mz's settled value at tt
records: build
	rm -rf $(RECORDS)/curves
	mkdir -p $(RECORDS)/curves
	signoff sim records/illico_dac.toml wake --corner tt,slow,fast -j 3 --out $(RECORDS)/curves/wake
	signoff sim signoff/illico_dac.toml step --corner tt,slow,fast -j 3 --out $(RECORDS)/curves/step
	signoff sim signoff/illico_dac.toml loop --corner tt --at code=0,255 --at bias_scale=1 -j 2 --out $(RECORDS)/curves/loop
	signoff sim signoff/illico_dac.toml linearity --corner tt -j 3 --out $(RECORDS)/curves/linearity
	signoff sim signoff/illico_dac.toml supply --corner tt,slow,fast -j 3 --out $(RECORDS)/curves/supply \
	    || echo "supply: rows missed, the reference pins' row among them"
	signoff sim signoff/illico_dac.toml supplies --corner tt --at case=1,2,3,4 -j 3 --out $(RECORDS)/curves/supplies
	$(PYTHON) -m measure.fixed_rz cells/buffer.spice $(RECORDS)/buffer_fixed_rz.spice
	signoff sim records/illico_dac.toml loop --corner tt,slow,fast $(BIAS_SWEEP) -j 3 --schematic \
	    --out $(RECORDS)/curves/pm_replica
	signoff sim records/illico_dac.toml loop --corner tt,slow,fast $(BIAS_SWEEP) -j 3 --schematic $(FIXED_RZ) \
	    --out $(RECORDS)/curves/pm_fixed
	signoff sim records/illico_dac.toml wake --corner slow --schematic --out $(RECORDS)/curves/wake_replica
	signoff sim records/illico_dac.toml wake --corner slow --schematic $(FIXED_RZ) --out $(RECORDS)/curves/wake_fixed
	echo "# Run: make records at commit $$(git rev-parse --short HEAD)" > $(RECORDS)/curves/run.txt

# The model's wake at every code, and the average supply current of a DAC
# woken for each sample, fitted at tt on the extracted buffer
model-records: build
	rm -rf $(RECORDS)/model_codes $(RECORDS)/model_duty
	mkdir -p $(RECORDS) doc/records
	signoff sim records/illico_dac.toml model_codes --corner tt --out $(RECORDS)/model_codes
	signoff sim records/illico_dac.toml model_duty --corner tt --out $(RECORDS)/model_duty
	cp $(RECORDS)/model_codes/spec/model_codes/tt/model_codes.csv doc/records/model_wake_codes.csv
	cp $(RECORDS)/model_duty/spec/model_duty/tt/model_duty.csv doc/records/model_duty.csv

# --------------------------------------------------------------- datasheet --

# Curves and tables of doc/datasheet.md from the records above and the last
# sign-off run under build/signoff (make signoff), which RUN names, e.g.
# make datasheet RUN=".ci/run on a clean clone at commit 1234abc"
datasheet:
	$(PYTHON) -m doc.datasheet --values build/signoff --records $(RECORDS)/curves \
	    --run "$(or $(RUN),$(error give RUN, the run that made build/signoff))"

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

check: setup build test rules signoff

clean:
	rm -rf build
