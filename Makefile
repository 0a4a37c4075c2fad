# leyden-chop front end

PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CONFIG := signoff/frontend.toml
CORNERS := tt slow_cold fast_hot

.PHONY: all test chop signoff cmrr cap_array clean

all: cosim

include rtl/cosim.mk

# Run the main job: chop bench at the typical corner
chop: cosim
	$(SIGNOFF) sim $(CONFIG) chop --corner tt

# Run the project's tests
test: cosim
	$(PYTHON) -m pytest -v tests

# Sign off every configuration
signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# Regenerate the capacitor array netlist
cap_array:
	$(PYTHON) scripts/gen_cap_array.py --output circuits/cap_array.spice

# Record common-mode rejection at every corner
cmrr: cosim
	$(PYTHON) scripts/cmrr_run.py --config $(CONFIG) --corners $(CORNERS) --samples 3 --record doc/records/cmrr.csv

clean:
	rm -rf build
