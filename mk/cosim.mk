# ----------------------------------------------------------------------------
# cosim.mk   d_cosim library of the level-search controller
# ----------------------------------------------------------------------------

NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)
COSIM_DIR       := build/cosim
COSIM_WORK      := $(COSIM_DIR)/work
COSIM_RTL       := rtl/level_ctrl_cosim.sv rtl/level_ctrl.sv
COSIM_FLAGS     := --x-initial unique --top-module level_ctrl_cosim -j 4

.PHONY: cosim

cosim: $(COSIM_DIR)/level_ctrl.so

# Shim from the ngspice install
# The stock shim frees its Verilator context on return and never reads
# sim_args, so the flops could not be seeded. The copy keeps the context and
# hands sim_args to it as plusargs. vlnggen takes the shim from ./src first.
$(COSIM_WORK)/src/verilator_shim.cpp: $(NGSPICE_SCRIPTS)/src/verilator_shim.cpp mk/cosim.mk
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)/src
	cp -r $(NGSPICE_SCRIPTS)/src/ngspice $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(COSIM_WORK)/src/
	sed -e 's|const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};|VerilatedContext *contextp{new VerilatedContext};\n    contextp->commandArgs(pinfo->sim_argc, const_cast<const char **>(pinfo->sim_argv));|' \
	    -e 's|new Vlng{contextp.get()}|new Vlng{contextp}|' $< > $@.new
	grep -q 'commandArgs' $@.new && grep -q 'new Vlng{contextp}' $@.new
	mv $@.new $@

# Verilated library
# vlnggen names its output after the first source ending in .v, so the
# wrapper is linked under that name.
$(COSIM_DIR)/level_ctrl.so: $(COSIM_RTL) $(COSIM_WORK)/src/verilator_shim.cpp
	rm -rf $(COSIM_WORK)/level_ctrl_obj_dir $(COSIM_WORK)/level_ctrl.so $@
	ln -sf ../../../rtl/level_ctrl_cosim.sv $(COSIM_WORK)/level_ctrl.v
	cd $(COSIM_WORK) && ngspice vlnggen -- $(COSIM_FLAGS) level_ctrl.v ../../../rtl/level_ctrl.sv > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	test -f $(COSIM_WORK)/level_ctrl.so || { cat $(COSIM_WORK)/vlnggen.log; exit 1; }
	cp $(COSIM_WORK)/level_ctrl.so $@.new && mv $@.new $@
