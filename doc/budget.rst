CI time budget
==============

CI must end within 60 minutes on two cores. Each step below is given as its
count of tool runs times the measured cost of one, in CPU seconds. A step that
keeps both cores busy (``guvora lib`` and its pool of ngspice runs, and
``signoff run``) takes half its CPU time on two cores. The install and the
table builds run on one core, so they take their CPU time. The unit tests run
on one core except for their two ``make lib`` runs, and their row gives the
measured wall-clock time.

The costs were measured on 2026-12-19 and 2026-12-20 on a machine of this
project's kind, with the work pinned to two cores: the CI steps by ``.ci/run``
on a clean clone (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), each part
of ``guvora lib`` by ``taskset -c 0,1 bash .ci/step NAME COMMAND``, and each
signoff check by ``taskset -c 0,1 bash .ci/step CHECK signoff run
signoff/guvora.toml --only CHECK``. A signoff run spends about 1.1 s of CPU time
on start-up and reading the configuration, which is taken off each check's
time before it is divided by the count of runs. The rows of the unit tests,
``guvora lib``, the path test, the block, the shuttle tile and the routed
check are from the clean-clone run of 2026-12-20 that brought the 7 by 6 grid,
and the other rows from that of 2026-12-19. These rows give their wall-clock
time in that run as their two-core time.

Steps
-----

.. list-table::
   :header-rows: 1

   * - step
     - runs
     - cost of one (CPU s)
     - CPU s
     - two cores (s)
   * - install (venv and pip)
     - 1
     - 19.8
     - 19.8
     - 19.8
   * - unit tests
     - 320 tests, two of them ``make lib`` in a copy of the project, the table builds of each fresh build folder,
       iverilog over the adder's 2^17 inputs twice, OpenROAD's timer once, OpenSTA five times and the path test's chain once
     - 1.29
     - 414.0
     - 247
   * - ``guvora cell``: look-up tables
     - 2 (MN33 and MP33 at slow_3p0V_125C, built on first use, one after the other)
     - 0.7
     - 1.4
     - 1.4
   * - ``guvora cell``: sizing and drawing
     - 3 cells
     - 0.27
     - 0.8
     - 0.8
   * - ``guvora lib``: extraction, arc and leakage decks, waveforms read, views written
     - 1 run of ``signoff extract`` (2.5 CPU s), 14 arc decks (INV_X1 at two corners, MAJ3_X1's six arcs at two corners,
       84 transients each) and 4 leakage decks
     - arc deck about 13 (the step less extraction and leakage decks, over 14)
     - 185.5
     - 95
   * - ``make paths``: the chain in OpenSTA and in ngspice at both corners
     - 2 ngspice runs of 16 cells over 24 ns with a 5 ps step limit, 2 OpenSTA runs
     - 12.5
     - 25.1
     - 13
   * - ``make block``: ``guvora platform``, ORFS from synthesis to the final GDS, and the timer at both corners
     - 1 ORFS run of 40 cells (detailed routing 80.5 s of it)
     - 134.2
     - 134.2
     - 98
   * - ``make shuttle``: tile, seal ring, fillers, two shape counts and the kit's full deck with density
     - 4 KLayout scripts (16.1 s) and 1 run of the deck with two processes (271.2 s)
     - 292.3
     - 292.3
     - 161
   * - signoff drc
     - 3 kit DRC runs
     - 6.7
     - 21.3
     - 10.7
   * - signoff abutment
     - 1 kit DRC run on the abutted array
     - 21.3
     - 22.4
     - 11.2
   * - signoff lvs
     - 3 extractions and matches
     - 0.67
     - 3.1
     - 1.6
   * - signoff pex
     - 3 extractions
     - 0.67
     - 3.1
     - 1.6
   * - signoff logic
     - INV_X1 and MAJ3_X1 at two corners, and 2 runs of the FILL bench
     - 1.3
     - 8.7
     - 4.4
   * - signoff liberty
     - 2 Liberty files read by OpenSTA and Yosys
     - 0.35
     - 1.8
     - 0.9
   * - signoff arcs
     - INV_X1 and MAJ3_X1 at two corners
     - 2.8
     - 12.3
     - 6.2
   * - signoff spec
     - 2 runs of the FILL bench
     - 0.7
     - 2.5
     - 1.3
   * - signoff faults
     - 3 faults. mn33_thin_oxide runs ``guvora map`` in a clean and in a patched copy, and the two others wait for their parts
     - 1.7
     - 6.1
     - 3.1
   * - signoff routed
     - 1 kit DRC run and 1 extraction and match of the routed block
     - 44.7
     - 44.7
     - 22.4
   * - signoff lef, original, rebuilt
     - file reads
     -
     - 3.9
     - 2.0
   * - total
     -
     -
     - 1203
     - 701

``.ci/run`` on that clean clone took 705 s of wall-clock time in all (install
16 s, tests 247 s, ``make lib`` 98 s, ``make paths`` 13 s, ``make block``
98 s, ``make shuttle`` 161 s, signoff 72 s), about 12 minutes of the 60. A
later clean-clone run of the same day, with the capacitance window of 0.65,
took 875 s, with the same steps within 10% except the install (41 s) and the
unit tests (413 s wall-clock and 509 s of CPU time), so the machine's speed
varies between runs by more than this table's precision. The shuttle's deck keeps both cores busy for most of its
time, and the routed block's detailed routing for about three quarters of its
46 s. ``make lib`` took 188.0 s of CPU time, of which the cell step is about
2.5 s, and its decks row is the rest. The 7 by 6 grid has 84 transients in each
arc deck against 50 on the 5 by 5 grid, and ``guvora lib`` went from 43 s to
98 s of wall-clock time on two cores. An arc deck's cost is known only
roughly: one of MAJ3_X1's decks of 50 transients, run again alone on one
core, took between 4.1 s and 6.7 s of CPU time in six runs. Within one
``signoff run`` the checks overlap. In the run of 2026-12-19 the sum of the
checks (85 s of CPU time) was larger than that run's own CPU time (66.7 s),
and in the last run of 2026-12-20 signoff took 132.9 s of CPU time and 72 s
of wall-clock time. The costs of ``guvora cell`` were measured in the clone
with ``taskset -c 0,1 bash .ci/step cell env PYTHONPATH=. .venv/bin/python3 -m
guvora cell INV_X1 FILL MAJ3_X1`` with the tables in place, and the faults
check as the other signoff checks. The table builds were measured before
MAJ3_X1 existed (2.1 s for the command with build/lut removed, 0.7 s with the
tables in place).

Growth
------

Each new row cell adds one kit DRC run of about 7 CPU seconds, its extraction
and match, and a larger abutment array. A combinational cell adds one arc deck
per sensitised side state of each input at each corner (84 transients, about
13 CPU seconds on average in the last run) and a leakage deck, and signoff's
logic and arcs checks about 2 to 3 CPU seconds per corner. A cell in the path
test's chain adds a few stages to its two ngspice runs. The benches and the faults are added to this table with their counts and measured costs as they are built.
Each stage of the block adds cells to one ORFS run, whose cost lies mostly in
detailed routing, and to the kit's DRC and LVS of the routed check. The
shuttle deck's cost follows the tile's area, which the block sets. Sizing needs the tables
of MN33 and MP33 at slow_3p0V_125C only, which are built once in each build
folder.
