# ----------------------------------------------------------------------
# tests.mk   Unit tests and design points of the fabiser library
# ----------------------------------------------------------------------

POINT_CELLS := $(patsubst tests/cases/%.points,%,$(wildcard tests/cases/*.points))

# Each design point is drawn and checked in its own folder under
# $(BUILD)/points; tests/points.test judges the outcomes.
points:
	tclsh tests/points.tcl -jobs $(JOBS) -build $(BUILD) $(POINT_CELLS)

tests:
	PYTHON_EXE=$(PYTHON) tclsh tests/run.tcl -jobs $(JOBS)
