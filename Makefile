# ----------------------------------------------------------------------
# Makefile   Build, characterise and sign off the fabiser library
# ----------------------------------------------------------------------

SHELL    := /bin/bash
ROOT     := $(abspath .)
BUILD    := build
CELLS    := fabiser_celem_1 fabiser_rcelem_1 fabiser_biser_1 fabiser_bilbo_1
# cells with a schematic, where a cell may stand ahead of its layout
SCHEMATICS := $(CELLS)
CONFIG   := signoff/fabiser.toml
# nproc reads OMP_NUM_THREADS, which CI sets to 1 for ngspice.
JOBS     ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
PYTHON   ?= $(or $(PYTHON_EXE),python3)
export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all views cells extract lib block points tests check signoff pending update clean
.DELETE_ON_ERROR:

all: views

include template/cells.mk
include char/char.mk
include block/block.mk
include tests/tests.mk

# ----------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------

extract: $(CELLS:%=$(BUILD)/extracted/%.spice)

# ----------------------------------------------------------------------
# Views and checks
# ----------------------------------------------------------------------

views: cells extract lib block

# committed copies of the generated views
update: update-spice update-lef update-lib

signoff: views
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

# Each stage of a check appends its start and end, in seconds since the
# epoch, and its name to $(STAGES), which .ci/run prints.
STAGES := $(BUILD)/stages.txt
stage   = echo "---- $(1)"; start=$$(date +%s); $(2); status=$$?; \
	echo "$$start $$(date +%s) $(1)" >> $(STAGES)

check:
	@mkdir -p $(BUILD); rm -f $(STAGES)
	@$(call stage,draw and extract,$(MAKE) cells extract); exit $$status
	@$(call stage,characterise,$(MAKE) lib); exit $$status
	@$(call stage,block,$(MAKE) block); exit $$status
	@$(call stage,design points,$(MAKE) points); exit $$status
	@$(call stage,unit tests,$(MAKE) tests); exit $$status
	@$(call stage,signoff run,signoff run $(CONFIG)); $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf $(BUILD)
