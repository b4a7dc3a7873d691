# guvora

guvora sizes and draws radiation-tolerant 3.3 V standard cells on the
thick-oxide devices of IHP SG13G2 (sg13_hv_nmos and sg13_hv_pmos). It is the
sizing framework of the CUAS Cell Control framework paper, rebuilt in Python and
carried past the schematic to layout, extraction, characterisation and a routed
block.

## Set-up and use

On a fresh machine with the kit under `$PDK_ROOT`, two commands do all set-up:

| command | does |
|---|---|
| `make lib` | installs klayout, NumPy, PyYAML and pytest into `.venv`, draws every cell that has a generator from its sizing record, extracts and characterises them at both corners, writes `build/views` (LEF, Liberty of each corner, Verilog) and judges each cell's spec figures against signoff/pending |
| `make check` | `make lib`, the unit tests on its build, the path test, `make block`, `make shuttle` and `signoff run signoff/guvora.toml`, in that order |

Every step of `make check` runs whatever the earlier steps returned, and
`signoff run` always runs last. The target fails when any step failed. After
a failed `make block`, `make shuttle` fails with one line that names the
missing routed block. The unit
tests read the lib step's own build (`GUVORA_BUILT` names it and
`GUVORA_LIB_STATUS` gives its exit status, for the test step only), and each
test that needs it fails when `make lib` failed. A test that writes works in
its own copy of the project and of the build. The test step fails when the
tests added, removed or changed anything under `build/`, even when every test
passed, and it prints every test that took more than 20 s. `make test` alone
runs the unit tests on a library that it builds in a copy of the project.
Each step's command is a make variable (`LIB_STEP`, `TEST_STEP`, `PATHS_STEP`,
`BLOCK_STEP`, `SHUTTLE_STEP` and `SIGNOFF_STEP`) that a setting on the command
line replaces.

`make cell CELL=INV_X1` redraws one cell's GDS and schematic and rewrites the
LEF, and `make views` copies `build/views` to `views/` for commit. `make block`
writes the OpenROAD-flow-scripts platform of the library to `build/platform`
(`guvora platform`), places and routes the block of `block/` into
`build/block/6_final.odb` and `6_final.gds`, and prints its figures and its
worst slack at both corners. `make shuttle` makes the routed block into a
shuttle tile and prints the findings of the kit's full DRC deck with density
(`build/shuttle/report.txt`). guvora runs
from the working tree as `env PYTHONPATH=. .venv/bin/python3 -m guvora`, so a
copy of the project runs its own code. After `make lib`, `guvora fo4` prints the
FO4 delay of INV_X1 on its extracted netlist and on its schematic, and
`guvora point MAJ3_X1 A` the delays of one input's arcs at one grid point on the
extracted netlist, on the schematic with `pre_layout=0` and on that schematic
with the extracted wiring lumped, with the layout overhead. `make paths` runs
the path test (`guvora paths --pending signoff/pending`), which times a chain of
INV_X1 and MAJ3_X1 in OpenSTA from `views/` and in ngspice on the extracted
cells at both corners and prints every stage's delay and slew from both
(`doc/characterisation.rst`). `guvora edge` prints the driver-shaped input edge
that pdk/characterisation.yaml and signoff's `[models] waveform` carry.
`guvora bench dffr_seu` is the command of signoff's bench dffr_seu, which
finds the critical charge of DFFR_X1's four latch nodes by bisection
(`doc/radiation.rst`). It runs under `signoff run`, which gives it the
corner, the models and the extracted netlist. `make qcrit` maps the critical
charge of every node of INV_X1, MAJ3_X1 and DFFR_X1 into doc/qcrit.rst.
`env PYTHONPATH=. .venv/bin/python3 -m guvora.scripts.options_study` compares
the ngspice settings of each kind of deck with a 1 ps run and picks the
cheapest that holds, and `guvora.scripts.standin` times a stand-in of
TMRDFFR_X1's size (`doc/budget.rst`).

`make lib` never resizes a cell. It draws INV_X1 and MAJ3_X1 from
`cells/CELL.sizes.yaml`, the records that `guvora loop` writes, measures each
spec's delay, energy and area on the extracted cell as the loop does, and
fails on a miss that has no `loop:CELL:FIGURE` row in `signoff/pending` with
its measured value, or on a row under a met figure. DFFR_X1 is still sized by
the square law from its spec on every build. The targets of its core (device
count, sites, CLK to Q, CLK capacitance, clock energy and setup, in the
`targets` section of `specs/dffr_x1.yaml`) are measured from its schematic,
its drawn cell and its typ_3p3V_25C characterisation, and judged by the same
`loop:DFFR_X1:FIGURE` rows (`doc/sizing.rst`).

The sizing framework (described in `doc/sizing.rst`) has four commands of
its own, written here as `guvora` for `env PYTHONPATH=. .venv/bin/python3 -m guvora`:

| command | result |
|---|---|
| `guvora map MN33 --strategy strict` | the kit device of a generic name, with its limits, class and rated length. A promotion is stated, and a refused mapping exits with status 3 |
| `guvora lut build MN33 MP33 --corner typ` | the vth and uCox tables `build/lut/sg13g2_MN33_typ.npz` and `build/lut/sg13g2_MP33_typ.npz` |
| `guvora size INV_X1 specs/inv_x1.yaml` | square-law sizing from the tables, one log line for each device group and step |
| `guvora size MAJ3_X1 specs/maj3.yaml` | the same for MAJ3_X1, whose majority stage drives its output inverter |
| `guvora size DFFR_X1 specs/dffr_x1.yaml` | the same for DFFR_X1's output inverter, clock inverters and latch NAND |
| `guvora loop MAJ3_X1 specs/maj3.yaml --max-iter 8` | sizes, draws, extracts and simulates the cell at the slow corner and resizes it until its spec is met (exit 0) or the loop ends with misses (exit 1, each printed); writes the best iteration to `build/` and its sizes to `cells/MAJ3_X1.sizes.yaml`. `--start square-law` begins from the square law in place of the record. Neither `make lib` nor CI runs it |

In Python, `guvora.Session('sg13g2', corner='typ').lookup('MN33', 'vth', 10e-6, 0.45e-6)`
reads a table, building it on first use.

The state of each cell, from `signoff run signoff/guvora.toml` in `.ci/run`:

| cell | function | state |
|---|---|---|
| INV_X1 | Y = !A | closed against `specs/inv_x1.yaml` by `guvora loop` (every figure met), drawn by the column placer on 4 sites and characterised, signoff drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt pass |
| MAJ3_X1 | X = AB + BC + CA | sized by `guvora loop` against `specs/maj3.yaml`, whose delay it misses by 4.4 ps (two `loop:` rows), drawn on 13 sites and characterised, signoff drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt pass |
| FILL | none, one site | drawn, signoff drc, abutment, lvs, pex, lef and liberty pass, and its supply bench stands in for logic |
| DFFR_X1 | D flip-flop on the rising edge of CLK, cleared while RESET_B is low | clocked inverters and a transmission gate on split-poly columns, sized from `specs/dffr_x1.yaml`, drawn on 36 sites and characterised with sequential arcs, signoff drc, abutment, lvs, pex, lef, original, logic, liberty, arcs and rebuilt pass |
| INV_X4, BUF_X2, TIEHI, TIELO, TAP, TFILT_X1, TMRDFFR_X1 | see the architecture | not drawn yet |

The block's stage 2, an 8-bit accumulator whose state is in DFFR_X1 and whose
adder is stage 1's ripple-carry adder of MAJ3_X1 and INV_X1
(`doc/block.rst`), is placed and routed in CI with its clock routed as a
signal net, and signoff's routed check passes drc and lvs on it.

Every open item is listed in `signoff/pending` with its reason.

## Tools

The project needs `signoff`, the sign-off command installed on the machine,
and the tools that it drives (KLayout, Magic, Netgen, ngspice), with
OpenROAD-flow-scripts in `$FLOW_HOME` and its OpenROAD and Yosys for the block,
OpenSTA (`sta`) for the path test, and Icarus Verilog for the block's testbench. `signoff run
signoff/guvora.toml` judges what the project has built. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`.

## Layout

Every cell is drawn with klayout.db on the template of `pdk/template.yaml`
(described in `doc/template.rst`). A generator lists its columns of contacts
and gates, and the shared placer (`guvora/placer.py`) draws the devices. c4m-flexcell 0.4.7 was the first choice, but
it draws only its minimum and maximum widths and one gate length for both
polarities, puts ties only in tie cells and uses the 0.62 um well rules instead
of the DigiBnd ones, so it cannot draw a sized cell on this template.

## Documents

| file | holds |
|---|---|
| doc/sizing.rst | the device map, the look-up tables and the iterated square-law sizing, with the sizing logs of INV_X1 and MAJ3_X1 |
| doc/template.rst | the cell template and the vertical budget of a cell |
| doc/cells.rst | each drawn cell: devices, layout, width and its reason, pins and figures |
| doc/characterisation.rst | how the Liberty and Verilog views are measured, the table indices, the figures of INV_X1, the arcs of MAJ3_X1 and the sequential tables of DFFR_X1 |
| doc/radiation.rst | the strike source, the choice of nodes and polarity, the judge, the critical charge by bisection and the bench dffr_seu |
| doc/block.rst | the routed block: its design, platform, flow settings, figures and slack |
| doc/design_review.rst | the review findings, their fixes and what covers each |
| doc/budget.rst | the CI time, as counts of runs times the measured cost of one |
