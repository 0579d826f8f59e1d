# readout unit and tile layout

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png coupling

# draw the unit, then the tile of four, into an emptied folder, since Magic loads a stale cell of the same name
layout:
	rm -rf $(BUILD)/layout
	mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/readout_unit.tcl > magic.log 2>&1 < /dev/null
	@if grep -E '^Error|error parsing|invalid command' $(BUILD)/layout/magic.log; then echo "layout: the Magic script failed"; exit 1; fi
	@test -s $(BUILD)/layout/readout_unit.mag || { echo "layout: readout_unit.mag was not written"; exit 1; }
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/readout_tile.tcl > tile.log 2>&1 < /dev/null
	@if grep -E '^Error|error parsing|invalid command' $(BUILD)/layout/tile.log; then echo "layout: the tile script failed"; exit 1; fi
	@test -s $(BUILD)/layout/readout_tile.mag || { echo "layout: readout_tile.mag was not written"; exit 1; }

# render the built layout for the documentation
layout-png: layout
	cd $(BUILD)/layout && echo 'load readout_unit; gds write readout_unit.gds; quit -noprompt' | magic -dnull -noconsole -rcfile $(MAGIC_RC) > gds.log 2>&1
	@test -s $(BUILD)/layout/readout_unit.gds || { echo "layout-png: readout_unit.gds was not written"; exit 1; }
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/readout_unit.gds doc/layout.png
	cd $(BUILD)/layout && echo 'load readout_tile; gds write readout_tile.gds; quit -noprompt' | magic -dnull -noconsole -rcfile $(MAGIC_RC) > tile_gds.log 2>&1
	@test -s $(BUILD)/layout/readout_tile.gds || { echo "layout-png: readout_tile.gds was not written"; exit 1; }
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/readout_tile.gds doc/layout_tile.png

# extract the unit among its eight neighbours and print the coupling onto its hold and integration nodes
coupling: layout
	rm -rf $(BUILD)/coupling
	mkdir -p $(BUILD)/coupling
	cd $(BUILD)/coupling && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/array_extract.tcl > extract.log 2>&1 < /dev/null
	@if grep -E '^Error|error parsing|invalid command|no such node' $(BUILD)/coupling/extract.log; then echo "coupling: the extraction failed"; exit 1; fi
	@test -s $(BUILD)/coupling/readout_array.spice || { echo "coupling: readout_array.spice was not written"; exit 1; }
	$(PYTHON) layout/coupling.py --array $(BUILD)/coupling/readout_array.spice
