# ==============================================================================
# Makefile  Builds, tests and signs off the Loustak driver
# ==============================================================================

PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all patterns tables test eye signoff pending ci clean

all: patterns test

# ------------------------------------------------------------------------------
# Generated inputs
# ------------------------------------------------------------------------------
patterns:
	$(PYTHON) -m loustak.pattern

tables:
	$(PYTHON) -m loustak.tables build/tables

# ------------------------------------------------------------------------------
# Tests and runs
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

eye:
	signoff sim signoff/loustak.toml eye --corner tt
	$(PYTHON) -m loustak.figures eye build/signoff/loustak.sim.eye/spec/eye/tt doc/figures/eye_tt.png

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@cat signoff/pending

ci: patterns test signoff pending

clean:
	rm -rf build
