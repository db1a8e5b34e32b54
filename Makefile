# ----------------------------------------------------------------------------
# Makefile   Build, test and sign off the sram16x16 macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/cosim.mk

.PHONY: all test unit signoff demo tables plots crossings drift clean

all: cosim

# ============================================================================
# Tests
# ============================================================================
test: cosim unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Each configuration whole; the last line of each run is its verdict.
signoff: cosim
	@for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# ============================================================================
# Designer targets
# ============================================================================
demo: cosim
	$(SIGNOFF) sim signoff/sram.toml pattern --corner tt --at dvt_age=0.0

tables:
	$(PYTHON) tools/tables.py build/tables
	cp build/tables/delay.csv build/tables/mismatch.csv doc/tables/

# Outside CI, two cores; results in build/crossings and build/drift
crossings: cosim
	$(PYTHON) tools/crossings.py -j 2

drift: cosim
	$(PYTHON) tools/drift.py -j 2

# after a whole signoff run
plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
