# readout unit layout

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png coupling

# draw the unit into an emptied folder, since Magic loads a stale cell of the same name
layout:
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/readout_unit.tcl > magic.log 2>&1 < /dev/null
	@if grep -E '^Error|error parsing|invalid command' $(BUILD)/layout/magic.log; then echo "layout: the Magic script failed"; exit 1; fi
	@test -s $(BUILD)/layout/readout_unit.mag || { echo "layout: readout_unit.mag was not written"; exit 1; }

# render the built layout for the documentation
layout-png: layout
	cd $(BUILD)/layout && echo 'load readout_unit; gds write readout_unit.gds; quit -noprompt' | magic -dnull -noconsole -rcfile $(MAGIC_RC) > gds.log 2>&1
	@test -s $(BUILD)/layout/readout_unit.gds || { echo "layout-png: readout_unit.gds was not written"; exit 1; }
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/readout_unit.gds doc/layout.png

# print the extracted coupling onto the hold node
coupling: netlist layout
	signoff extract signoff/readout_unit.toml
	$(PYTHON) layout/coupling.py $(BUILD)/extracted/readout_unit.spice
