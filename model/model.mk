# Model records made outside CI

MODEL_OUT ?= build/model_records
RIPPLE_SECONDS ?= 10
RIPPLE_SAMPLE ?= 4
SPECTRUM_SECONDS ?= 4
MODEL_RECORDS = $(PYTHON) scripts/model_records.py

.PHONY: model_records model_ripple model_spectrum model_linearity model_fault

model_records: model_ripple model_spectrum model_linearity model_fault

# Run the model bench once a corner for its parameters
$(MODEL_OUT)/%_params.txt: | cosim layout
	mkdir -p $(MODEL_OUT)
	$(SIGNOFF) sim $(CONFIG) model --corner $* --out $(MODEL_OUT)/$* | tee $(MODEL_OUT)/$*.log
	cp $(MODEL_OUT)/$*/spec/model/$*/model_params.txt $@

# Ripple over seconds at fast_hot from a zero start, with the pair offset of the worst ripple sample
model_ripple: $(MODEL_OUT)/fast_hot_params.txt
	$(MODEL_RECORDS) ripple --params $< --corner fast_hot --held-record doc/records/held_offset.csv \
	    --sample $(RIPPLE_SAMPLE) --seconds $(RIPPLE_SECONDS) --every-ms 100 --out $(MODEL_OUT)/ripple \
	    --output doc/records/model_ripple.csv --command "make model_ripple"

# Long output spectrum and linearity at tt
model_spectrum: $(MODEL_OUT)/tt_params.txt
	$(MODEL_RECORDS) spectrum --params $< --corner tt --seconds $(SPECTRUM_SECONDS) --out $(MODEL_OUT)/spectrum \
	    --output doc/records/model_spectrum.csv --command "make model_spectrum"

model_linearity: $(MODEL_OUT)/tt_params.txt
	$(MODEL_RECORDS) linearity --params $< --corner tt --out $(MODEL_OUT)/linearity \
	    --output doc/records/model_linearity.csv --command "make model_linearity"

# The planted Miller capacitor slip on a copy: the bandwidth row and the model's bandwidth
FAULT_TREE := $(MODEL_OUT)/fault/tree
MISSED := model_fault: signoff sim ended non-zero, as a missed row makes it; the record checks the figures
model_fault: $(MODEL_OUT)/tt_params.txt
	rm -rf $(FAULT_TREE) && mkdir -p $(FAULT_TREE)/build
	cp -r circuits benches scripts model rtl signoff tests $(FAULT_TREE)/
	cp -r build/gds build/cosim $(FAULT_TREE)/build/
	cd $(FAULT_TREE) && patch -p1 < tests/faults/miller_cap_double.patch
	cd $(FAULT_TREE) && ($(SIGNOFF) sim $(CONFIG) model --corner tt --out ../model || echo "$(MISSED)") | tee ../model.log
	cd $(FAULT_TREE) && ($(SIGNOFF) sim $(CONFIG) ac --corner tt --out ../ac || echo "$(MISSED)") | tee ../ac.log
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --out $(MODEL_OUT)/tt_ac | tee $(MODEL_OUT)/tt_ac.log
	$(PYTHON) scripts/fault_record.py --product $(MODEL_OUT)/tt.log $(MODEL_OUT)/tt_ac.log \
	    --fault $(MODEL_OUT)/fault/model.log $(MODEL_OUT)/fault/ac.log \
	    --patch tests/faults/miller_cap_double.patch --output doc/records/model_fault.csv --command "make model_fault"
