# ----------------------------------------------------------------------------
# Makefile   Build, test and sign off the sram16x16 macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/cosim.mk

.PHONY: all test unit signoff demo tables plots clean

all: cosim

# ============================================================================
# Tests
# ============================================================================
test: cosim unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# Each configuration whole; the line after each verdict gives the run's CPU
# time, summed over every process it started, and its largest process. A
# whole-macro run holds 3.3 GB, so at most six run at once, and no more than
# the machine has cores.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))

signoff: cosim
	@mkdir -p build
	@for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    rm -f build/signoff_time.txt; \
	    /usr/bin/time -o build/signoff_time.txt -f "%U %S %M" \
	        $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config; \
	    status=$$?; \
	    tail -n 1 build/signoff_time.txt | awk -v config=$$config \
	        'NF == 3 { printf "cpu %s: %.0f s (user %.0f, system %.0f), largest process %.2f GB\n", \
	                   config, $$1 + $$2, $$1, $$2, $$3 / 1048576; ok = 1 } END { exit !ok }' || exit 1; \
	    [ $$status -eq 0 ] || exit 1; \
	done

# ============================================================================
# Designer targets
# ============================================================================
demo: cosim
	$(SIGNOFF) sim signoff/sram.toml pattern --corner tt --at dvt_age=0.0

tables:
	$(PYTHON) tools/tables.py build/tables
	cp build/tables/delay.csv build/tables/mismatch.csv doc/tables/

# after a whole signoff run
plots:
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
