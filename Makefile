# ==============================================================================
# Makefile  Builds, tests and signs off the Loustak driver
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all patterns tables model test eye prbs15 crossings release_sweep gds layout_figure signoff pending ci clean

all: patterns model test

# ------------------------------------------------------------------------------
# Generated inputs
# ------------------------------------------------------------------------------
patterns:
	$(PYTHON) -m loustak.pattern

tables:
	$(PYTHON) -m loustak.tables build/tables

# ------------------------------------------------------------------------------
# Verilog-A model
# ------------------------------------------------------------------------------
model: build/loustak.osdi

build/loustak.osdi: model/loustak.va
	@mkdir -p build
	openvaf model/loustak.va -o $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# The drawing needs gdstk and the klayout module in one interpreter: a virtual
# environment made from $(PYTHON_EXE) with --system-site-packages.
LAYOUT_PYTHON ?= build/venv/bin/python

gds:
	$(LAYOUT_PYTHON) layout/output_core.py --schematic cells/output_core.spice --output build/gds/output_core.gds

layout_figure: gds
	$(LAYOUT_PYTHON) layout/render.py build/gds/output_core.gds doc/figures/output_core_layout.png

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# signoff sim exits 1 whenever a row misses, so the plot is drawn as long as
# the run left its waveforms. A run that never finished leaves none, because
# signoff empties the folder first.
EYE_RUN := build/signoff/eye_tt

eye:
	signoff sim signoff/loustak.toml eye --corner tt --samples 0 --out $(EYE_RUN) || test -f $(EYE_RUN)/spec/eye/tt/eye.raw
	$(PYTHON) -m loustak.figures eye $(EYE_RUN)/spec/eye/tt doc/figures/eye_tt.png

# The model bench at each corner fits the parameters that the PRBS15 eye and
# the ripple runs take. It exits 1 where a row misses or the transistors' eye
# is closed, so the eyes are drawn wherever the fit left its parameters.
MODEL_CORNERS := tt ff_cold ss_hot ss_cold
PRBS15_RUNS   := $(addprefix prbs15_,$(MODEL_CORNERS))

.PHONY: $(PRBS15_RUNS)
prbs15: $(PRBS15_RUNS)

$(PRBS15_RUNS): prbs15_%: model
	@mkdir -p build/model doc/figures
	@signoff sim signoff/loustak.toml model --corner $* --samples 0 --out build/model/$* > build/model/$*.log 2>&1; \
	if [ -f build/model/$*/spec/model/$*/model.params ]; then \
	    $(PYTHON) -m loustak.model prbs15 build/model/$*/spec/model/$*/model.params doc/figures/model_prbs15_$*.png $* \
	        > build/model/prbs15_$*.txt; status=$$?; cat build/model/prbs15_$*.txt; exit $$status; \
	else \
	    echo "$*: no model parameters, see build/model/$*.log" | tee build/model/prbs15_$*.txt; \
	fi

# ------------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ------------------------------------------------------------------------------
CROSSING_BENCHES := input_buffer converter stack
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_cold_fast_passives
TYPICAL_CORNERS  := tt_hot_high,tt_hot,tt_low,tt_cold_low

crossings:
	@mkdir -p build/crossings && rm -f build/crossings/results.txt
	@for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) --samples 0 -j 3 --out build/crossings/$$bench \
	        | grep "^$$bench " >> build/crossings/results.txt || echo "$$bench: no figures" >> build/crossings/results.txt; \
	done
	signoff sim benches/crossings.toml input_buffer --corner tt --samples 0 --at vcm=0.8,1.0 -j 2 --out build/crossings/common_mode \
	    | grep "^input_buffer " >> build/crossings/results.txt || echo "input_buffer common mode: no figures" >> build/crossings/results.txt
	signoff sim benches/crossings.toml eye --corner $(TYPICAL_CORNERS) --samples 0 -j 4 --out build/crossings/typical_eye \
	    | grep "^eye " >> build/crossings/results.txt || echo "eye at typical process: no figures" >> build/crossings/results.txt
	@cat build/crossings/results.txt

RELEASE_CORNERS ?= tt,ff_cold
RELEASE_PHASES := $(shell seq -s, 0 2e-12 100e-12)

release_sweep:
	@mkdir -p build/release
	signoff sim benches/crossings.toml release_sweep --corner $(RELEASE_CORNERS) --samples 0 --at phase=$(RELEASE_PHASES) \
	    --out build/release/$(RELEASE_CORNERS) | tee build/release/results_$(RELEASE_CORNERS).txt

# All rates at all corners in one call. signoff sim exits 1 at a run that
# failed, so its status is dropped here and the table is made from what it
# printed, which fails wherever a run gave no figures.
RATE_BENCHES := rate_10g rate_8g rate_6g25 rate_5g
RATE_CORNERS := tt,ss_hot,ss_cold,ff_cold

.PHONY: rate_sweep
rate_sweep:
	@mkdir -p build/rates
	signoff sim benches/crossings.toml $(RATE_BENCHES) --corner $(RATE_CORNERS) --samples 0 -j 4 --out build/rates/sweep \
	    | tee build/rates/printed.txt
	$(PYTHON) -m loustak.rates build/rates/printed.txt --corners $(RATE_CORNERS) --benches $(RATE_BENCHES) \
	    --output build/rates/table.rst

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

ci: patterns model test signoff pending

# ------------------------------------------------------------------------------
# Datasheet figures
# ------------------------------------------------------------------------------
# The figures are drawn from the waveforms of the sign-off run that gives the
# results table, never from runs of their own.
SIGNOFF_RUN ?= build/signoff/loustak/spec

.PHONY: figures
figures:
	@mkdir -p doc/figures
	$(PYTHON) -m loustak.figures eye         $(SIGNOFF_RUN)/eye/tt  doc/figures/eye_tt.png
	$(PYTHON) -m loustak.figures eye_worst   $(SIGNOFF_RUN)/eye     doc/figures/eye_worst.png
	$(PYTHON) -m loustak.figures stress_edge $(SIGNOFF_RUN)/eye/tt  doc/figures/stress_edge.png
	$(PYTHON) -m loustak.figures powerup     $(SIGNOFF_RUN)/powerup doc/figures/powerup.png
	$(PYTHON) -m loustak.figures ripple      $(SIGNOFF_RUN)/ripple  doc/figures/ripple.png

clean:
	rm -rf build
