# rioloop

rioloop sizes, draws and signs off a bipolar translinear piecewise-linear current cell on IHP SG13G2. The cell (`pwl_cell`) is the elementary circuit of the Iasi paper on programmable nonlinear functions (section 3, the bipolar version). Q1 and Q2 are emitter-coupled on a tail of I_H, diode-connected Q3 and Q4 drive their bases, and two rectifying mirrors feed Q3 and Q4 with (I_R - ix)/K and (ix - I_L)/K. The outputs are then i1 = -m (ix - I_R) and i2 = m (ix - I_L) with m = I_H / (I_R - I_L), flat at 0 and I_H outside [I_L, I_R]. The loop is made of npn13G2 unit devices, the mirrors of sg13_hv devices, and the cell runs from one 1.8 V supply.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IB | current into the cell | fixed 37.5 uA, bias of the E34 holder and the cascodes |
| IH | current into the cell | height of the functions, 50 to 150 uA |
| IL, IR | current into the cell | left and right breakpoints, 50 to 250 uA and 150 to 350 uA, I_R at least I_L + 50 uA |
| IX | current out of the cell | input, drawn by the sensor |
| I1, I2 | current into the cell | falling and rising outputs |

## Set-up

On a fresh machine, from the repository's root, this builds the netlists, benches and layout from source and runs the whole sign-off:

    make signoff

and this runs the tests:

    make test

Both create the project's virtual environment (.venv) with Jinja2, NumPy, SciPy, Optuna, Matplotlib, the klayout module and pytest from PyPI. CI runs `.ci/run`, which installs what it needs, calls `make test`, builds with `make benches layout-checks extract views`, signs off with `make signoff BUILT=1` (BUILT=1 signs off what was built without building it again), prints the time of each stage and prints signoff/pending.

## Sign-off

The project needs the command `signoff` (see `signoff help`), which runs the kit's DRC and LVS, extracts the layout and runs the benches at every corner against the locked specification of each block that the Makefile lists in BLOCKS (today pwl_cell, with signoff/pwl_cell.limits.toml). Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the list of what is not met yet, with a reason for each row.

The tools ngspice 45, KLayout, Magic, Netgen, xschem and OpenVAF are taken where they lie on the machine, with the IHP SG13G2 kit under $PDK_ROOT.

## Own checks

`make layout-checks` runs the project's own checks of the built layout, which `signoff` does not make. Each exits non-zero when it fails, and prints one line for each array, rule group or label set.

| Check | What it holds | Line printed on a failure |
|---|---|---|
| `python -m rioloop.checks.centroid GDS --block pwl_cell` | the Q1/Q2 and Q3/Q4 centroids coincide within 0.005 um, every dummy place and every place inside each array is taken, and a closed ptap guard ring encloses each array; in the IX, IR and IL mirror blocks every device's finger centroid lies within 0.005 um of the block centre, with a dummy at both ends | `FAIL Q3/Q4: ... no closed ptap guard ring around the array` (or the dummy places, holes or centroid error that are wrong) |
| `python -m rioloop.checks.labels GDS --block pwl_cell` | every pin and every probed inner net is labelled on its metal in the top cell | `FAIL labels: no label on metal in pwl_cell for NET` |
| `python -m rioloop.checks.rules GDS` | LU.b (every N+ area outside a well within 20 um of a substrate tie) and the wide-metal spacing rules | `LU.b FAIL, worst LU.b: ...` or `wide-line spacing FAIL, worst RULE: ...` |

The fault no_guard_ring_e34 of signoff/pwl_cell.toml leaves out the whole guard ring around the Q3/Q4 array, and signoff's faults check requires the centroid check to fail on it with the guard-ring line. The patch tests/faults/no_guard_ring_bar.patch, which leaves out one bar, is a test of the same check in tests/test_centroid.py.

## Layout of the repository

| Path | Contents |
|---|---|
| design/pwl_cell.toml | every size of the cell |
| rioloop/blocks/pwl_cell/ | the cell: its facts, model, design reader, templates, benches and layout recipe |
| rioloop/sim, layout, extract, checks, views/ | the shared machinery that serves every block (doc/blocks.md says where a new block's files go) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, own inputs in tests/cases, outside files in tests/fixtures, planted bugs in tests/faults |
| doc/ | datasheet, design review table (doc/design_review.rst) and reports |
| studies/ | scripts of one-off runs that a document names, such as the tail probe run of the design review |
| build/ | everything built, never committed |

## Reports

The reports in doc/ are made outside CI, from a built tree (`make signoff` first). Each generated one names its command and commit in its first line.

| Report | Command |
|---|---|
| doc/datasheet.md and its plots | `python -m rioloop datasheet --revision COMMIT > doc/datasheet.md`, after a whole sign-off run |
| doc/bandwidth.md | `python -m rioloop bandwidth --revision COMMIT > doc/bandwidth.md` |
| doc/mismatch.md | `python -m rioloop mismatch LABEL=VALUES_CSV ... > doc/mismatch.md`, with the values.csv of each Monte Carlo run |
| doc/prediction.md | `python -m rioloop predict > doc/prediction.md` |
| doc/crossing_study.md | `python -m rioloop crossing > doc/crossing_study.md` |
| doc/programming_grid.md | `python -m rioloop span-grid > doc/programming_grid.md`, after `make layout extract` (`--extracted` names another extracted netlist) |
| doc/e34_window.md | `python -m rioloop window > doc/e34_window.md` |
| doc/narrow_span.md | `python -m rioloop narrow-span > doc/narrow_span.md` |
| doc/margins.md | `python -m rioloop.views.report build/signoff/pwl_cell/spec/values.csv --limits signoff/pwl_cell.limits.toml --title "RUN" > doc/margins.md`, after a whole sign-off run |
| doc/verilog_a.md and views/pwl_cell.va | `python -m rioloop veriloga > doc/verilog_a.md` |
| doc/sizing_benchmark.md | `python -m rioloop benchmark > doc/sizing_benchmark.md`, with `--seeds` for more than one seed |
| doc/bench_timing.md (written by hand) | `python studies/bench_cost.py RUN_FOLDER OUT SCRIPT` for the CPU seconds of a bench, and `python studies/compare_runs.py BEFORE AFTER` for the change of every figure between two sign-off runs, with PYTHONPATH set to the repository |
| design/pwl_cell.toml | `python -m rioloop size`, the sizing search |
| doc/convergence.md (written by hand) | `python studies/convergence_count.py FOLDER` for the count of DC runs that stop over the 27 corner points, with PYTHONPATH set to the repository |
| doc/extraction.md, capacitance per net | `python -m rioloop.extract.capacitance build/pex/pwl_cell.spice build/extracted/pwl_cell.spice`, with Magic's netlist made as the extraction note says |

Run them with the project's interpreter (.venv/bin/python).

`make lock` copies the locked specification from the shared folder beside the repository, and is not part of CI.
