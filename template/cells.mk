# ----------------------------------------------------------------------
# cells.mk   Schematics, layout, pSD step and LEF of the cells
# ----------------------------------------------------------------------

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TEMPLATE := template/template.tcl template/magic.tcl

.PHONY: cells update-lef

cells: $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice) $(CELLS:%=$(BUILD)/gds/%.gds) $(CELLS:%=$(BUILD)/lef/%.lef)

update-lef: $(CELLS:%=$(BUILD)/lef/%.lef)
	@mkdir -p lef
	cp $^ lef/

# ----------------------------------------------------------------------
# Rules of one cell
# ----------------------------------------------------------------------
# Magic returns 0 even when the script stops on an error, so the recipe
# removes the old outputs first and fails on a missing one.

define cell_rules
cells/$(1)/$(1).spice: cells/$(1)/$(1).net.tcl cells/$(1)/$(1).sizes.tcl template/netlist.tcl
	tclsh cells/$(1)/$(1).net.tcl

$(BUILD)/gds/$(1).magic.gds $(BUILD)/lef/$(1).lef &: cells/$(1)/$(1).mag.tcl cells/$(1)/$(1).sizes.tcl $(TEMPLATE)
	@mkdir -p $(BUILD)/magic/$(1) $(BUILD)/gds $(BUILD)/lef
	rm -f $(BUILD)/gds/$(1).magic.gds $(BUILD)/lef/$(1).lef
	cd $(BUILD)/magic/$(1) && FABISER_BUILD=$(ROOT)/$(BUILD) \
	    $(MAGIC) $(ROOT)/cells/$(1)/$(1).mag.tcl < /dev/null > magic.log 2>&1 || true
	@if grep -q '^Error' $(BUILD)/magic/$(1)/magic.log || \
	    [ ! -s $(BUILD)/gds/$(1).magic.gds ] || [ ! -s $(BUILD)/lef/$(1).lef ]; then \
	    grep -A2 '^Error' $(BUILD)/magic/$(1)/magic.log; \
	    echo "cells.mk: Magic failed on $(1), see $(BUILD)/magic/$(1)/magic.log" >&2; \
	    rm -f $(BUILD)/gds/$(1).magic.gds $(BUILD)/lef/$(1).lef; exit 1; fi
	@grep "^$(1):" $(BUILD)/magic/$(1)/magic.log

$(BUILD)/gds/$(1).gds: $(BUILD)/gds/$(1).magic.gds template/psd.py template/template.tcl
	$(PYTHON) template/psd.py $$< $$@ --cell $(1)

# The Makefile's pattern rule for this never matches: make replaces only
# the first % of cells/%/%.spice.
$(BUILD)/extracted/$(1).spice: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).spice
	signoff extract $(CONFIG) $(1)
endef

$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))
