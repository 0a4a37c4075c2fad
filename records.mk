# Records made outside CI

RECORD_CONFIG := benches/records.toml
RECORDS ?= doc/records
RECORD_OUT ?= build/records
SAMPLES ?= 10
OFFSETS ?= 0,2m,4m,6m,8m,10m
RECORD_JOBS ?= 3
RECORD_RUNS = $(PYTHON) scripts/record_runs.py --config $(RECORD_CONFIG) --corners $(CORNERS) --jobs $(RECORD_JOBS) \
    $(if $(SCHEMATIC),--schematic)

.PHONY: records input_range held_offset offset_dt0 psrr standby

records: input_range held_offset offset_dt0 cmrr psrr standby

# Sweep a DC electrode offset through the chop bench
input_range: cosim layout
	$(RECORD_RUNS) --bench chop --samples 0 --at electrode_offset=$(OFFSETS) \
	    --at-column electrode_offset_mv --at-scale 1e3 \
	    --figures out_cm_mv gain_db ripple_mvpp out_dc_mv offset_uv \
	    --out $(RECORD_OUT)/input_range --record $(RECORDS)/input_range.csv

# Hold the choppers in each phase, then only the load chopper
held_offset: cosim layout
	$(RECORD_RUNS) --bench held_offset --samples $(SAMPLES) \
	    --figures out_offset_a_mv out_offset_b_mv s_offset_a_mv s_offset_b_mv out_cm_a_mv out_cm_b_mv \
	    --worst out_offset_a_mv out_offset_b_mv --fallback-doubtful \
	    --out $(RECORD_OUT)/held_offset --record $(RECORDS)/held_offset.csv
	$(RECORD_RUNS) --bench chload_held --samples $(SAMPLES) \
	    --figures offset_uv out_dc_mv gain_db ripple_mvpp \
	    --worst offset_uv \
	    --out $(RECORD_OUT)/chload_held --record $(RECORDS)/chload_held.csv

# Residual offset at the shortest dead time
offset_dt0: cosim layout
	$(RECORD_RUNS) --bench chop --samples $(SAMPLES) --at dt=0 \
	    --figures offset_uv out_dc_mv gain_db ripple_mvpp \
	    --worst offset_uv \
	    --out $(RECORD_OUT)/offset_dt0 --record $(RECORDS)/offset_dt0.csv

# Supply rejection at 50 Hz, which comes from mismatch
psrr: cosim layout
	$(RECORD_RUNS) --bench psrr --samples 3 \
	    --figures psrr_db gain_db supply_gain_db out_cm_supply_gain_db cpu_s \
	    --out $(RECORD_OUT)/psrr --record $(RECORDS)/psrr.csv

# Supply current with EN low
standby: cosim layout
	$(RECORD_RUNS) --bench standby --samples 0 \
	    --figures standby_na standby_drift_na ibias_na cpu_s \
	    --worst standby_na \
	    --out $(RECORD_OUT)/standby --record $(RECORDS)/standby.csv
