# Phase generator for d_cosim

COSIM_DIR := build/cosim
COSIM_SO := $(COSIM_DIR)/phase_gen_cosim.so
COSIM_SOURCES := rtl/phase_gen.sv rtl/phase_gen_cosim.sv
NGSPICE ?= ngspice
NGSPICE_SHIM ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)
COSIM_VERILATOR_FLAGS := -Wall --x-assign unique --x-initial unique --top-module phase_gen_cosim +incdir+$(abspath rtl)

.PHONY: cosim
cosim: $(COSIM_SO)

# Build the shim from ngspice's own source with one change: the context takes
# d_cosim's sim_args (for +verilator+rand+reset+2 and +verilator+seed+N) before
# the model is made, and lives as long as the model. The stock shim ignores
# sim_args, so every register would start at zero.
$(COSIM_DIR)/shim/verilator_shim.cpp: $(NGSPICE_SHIM)/verilator_shim.cpp rtl/cosim.mk
	@echo "cosim: patching the Verilator shim from $(NGSPICE_SHIM)"
	rm -rf $(COSIM_DIR)/shim
	mkdir -p $(COSIM_DIR)/shim
	cp -r $(NGSPICE_SHIM)/ngspice $(NGSPICE_SHIM)/verilator_main.cpp $(COSIM_DIR)/shim/
	sed -e 's|^\( *\)const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};|\1std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};\n\1if (pinfo->sim_argc) contextp->commandArgs(static_cast<int>(pinfo->sim_argc), const_cast<const char **>(pinfo->sim_argv));|' \
	    -e 's|^\( *\)pinfo->handle = topp;|\1pinfo->handle = topp;\n\1contextp.release();|' \
	    $< > $@.tmp
	grep -q 'contextp->commandArgs' $@.tmp && grep -q 'contextp.release()' $@.tmp
	mv $@.tmp $@

# Verilate through vlnggen, which names its output after the first .v argument
$(COSIM_SO): $(COSIM_SOURCES) $(COSIM_DIR)/shim/verilator_shim.cpp
	@echo "cosim: building $@ with vlnggen"
	rm -rf $(COSIM_DIR)/phase_gen_cosim_obj_dir $@
	printf '`include "%s"\n' $(notdir $(COSIM_SOURCES)) > $(COSIM_DIR)/phase_gen_cosim.v
	printf 'set sourcepath = ( %s $$sourcepath )\n' $(abspath $(COSIM_DIR)/shim) > $(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- $(COSIM_VERILATOR_FLAGS) phase_gen_cosim.v > vlnggen.log 2>&1 \
	    || { tail -30 vlnggen.log; exit 1; }
	grep -q 'shim/verilator_shim.cpp' $(COSIM_DIR)/vlnggen.log || { echo "cosim: vlnggen did not use the patched shim"; exit 1; }
	test -f $@ || { tail -30 $(COSIM_DIR)/vlnggen.log; exit 1; }
	@echo "cosim: $@ ready"
