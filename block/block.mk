# ----------------------------------------------------------------------
# block.mk   Routed block of the fabiser cells
# ----------------------------------------------------------------------

BLOCK_DIR      := $(BUILD)/block
BLOCK_CELLS    := fabiser_celem_1 fabiser_rcelem_1 fabiser_biser_1 fabiser_bilbo_1
BLOCK_LEF      := $(BLOCK_CELLS:%=lef/%.lef)
BLOCK_GDS      := $(BLOCK_CELLS:%=$(BUILD)/gds/%.gds)
BLOCK_PLATFORM := $(FLOW_HOME)/platforms/ihp-sg13g2
BLOCK_TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

block: $(BLOCK_DIR)/fabiser_block.gds $(BLOCK_DIR)/report.txt

# place and route
$(BLOCK_DIR)/fabiser_block.odb $(BLOCK_DIR)/fabiser_block.def $(BLOCK_DIR)/report.txt $(BLOCK_DIR)/straps.txt &: \
		block/fabiser_block.v block/fabiser_block.tcl lef/fabiser_site.lef $(BLOCK_LEF)
	@mkdir -p $(BLOCK_DIR)
	BLOCK_DIR=$(BLOCK_DIR) BLOCK_LEF="$(BLOCK_LEF)" \
		openroad -exit -no_init -threads 2 block/fabiser_block.tcl > $(BLOCK_DIR)/openroad.log 2>&1 \
		|| { tail -n 20 $(BLOCK_DIR)/openroad.log; echo "block: OpenROAD failed, see $(BLOCK_DIR)/openroad.log"; exit 1; }
	@cat $(BLOCK_DIR)/report.txt $(BLOCK_DIR)/straps.txt

# GDS merge
$(BLOCK_DIR)/fabiser_block.gds: $(BLOCK_DIR)/fabiser_block.def block/merge.py \
		lef/fabiser_site.lef $(BLOCK_LEF) $(BLOCK_GDS)
	$(PYTHON) block/merge.py --def $< \
		--lef $(BLOCK_TECH_LEF) --lef lef/fabiser_site.lef $(BLOCK_LEF:%=--lef %) \
		$(BLOCK_GDS:%=--gds %) \
		--tech $(BLOCK_PLATFORM)/sg13g2.lyt --map $(BLOCK_PLATFORM)/sg13g2.map \
		--out $@
