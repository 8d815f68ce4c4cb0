# ----------------------------------------------------------------------
# char.mk   Liberty and Verilog views from the extracted netlists
# ----------------------------------------------------------------------

CHAR_LIBS    := fabiser_tt_1p20V_25C fabiser_ss_1p08V_125C
CHAR_TYPICAL := $(BUILD)/lib/fabiser_tt_1p20V_25C.lib
CHAR_SOURCES := $(wildcard char/*.tcl)

.PHONY: update-lib

lib: $(CHAR_LIBS:%=$(BUILD)/lib/%.lib) $(CELLS:%=$(BUILD)/verilog/%.v)

# Both corners come from one run, so that one pool of $(JOBS) ngspice
# runs serves every cell and corner.
$(CHAR_LIBS:%=$(BUILD)/lib/%.lib) &: $(CELLS:%=$(BUILD)/extracted/%.spice) \
		$(CELLS:%=cells/%/%.cell.tcl) $(CELLS:%=lef/%.lef) $(CHAR_SOURCES)
	OMP_NUM_THREADS=1 tclsh char/characterise.tcl -jobs $(JOBS) -build $(BUILD) $(CELLS)

$(BUILD)/verilog/%.v: $(CHAR_TYPICAL) cells/%/%.cell.tcl char/verilog.tcl
	tclsh char/verilog.tcl $(CHAR_TYPICAL) $* $@

# ----------------------------------------------------------------------
# Committed copies
# ----------------------------------------------------------------------

update-lib: lib
	mkdir -p lib
	$(foreach name,$(CHAR_LIBS),cp $(BUILD)/lib/$(name).lib lib/$(name).lib;)
	$(foreach cell,$(CELLS),cp $(BUILD)/verilog/$(cell).v cells/$(cell)/$(cell).v;)
