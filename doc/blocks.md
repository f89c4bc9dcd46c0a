# Where a block's files go

The package has one place for each block and one set of shared machinery that serves every block. Imports run one way: a block imports the shared machinery, and the shared machinery takes a block's facts as arguments. Its command lines look the facts up by the block's name through `rioloop.blocks.facts`. tests/test_imports.py fails on an import circle and on a shared module that imports a block's module.

## The shared machinery

| Package | What it holds |
|---|---|
| rioloop/sim/ | ngspice runs and the corners of a limits file (`ngspice`), the kit's device tables (`devices`), deck writing and a block's Jinja2 environment (`decks`), and wrdata reading with fitted lines and crossings (`measure`) |
| rioloop/layout/ | GDS reading (`gds`), the kit's layer stack (`stack`), shapes and boxes (`draw`), device blocks, HBT arrays, ties and rings (`devices`), the netlist reader of the layout (`netlist`), rows and the loop core (`rows`) and channel routing (`route`) |
| rioloop/extract/ | the project's extractor (`python -m rioloop.extract`) and the per-net capacitance comparison (`python -m rioloop.extract.capacitance`) |
| rioloop/checks/ | the own layout checks: common centroid, labels, LU.b and wide-metal spacing |
| rioloop/views/ | LEF abstracts and xschem netlisting (`python -m rioloop.views --block NAME`) and tables of signoff's values (`report`) |
| rioloop/cli.py | the command line `python -m rioloop`: `netlist`, `benches` and `worst` take `--block`; the other commands serve pwl_cell |

## A block NAME

| Path | What it holds |
|---|---|
| rioloop/blocks/NAME/__init__.py | the block's facts: NAME, DESIGN, LIMITS, PINS in the subcircuit's order, PROBED (the inner nets that benches probe and the layout labels), FLOW (each pin's direction for LEF and the symbol), SCHEMATIC and SYMBOL of its xschem views, and for the common-centroid check ARRAYS (HBT arrays by their unit cells), MIRRORS (mirror blocks by their devices) and DUMMY_ENDS (the devices whose blocks the layout ends with dummies) |
| rioloop/blocks/NAME/design.py | the reader and check of design/NAME.toml |
| rioloop/blocks/NAME/decks.py | `render_netlist()` and `render_benches()`, which `python -m rioloop netlist --block NAME` and `benches --block NAME` call |
| rioloop/blocks/NAME/templates/ | the Jinja2 templates of the schematic and the benches |
| rioloop/blocks/NAME/layout.py | the layout recipe, which KLayout runs with `-rd netlist=... -rd design=... -rd output=...` |
| rioloop/blocks/NAME/ (other modules) | the block's model, sizing, measurements and command benches, such as pwl_cell's `model`, `programming`, `measure`, `loop` and `pex` |
| design/NAME.toml | every size of the block |
| signoff/NAME.toml | the sign-off configuration, which includes the locked signoff/NAME.limits.toml |
| views/NAME.lef, NAME.sym, NAME_tb.sch | the committed views |
| tests/test_*.py, tests/cases/, tests/faults/ | the block's tests, own inputs and planted bugs |

## Adding a block

Add its name to `BLOCKS` in the Makefile. Then `make signoff` renders its netlist and benches, draws it with its recipe, runs the own layout checks, extracts it, writes its views and runs `signoff run signoff/NAME.toml`, as it does for pwl_cell. Each step also has a target of its own for one block, such as `make layout-NAME`.
