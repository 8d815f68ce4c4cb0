# ----------------------------------------------------------------------
# tests.mk   Unit tests and design points of the fabiser library
# ----------------------------------------------------------------------

POINT_CELLS := $(patsubst tests/cases/%.points,%,$(wildcard tests/cases/*.points))

# Each design point is drawn in its own folder under $(BUILD)/points. One
# signoff run checks drc, lvs and lef on every drawn point, one run for
# each batch of a cell's points checks abutment, and one rail band check
# for each cell reads its points' GDS. tests/points.test judges the
# outcomes.
points:
	PYTHON_EXE=$(PYTHON) tclsh tests/points.tcl -jobs $(JOBS) -build $(BUILD) $(POINT_CELLS)

tests:
	PYTHON_EXE=$(PYTHON) tclsh tests/run.tcl -jobs $(JOBS)
