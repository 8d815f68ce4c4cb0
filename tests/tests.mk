# ----------------------------------------------------------------------
# tests.mk   Unit tests of the fabiser library
# ----------------------------------------------------------------------

tests:
	PYTHON_EXE=$(PYTHON) tclsh tests/run.tcl
