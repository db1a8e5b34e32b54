# ----------------------------------------------------------------------------
# Makefile   Build, test and sign off the sram16x16 macro
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/cosim.mk

.PHONY: all deps test unit signoff gds gates gates-commit layout-plot demo tables plots trim_benefit powerup_margin crossings drift vmin_pattern pattern_40mhz tpw model_check model_cases clean

all: cosim gds gates

# ============================================================================
# Layout
# ============================================================================
gds: build/gds/row16.gds

build/gds/row16.gds: layout/row16.py | deps
	$(PYTHON) layout/row16.py --out $@

# Pictures of the drawn row for the documents, from KLayout in batch mode
layout-plot: build/gds/row16.gds
	klayout -zz -r tools/layout_plot.py -rd gds=build/gds/row16.gds -rd out=doc/plots/row16_layout.png

# Python packages of the benches and tests, installed where missing
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest, gdstk, matplotlib" 2>/dev/null \
	    || $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# ============================================================================
# Controller on kit cells
# ============================================================================
# The stock flow's synthesis of level_ctrl, written as a subcircuit of kit
# cells. The committed copy in cells/ must equal the built one, which
# signoff checks; gates-commit refreshes it.
GATES_NETLIST := build/gates/results/sky130hd/level_ctrl/base/1_2_yosys.v

gates: build/gates/level_ctrl_gates.spice

$(GATES_NETLIST): rtl/level_ctrl.sv flow/config.mk flow/constraint.sdc flow/run.sh
	rm -rf build/gates/results build/gates/logs build/gates/objects build/gates/reports
	mkdir -p build/gates
	flow/run.sh build/gates synth > build/gates/flow.log 2>&1 || { tail -n 40 build/gates/flow.log; exit 1; }

build/gates/level_ctrl_gates.spice: $(GATES_NETLIST) tools/gates_spice.py
	$(PYTHON) tools/gates_spice.py $< --out $@

gates-commit: gates
	cp build/gates/level_ctrl_gates.spice cells/level_ctrl_gates.spice

# ============================================================================
# Tests
# ============================================================================
test: deps cosim gds gates unit signoff

unit: deps
	$(PYTHON) -m pytest -q tests

# Each configuration whole; the line after each verdict gives the run's CPU
# time, summed over every process it started, and its largest process, and a
# last line the CPU of all configurations together against the budget. A
# whole-macro run holds 3.3 GB, so at most six run at once, and no more than
# the machine has cores.
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n < 6 ? n : 6 )))

signoff: deps cosim gds gates
	@mkdir -p build
	@rm -f build/signoff_cpu.txt
	@for config in $(CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    rm -f build/signoff_time.txt; \
	    /usr/bin/time -o build/signoff_time.txt -f "%U %S %M" \
	        $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config; \
	    status=$$?; \
	    tail -n 1 build/signoff_time.txt | awk -v config=$$config \
	        'NF == 3 { printf "cpu %s: %.0f s (user %.0f, system %.0f), largest process %.2f GB\n", \
	                   config, $$1 + $$2, $$1, $$2, $$3 / 1048576; ok = 1 } END { exit !ok }' || exit 1; \
	    tail -n 1 build/signoff_time.txt | awk '{ print $$1 + $$2 }' >> build/signoff_cpu.txt; \
	    [ $$status -eq 0 ] || exit 1; \
	done
	@awk '{ s += $$1; n++ } END { if (n == 0) exit 1; \
	    printf "cpu whole sign-off: %.0f s over %d configurations (budget 11000 s)\n", s, n }' \
	    build/signoff_cpu.txt

# ============================================================================
# Designer targets
# ============================================================================
demo: deps cosim gds
	$(SIGNOFF) sim signoff/sram.toml pattern --corner tt --at dvt_age=0.0

tables:
	$(PYTHON) tools/tables.py build/tables
	cp build/tables/delay.csv build/tables/mismatch.csv doc/tables/

# hs_snm at sf, 50 mV, 200 samples: core at code 7, then at the replica's
# pick less the guard step
trim_benefit: deps cosim
	$(SIGNOFF) sim signoff/sram.toml hs_snm --corner sf --at dvt_age=0.05 --at force_code=7 --out build/trim/forced
	$(SIGNOFF) sim signoff/sram.toml hs_snm --corner sf --at dvt_age=0.05 --out build/trim/picked
	$(PYTHON) tools/trim_benefit.py build/trim/forced/spec/values.csv build/trim/picked/spec/values.csv

# hs_snm at sf, 50 mV, 200 samples, each replica cell aged for the value it
# holds after a 1 us supply ramp (the hs_snm bench's power-up mode); the
# printed mean and sigma are the rows hs_snm_mean_sf and hs_snm_sigma_sf
powerup_margin: deps
	$(SIGNOFF) sim signoff/sram.toml hs_snm --corner sf --at dvt_age=0.05 --at powerup_age=1 --out build/powerup_margin

# Outside CI, two cores; results in build/crossings and build/drift
crossings: deps cosim gds
	$(PYTHON) tools/crossings.py -j 2

drift: deps cosim
	$(PYTHON) tools/drift.py -j 2

# Pattern at tt, 50 mV, at the model's lowest supply and 0.1 V below it, two
# cores; runs in build/stress, record in doc/stress.md
vmin_pattern: deps cosim gds
	@mkdir -p build/stress
	$(call stress_run,tt_1v112,tt,--at vdd=1.112) & \
	$(call stress_run,tt_1v012,tt,--at vdd=1.012) & \
	wait
	$(PYTHON) tools/stress.py --target vmin_pattern

# Pattern at 40 MHz (25 ns clock) at ss and sf, 50 mV, two cores; runs in
# build/stress, record in doc/stress.md
pattern_40mhz: deps cosim gds
	@mkdir -p build/stress
	$(call stress_run,ss_25ns,ss,--at period_ns=25) & \
	$(call stress_run,sf_25ns,sf,--at period_ns=25) & \
	wait
	$(PYTHON) tools/stress.py --target pattern_40mhz

# One pattern run at a 50 mV shift into build/stress/NAME: the commit, the
# command, its output and its exit status go to build/stress/NAME.log.
stress_sim = $(SIGNOFF) sim signoff/sram.toml pattern --corner $(2) --at dvt_age=0.05 $(3) --out build/stress/$(1)
stress_run = { echo "commit $$(git rev-parse --short HEAD)"; echo "$(stress_sim)"; \
	$(stress_sim); echo "exit $$?"; } > build/stress/$(1).log 2>&1

# ============================================================================
# Two-phase write
# ============================================================================
# Outside CI, two runs at a time, each on one core; runs in build/tpw, record
# in doc/tpw.md. Every run takes the 50 mV shift. A run that fails is kept
# and recorded, so the record is written whatever the runs gave.
# The longest runs go first, so that the two slots stay busy.
TPW_CELL_RUNS  := phase2_1v4 phase2_1v95 wm_ss wm_fs held_1v4 held_1v95 band_1v4 band_1v95 \
                  start_tt start_ss start_ff start_fs start_sf sweep_1v4 sweep_1v95
TPW_MACRO_RUNS := hammer_1v4 hammer_1v95 pattern_fs power_tt pattern_tt pattern_tt_tpw \
                  low_1v012_tpw low_0v912 low_0v912_tpw

tpw: deps cosim gds
	@mkdir -p build/tpw
	@$(MAKE) --no-print-directory -j 2 $(TPW_MACRO_RUNS:%=tpw-run-%) $(TPW_CELL_RUNS:%=tpw-run-%)
	$(PYTHON) tools/tpw_record.py

# Held mode: the half-selected cell at full level, its 0-side line held at
# bl_v, at sf 85 C. The row's code is not used there.
TPW_SF          := --corner sf --at temp=85 --at dvt_age=0.05
TPW_SWEEP_1V4   := 0,0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4
TPW_SWEEP_1V95  := 0,0.1,0.2,0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8,1.9,1.95
tpw_sweep_1v4   = tpw $(TPW_SF) --at vdd=1.4 --at bl_v=$(TPW_SWEEP_1V4) --samples 0
tpw_sweep_1v95  = tpw $(TPW_SF) --at vdd=1.95 --at bl_v=$(TPW_SWEEP_1V95) --samples 0
tpw_held_1v4    = tpw $(TPW_SF) --at vdd=1.4 --at bl_v=0.4 --samples 200
tpw_held_1v95   = tpw $(TPW_SF) --at vdd=1.95 --at bl_v=0.4 --samples 200
tpw_band_1v4    = tpw $(TPW_SF) --at vdd=1.4 --at bl_v=0.6,0.8 --samples 40
tpw_band_1v95   = tpw $(TPW_SF) --at vdd=1.95 --at bl_v=0.8,1.0 --samples 40

# Trip mode: phase I on the drawn row to the timing columns' trip. The
# 1.95 V run is the CI row's own setting.
TPW_START       := --at vdd=1.4,1.95 --at temp=0,85 --at code=0,6 --at dvt_age=0.05 --samples 0
tpw_phase2_1v4  = tpw $(TPW_SF) --at vdd=1.4 --at code=6 --samples 200
tpw_phase2_1v95 = tpw $(TPW_SF) --at vdd=1.95 --at code=6 --samples 200
tpw_start_tt    = tpw --corner tt $(TPW_START)
tpw_start_ss    = tpw --corner ss $(TPW_START)
tpw_start_ff    = tpw --corner ff $(TPW_START)
tpw_start_fs    = tpw --corner fs $(TPW_START)
tpw_start_sf    = tpw --corner sf $(TPW_START)

# Write margin at code 0 and at full level, the same samples
tpw_wm_ss       = wm --corner ss --at dvt_age=0.05 --samples 200
tpw_wm_fs       = wm --corner fs --at vdd=1.4 --at temp=0 --at dvt_age=0.05 --samples 200

# Macro runs with TPW = 1. They need the TPW pin in sram16x16 and in the
# pattern and power benches, and fail until those are in place.
tpw_hammer_1v4  = pattern --corner sf --at dvt_age=0.05 --at tpw=1 --at hammer=1
tpw_hammer_1v95 = pattern --corner sf --at vdd=1.95 --at temp=85 --at dvt_age=0.05 --at tpw=1 --at hammer=1
tpw_pattern_fs  = pattern --corner fs --at dvt_age=0.05 --at tpw=1
tpw_power_tt    = power --corner tt --at dvt_age=0.05 --at tpw=1

# The checkerboard at tt in both modes, and below the specification's supply
tpw_pattern_tt     = pattern --corner tt --at dvt_age=0.05
tpw_pattern_tt_tpw = pattern --corner tt --at dvt_age=0.05 --at tpw=1
tpw_low_1v012_tpw  = pattern --corner tt --at vdd=1.012 --at dvt_age=0.05 --at tpw=1
tpw_low_0v912      = pattern --corner tt --at vdd=0.912 --at dvt_age=0.05
tpw_low_0v912_tpw  = pattern --corner tt --at vdd=0.912 --at dvt_age=0.05 --at tpw=1

# One run into build/tpw/NAME: the commit, the command, its output and its
# exit status go to build/tpw/NAME.log.
tpw_sim = $(SIGNOFF) sim signoff/sram.toml $(tpw_$(1)) -j 1 --out build/tpw/$(1)
tpw_run = { echo "commit $$(git rev-parse --short HEAD)"; echo "$(tpw_sim)"; \
	$(tpw_sim); echo "exit $$?"; } > build/tpw/$(1).log 2>&1

tpw-run-%:
	@mkdir -p build/tpw
	$(call tpw_run,$*)

# Model against 1,000 transistor samples: hs_snm at sf, wm at ss, three
# cores; writes doc/model_check.md
model_check: deps cosim
	$(PYTHON) tools/model_check.py -j 3


# The model bench's kept sessions at tt and sf, which the model's tests read
model_cases: deps
	for corner in tt sf; do \
	    $(SIGNOFF) sim signoff/sram.toml model --corner $$corner --out build/model_cases/$$corner && \
	    cp build/model_cases/$$corner/spec/model/$$corner/model_data.json tests/cases/model_$$corner.json || exit 1; \
	done

# after a whole signoff run
plots: deps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null \
	    || $(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
