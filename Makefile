# leyden-chop front end

PYTHON ?= /usr/bin/python3

# Let a failing command inside a pipe to tee fail its recipe
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
SIGNOFF ?= signoff
CONFIG := signoff/frontend.toml
CORNERS := tt slow_cold fast_hot

.PHONY: all deps test chop logic reset flow signoff cmrr cap_array layout crossings offset100 offset_sensitivity coupling plots clean

all: cosim

include rtl/cosim.mk
include records.mk
include model/model.mk

# Install the distribution's packages that the jobs, tests and plots use, when they are missing
APT_PACKAGES := make g++ patch python3 python3-numpy python3-pytest python3-matplotlib iverilog
TOOLS := signoff ngspice verilator magic netgen klayout iverilog
SUDO := $(if $(filter 0,$(shell id -u)),,sudo)

deps:
	@missing=""; \
	for package in $(APT_PACKAGES); do \
	    dpkg -s $$package > /dev/null 2>&1 || missing="$$missing $$package"; \
	done; \
	if [ -n "$$missing" ]; then \
	    echo "deps: installing$$missing"; \
	    $(SUDO) apt-get update -qq && DEBIAN_FRONTEND=noninteractive $(SUDO) apt-get install -y -qq $$missing > /dev/null \
	        || { echo "deps: apt-get could not install$$missing"; exit 1; }; \
	fi
	@for tool in $(TOOLS); do \
	    command -v $$tool > /dev/null || { echo "deps: $$tool is missing, see the README's Tools"; exit 1; }; \
	done
	@echo "deps: all present"

# Run the main job: chop bench at the typical corner
chop: deps cosim layout
	$(SIGNOFF) sim $(CONFIG) chop --corner tt

# Run the project's tests
test: deps cosim
	$(PYTHON) -m pytest -v tests

# Redraw the datasheet's plots from the last sign-off run and the model's spectrum record
plots: deps layout
	$(PYTHON) scripts/plot_datasheet.py --spectrum $(MODEL_OUT)/spectrum/spectrum_density.txt
	$(PYTHON) scripts/plot_layout.py

# Run the phase generator's own benches: around the model, reset in Icarus, and through the flow
logic: deps
	bash scripts/logic_bench.sh

reset: deps
	bash scripts/reset_bench.sh

flow: deps
	bash flow/run.sh

# Sign off every configuration
signoff: cosim layout
	$(SIGNOFF) run $(CONFIG)

# Draw the core in Magic, one GDS a block under build/gds
DRAWN := chopper_in chopper_fb chopper_out cap_array first_stage
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/gds/%.gds) build/gds/core.gds

# The core reads its five blocks' GDS and wires them
build/gds/core.gds: $(DRAWN:%=build/gds/%.gds)

# Magic goes on after a Tcl error and exits 0, so its log is read for one
build/gds/%.gds: layout/%.tcl $(filter-out layout/core.tcl,$(wildcard layout/*.tcl))
	@echo "layout: drawing $*"
	mkdir -p build/gds
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $<) > $*.log 2>&1 < /dev/null \
	    || { tail -30 $*.log; exit 1; }
	! grep -q "^Error" build/gds/$*.log || { tail -30 build/gds/$*.log; echo "layout: $* stopped on an error"; exit 1; }
	test -s $@ || { tail -30 build/gds/$*.log; echo "layout: $@ was not written"; exit 1; }

# Regenerate the capacitor array netlist
cap_array:
	$(PYTHON) scripts/gen_cap_array.py --output circuits/cap_array.spice --placement layout/cap_array_units.tcl

# Record common-mode rejection at every corner
cmrr: cosim layout
	$(PYTHON) scripts/cmrr_run.py --config $(CONFIG) --corners $(CORNERS) --samples 3 --record doc/records/cmrr.csv

# Run each block's shortest bench at the crossings of the supply, temperature and process ranges
JOBS ?= 8
crossings: cosim layout
	$(SIGNOFF) sim benches/crossings.toml chopper_in chopper_fb chopper_out array stage pseudo core phases \
	    -j $(JOBS) --out build/crossings | tee build/crossings.log
	$(PYTHON) scripts/record_table.py build/crossings --command "make crossings" --output doc/records/crossings.md

# Record the residual offset of 100 fixed-seed mismatch samples at tt, DT = 3
offset100: cosim layout
	$(SIGNOFF) sim $(CONFIG) chop --corner tt --samples 100 -j $(JOBS) --out build/offset100 | tee build/offset100.log
	$(PYTHON) scripts/offset_record.py build/offset100 --command "make offset100" --output doc/records/offset100.csv

# Refer each device group's threshold mismatch to the residual offset, at tt on the schematic
offset_sensitivity: cosim
	$(SIGNOFF) sim $(CONFIG) chop --corner tt --schematic --samples 0 -j 1 --out build/sensitivity/nominal
	$(PYTHON) scripts/offset_sensitivity.py build/sensitivity/nominal/spec/chop/tt --out build/sensitivity/runs \
	    --jobs $(JOBS) | tee build/sensitivity/table.txt

# Record the extracted coupling of every net of the core onto every chopper clock
coupling: layout
	$(SIGNOFF) extract signoff/core.toml
	$(PYTHON) scripts/clock_coupling.py build/extracted/core.spice --output doc/records/clock_coupling.txt

clean:
	rm -rf build
