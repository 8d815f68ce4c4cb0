# ----------------------------------------------------------------------
# cells.mk   Schematics, layout, pSD step and LEF of the cells
# ----------------------------------------------------------------------

MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
TEMPLATE := template/template.tcl template/magic.tcl template/flipflop.tcl template/netlist.tcl

.PHONY: cells update-lef update-spice

cells: $(SCHEMATICS:%=$(BUILD)/spice/%.spice) $(CELLS:%=$(BUILD)/gds/%.gds) $(CELLS:%=$(BUILD)/lef/%.lef)

update-lef: $(CELLS:%=$(BUILD)/lef/%.lef)
	@mkdir -p lef
	cp $^ lef/

update-spice: $(SCHEMATICS:%=$(BUILD)/spice/%.spice)
	$(foreach cell,$(SCHEMATICS),cp $(BUILD)/spice/$(cell).spice cells/$(cell)/$(cell).spice;)

# ----------------------------------------------------------------------
# Rules of one cell
# ----------------------------------------------------------------------
# SIZES draws the cells from another sizes file, as the design points of
# tests/points.tcl do in their own build folders.

sizes_file = $(or $(SIZES),cells/$(1)/$(1).sizes.tcl)

# Magic exits with 0 when a script it was given stops on an error, so the
# script is sourced under catch and an error becomes exit status 1.

define schematic_rule
$(BUILD)/spice/$(1).spice: cells/$(1)/$(1).net.tcl $(call sizes_file,$(1)) template/netlist.tcl
	@mkdir -p $(BUILD)/spice
	tclsh cells/$(1)/$(1).net.tcl $(call sizes_file,$(1)) $$@
endef

define cell_rules
$(BUILD)/gds/$(1).magic.gds $(BUILD)/lef/$(1).lef &: cells/$(1)/$(1).mag.tcl $(call sizes_file,$(1)) $(TEMPLATE)
	@mkdir -p $(BUILD)/magic/$(1)
	cd $(BUILD)/magic/$(1) && \
	    echo 'if {[catch {source $(ROOT)/cells/$(1)/$(1).mag.tcl} message]} {puts stderr "$(1).mag.tcl: $$$$message"; exit 1}' | \
	    FABISER_SIZES=$(ROOT)/$(call sizes_file,$(1)) FABISER_BUILD=$(ROOT)/$(BUILD) $(MAGIC) > magic.log 2>&1 || \
	    { tail -n 3 magic.log >&2; echo "cells.mk: Magic failed on $(1), see $(BUILD)/magic/$(1)/magic.log" >&2; exit 1; }
	@grep "^$(1):" $(BUILD)/magic/$(1)/magic.log

$(BUILD)/gds/$(1).gds: $(BUILD)/gds/$(1).magic.gds template/psd.py template/template.tcl
	$(PYTHON) template/psd.py $$< $$@ --cell $(1)

# extraction, which also runs the LVS match
$(BUILD)/extracted/$(1).spice: $(BUILD)/gds/$(1).gds cells/$(1)/$(1).spice
	signoff extract $(CONFIG) $(1)
endef

$(foreach cell,$(SCHEMATICS),$(eval $(call schematic_rule,$(cell))))
$(foreach cell,$(CELLS),$(eval $(call cell_rules,$(cell))))
