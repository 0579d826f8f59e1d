# penbolo build

CELLS := readout_unit column_reference column_comparator readout_tile
BUILD := build
XSCHEM_FLAGS := -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'
PYTHON ?= python3

.PHONY: all netlist rtl bench test main signoff clean

all: netlist rtl bench layout

# netlist the cells, uncommenting the subcircuit header and its continuation lines
netlist: $(CELLS:%=$(BUILD)/xschem/%.spice)

$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(BUILD)/xschem/tmp_$* $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+ /+ /' $(BUILD)/xschem/tmp_$*/$*.spice > $@
	@rm -rf $(BUILD)/xschem/tmp_$*
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# compile search logic for d_cosim
rtl: $(BUILD)/rtl/penbolo_search.vvp

$(BUILD)/rtl/penbolo_search.vvp: rtl/penbolo_search.sv
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -Wall -o $@ $<

# write main bench strobes
bench: $(BUILD)/bench/main_sources.sp

$(BUILD)/bench/main_sources.sp: benches/post/main_sources.py benches/post/schedule.py
	@mkdir -p $(BUILD)/bench
	$(PYTHON) benches/post/main_sources.py $@

# install the test tools, then run the measurement code's tests
test: $(BUILD)/python.stamp
	$(PYTHON) -m pytest -q tests

$(BUILD)/python.stamp: requirements.txt
	@mkdir -p $(BUILD)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# run the whole channel at typical
main: all
	signoff sim signoff/penbolo.toml main --corner tt

signoff: all
	signoff run signoff/penbolo.toml

clean:
	rm -rf $(BUILD)

include layout.mk
include records.mk
include datasheet.mk
include logic.mk
