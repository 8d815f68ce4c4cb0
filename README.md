# fabiser

fabiser is a standard-cell library for IHP SG13G2 whose soft-error-tolerant
flip-flops are built from C-elements. Every cell is drawn by a Magic Tcl
script on the library's own 3.36 um template, extracted with parasitics,
characterised with ngspice at the typical and slow corners, placed and
routed in a small OpenROAD block, and signed off by `signoff`.

## 1 Commands

The library is built and checked from the top folder with the two commands
below. Built files go to `build/`, which git ignores.

| Command | Work |
|---|---|
| `make` | builds every cell and view: schematics, layout, extracted netlists, LEF, Liberty, Verilog and the routed block. Once the sizing loop exists, it also runs the loop on `fabiser_biser_1` with its default budget. |
| `make check` | builds what CI builds, draws and checks the design points of `tests/cases/`, runs the unit tests and `signoff run signoff/fabiser.toml`, and prints `signoff/pending`. `.ci/run` calls it. |

Two more targets serve the characteriser. `make bench-char` characterises
every cell afresh and prints the ngspice runs, transients and core-seconds
of each cell and corner, and the wall time for the given `JOBS`.
`make char-settings` runs one deck of each kind of `fabiser_bilbo_1`, and
the most sensitive decks of the other cells, under the present simulator
settings and under a fixed 5 ps time step, and writes the comparison to
`char/settings.txt`.

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`, and the
library is not signed off then. The unit tests close with a line of the
form `N passed, N failed`, and failing tests that are kept on purpose are
listed in `tests/misses` with their reason.

The Verilog models have the ports of the kit's own models. Defining
`USE_POWER_PINS` adds VDD and VSS, so that a structural netlist that
connects them, such as the routed block's, runs in a gate-level
simulation.

The LEF, Liberty, Verilog models and schematics are generated and
committed. `make update` copies freshly built ones over the committed
files, and the `rebuilt` check of `signoff` compares the two in every run.

## 2 Tools

The tools in the following table must be on `PATH`. `.ci/run` installs the
Debian packages and pytest, and stops with a message naming any other tool
that is missing.

| Tool | Use |
|---|---|
| `signoff` | sign-off of the library, and `signoff extract` for the netlists that are characterised |
| Magic 8.3 | layout scripts and LEF |
| Netgen | LVS inside `signoff` |
| KLayout 0.30 with its Python module | pSD step, block GDS merge, DRC inside `signoff` |
| ngspice 45 | benches and characterisation, one thread a run |
| OpenROAD and OpenROAD-flow-scripts | routed block, with the kit's platform under `$FLOW_HOME` |
| Yosys | Liberty check inside `signoff` |
| Icarus Verilog 13 | gate-level simulation of the block's netlist in the unit tests |
| tclsh 8.6, tcllib, tcltest | netlists, characteriser, benches and unit tests |
| Python with pytest and the klayout module | tests of the KLayout steps, named by `$PYTHON_EXE` |
| GNU make | the two commands |

The IHP SG13G2 kit must be installed under `$PDK_ROOT` (default `/opt/pdk`)
as `$PDK_ROOT/ihp-sg13g2`.
