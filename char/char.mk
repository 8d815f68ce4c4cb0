# ----------------------------------------------------------------------
# char.mk   Liberty and Verilog views from the extracted netlists
# ----------------------------------------------------------------------

CHAR_LIBS    := fabiser_tt_1p20V_25C fabiser_ss_1p08V_125C
CHAR_TYPICAL := $(BUILD)/lib/fabiser_tt_1p20V_25C.lib
CHAR_SOURCES := $(wildcard char/*.tcl)

.PHONY: update-lib bench-char char-settings

lib: $(CHAR_LIBS:%=$(BUILD)/lib/%.lib) $(CELLS:%=$(BUILD)/verilog/%.v)

# Both corners come from one run, so that one pool of $(JOBS) ngspice
# runs serves every cell and corner. A search starts from its passing
# end in $(CHAR_STARTS), which sets where it looks and not what it
# finds, so the file is no prerequisite.
CHAR_STARTS  := char/starts.txt

$(CHAR_LIBS:%=$(BUILD)/lib/%.lib) $(BUILD)/lib/starts.txt &: $(CELLS:%=$(BUILD)/extracted/%.spice) \
		$(foreach cell,$(CELLS),cells/$(cell)/$(cell).cell.tcl) $(CELLS:%=lef/%.lef) $(CHAR_SOURCES)
	OMP_NUM_THREADS=1 tclsh char/characterise.tcl -jobs $(JOBS) -build $(BUILD) -starts $(CHAR_STARTS) $(CELLS)

# A pattern rule replaces only the first % of a prerequisite, so each
# cell gets its own Verilog rule.
define CHAR_VERILOG
$(BUILD)/verilog/$(1).v: $(CHAR_TYPICAL) cells/$(1)/$(1).cell.tcl char/verilog.tcl
	tclsh char/verilog.tcl $(CHAR_TYPICAL) $(1) $$@
endef
$(foreach cell,$(CELLS),$(eval $(call CHAR_VERILOG,$(cell))))

# ----------------------------------------------------------------------
# Committed copies
# ----------------------------------------------------------------------

update-lib: lib
	mkdir -p lib
	$(foreach name,$(CHAR_LIBS),cp $(BUILD)/lib/$(name).lib lib/$(name).lib;)
	cp $(BUILD)/lib/starts.txt $(CHAR_STARTS)
	$(foreach cell,$(CELLS),cp $(BUILD)/verilog/$(cell).v cells/$(cell)/$(cell).v;)

# ----------------------------------------------------------------------
# Benchmark
# ----------------------------------------------------------------------
# Characterises every cell afresh in its own folder, so that no run is
# taken from an earlier build, and prints the core-seconds of the runs.

BENCH_CHAR := $(BUILD)/bench-char
# With BENCH_STARTS= every search bisects its whole range.
BENCH_STARTS ?= $(CHAR_STARTS)

bench-char: $(CELLS:%=$(BUILD)/extracted/%.spice)
	rm -rf $(BENCH_CHAR)
	OMP_NUM_THREADS=1 tclsh char/characterise.tcl -jobs $(JOBS) -build $(BENCH_CHAR) \
		-netlist '$(BUILD)/extracted/{cell}.spice' $(if $(BENCH_STARTS),-starts $(BENCH_STARTS)) $(CELLS)
	tclsh char/cost.tcl $(BENCH_CHAR)/char

# One deck of each kind of fabiser_bilbo_1 and the most sensitive decks
# of the other cells, at both corners, under the present settings and
# under the 5 ps reference; the committed report is char/settings.txt.
char-settings: $(CELLS:%=$(BUILD)/extracted/%.spice)
	OMP_NUM_THREADS=1 tclsh char/settings.tcl -jobs $(JOBS) -build $(BUILD) -out char/settings.txt
