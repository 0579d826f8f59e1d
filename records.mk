# penbolo records outside CI

RECORD_JOBS ?= 2
# more signoff sim options for the records, such as --schematic while a layout is redrawn
RECORD_FLAGS ?=
RECORDS := $(BUILD)/records

CROSSING_CORNERS := ss_cold_low_rc,ff_hot_low_supply,ss_hot_low_supply,ff_cold_high_rc

.PHONY: crossings charge-samples-100 mismatch-corners drift-crossings model-records

# run each block's shortest bench once at the crossings of the ranges
crossings: all
	signoff sim benches/crossings.toml charge range column swing suppression comparator \
		--corner $(CROSSING_CORNERS) --samples 0 $(RECORD_FLAGS) -j $(RECORD_JOBS) --out $(RECORDS)/crossings

# run the charge bench on 100 mismatch samples at typical
charge-samples-100: all
	signoff sim signoff/penbolo.toml charge --corner tt --samples 100 -j $(RECORD_JOBS) \
		--out $(RECORDS)/charge-samples-100

# Run the charge and residual benches on 10 mismatch samples at the slow and fast corners.
# Both run even when the first misses a row, and the target then fails.
mismatch-corners: all
	status=0; \
	signoff sim signoff/penbolo.toml charge --corner ss_cold,ff_hot --samples 10 -j $(RECORD_JOBS) \
		--out $(RECORDS)/mismatch-corners-charge || status=1; \
	signoff sim signoff/penbolo.toml residual --corner ss_cold,ff_hot --samples 10 -j $(RECORD_JOBS) \
		--out $(RECORDS)/mismatch-corners-residual || status=1; \
	exit $$status

# Run the residual bench, whose drift_pct the drift row judges, on 10 mismatch samples at each
# crossing of the ranges.
drift-crossings: all
	signoff sim benches/crossings.toml residual --corner $(CROSSING_CORNERS) --samples 10 \
		-j $(RECORD_JOBS) $(RECORD_FLAGS) --out $(RECORDS)/drift-crossings

# Fit the model at each corner with the model bench, then search every bias from 130 to 270 nA
# in 1 nA steps and take the transfer from 0 to 5 nA on the model: doc/records/model_*.csv. The
# three fitted parameter files become the logic bench's cases, tests/cases/model_params_*.txt.
model-records: all
	signoff sim signoff/penbolo.toml model --corner tt,ss_cold,ff_hot --samples 0 -j $(RECORD_JOBS) \
		--out $(RECORDS)/model-fit
	$(PYTHON) model/search_records.py $(RECORDS)/model-fit doc/records
	for corner in tt ss_cold ff_hot; do \
		cp $(RECORDS)/model-fit/spec/model/$$corner/model_params.txt tests/cases/model_params_$$corner.txt; \
	done
