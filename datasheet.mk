# penbolo datasheet runs and plots

DATASHEET_JOBS ?= 2
DATASHEET_RUNS := $(BUILD)/records/datasheet
DATASHEET_CORNERS := tt,ss_cold,ff_hot

.PHONY: datasheet-runs datasheet-plots

# Run one bench into its own folder, then write record.txt beside its results with the
# command, the commit and the tracked files changed from it, the netlist and the time. The
# sim empties its folder first, so the record is written after it. A missed row or a failed
# sim fails the target at the end, once every run has been made.
# $(1) folder name, $(2) bench and options, $(3) extracted or schematic
define datasheet_run
	commit=$$(git describe --always --dirty --abbrev=7) || exit 1; \
	changed=$$(git diff --name-only HEAD | tr '\n' ' '); \
	command="signoff sim signoff/penbolo.toml $(2) -j $(DATASHEET_JOBS) --out $(DATASHEET_RUNS)/$(1)"; \
	echo "datasheet: $$command"; \
	start=$$(date +%s); \
	$$command > $(DATASHEET_RUNS)/$(1).log 2>&1; result=$$?; \
	tail -n 3 $(DATASHEET_RUNS)/$(1).log; \
	mkdir -p $(DATASHEET_RUNS)/$(1); \
	mv $(DATASHEET_RUNS)/$(1).log $(DATASHEET_RUNS)/$(1)/sim.log; \
	{ echo "command $$command"; echo "commit $$commit"; echo "changed $$changed"; echo "netlist $(3)"; \
	  echo "seconds $$(( $$(date +%s) - start ))"; echo "status $$result"; } > $(DATASHEET_RUNS)/$(1)/record.txt; \
	echo "datasheet: $(1) took $$(( $$(date +%s) - start )) s, exit status $$result"; \
	[ $$result = 0 ] || status=1;
endef

# Record the runs behind the datasheet's plots and parameters, on the extracted unit and
# on the schematic, at the three corners (charge: ten mismatch samples at tt). Power and
# noise run on the extracted unit alone, for the datasheet's tables. The residual runs apply
# the code that the search finds on the model, fitted in the same run.
datasheet-runs: all
	@mkdir -p $(DATASHEET_RUNS)
	@status=0; \
	$(call datasheet_run,suppression-extracted,suppression --corner $(DATASHEET_CORNERS) --samples 0,extracted) \
	$(call datasheet_run,suppression-schematic,suppression --corner $(DATASHEET_CORNERS) --samples 0 --schematic,schematic) \
	$(call datasheet_run,swing-extracted,swing --corner $(DATASHEET_CORNERS) --samples 0,extracted) \
	$(call datasheet_run,swing-schematic,swing --corner $(DATASHEET_CORNERS) --samples 0 --schematic,schematic) \
	$(call datasheet_run,charge-extracted,charge --corner tt --samples 10,extracted) \
	$(call datasheet_run,charge-schematic,charge --corner tt --samples 10 --schematic,schematic) \
	$(call datasheet_run,power-extracted,power --corner $(DATASHEET_CORNERS) --samples 0,extracted) \
	$(call datasheet_run,noise-extracted,noise --corner $(DATASHEET_CORNERS) --samples 0,extracted) \
	$(call datasheet_run,residual-extracted,residual --corner $(DATASHEET_CORNERS) --samples 0,extracted) \
	$(call datasheet_run,residual-schematic,residual --corner $(DATASHEET_CORNERS) --samples 0 --schematic,schematic) \
	exit $$status

# install matplotlib for the plot script
$(BUILD)/plots.stamp: plots/requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r plots/requirements.txt
	@touch $@

# draw the datasheet's plots from the recorded runs
datasheet-plots: $(BUILD)/plots.stamp
	$(PYTHON) plots/datasheet.py $(DATASHEET_RUNS) doc/plots
