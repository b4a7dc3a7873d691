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
``guvora lib``, the path test, the block and the shuttle tile are from the
clean-clone run of 2026-12-20 that brought DFFR_X1 and the block's stage 2
(commit d46a766), and the signoff checks from that of 2026-12-19, except the
routed check, which is from the run of 2026-12-20 that brought the 7 by 6
grid. The rows of the later runs give their wall-clock time in that run as
their two-core time.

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
     - 19.2
     - 19.2
     - 20
   * - unit tests
     - 465 tests, one ``make lib`` in a copy of the project, the table builds of each fresh build folder,
       iverilog over the adder's 2^17 inputs and the accumulator's 128 cycles, four pulse-width sweeps and one setup sweep of DFFR_X1,
       OpenROAD's timer once, OpenSTA six times and the path test's chain once
     - 2.69
     - 1252.6
     - 711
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
   * - ``guvora lib``: extraction, arc and leakage decks of the combinational cells
     - 1 run of ``signoff extract`` (2.5 CPU s), 14 arc decks (INV_X1 at two corners, MAJ3_X1's six arcs at two corners,
       84 transients each) and 4 leakage decks
     - arc deck about 13
     - 185.5
     - 95
   * - ``guvora lib``: DFFR_X1 at two corners, waveforms read, views written
     - 126 ngspice runs: at each corner 3 arc decks of 42 transients, 54 constraint searches and 4 pulse searches of about
       10 transients each, one pin deck and one leakage deck
     - 8.3 (the step's 1233.7 s less 188.0 s of the rows above, over 126)
     - 1046
     - 530
   * - ``make paths``: the chain in OpenSTA and in ngspice at both corners
     - 2 ngspice runs of 16 cells over 24 ns with a 5 ps step limit, 2 OpenSTA runs
     - 12.8
     - 25.6
     - 14
   * - ``make block``: ``guvora platform``, ORFS from synthesis to the final GDS, and the timer at both corners
     - 1 ORFS run of stage 2, 49 cells and 1992 FILL
     - 128.2
     - 128.2
     - 100
   * - ``make shuttle``: tile, seal ring, fillers, two shape counts and the kit's full deck with density
     - 4 KLayout scripts (25.7 s) and 1 run of the deck with two processes (293.4 s)
     - 319.1
     - 319.1
     - 177
   * - ``signoff run``: every check, DFFR_X1's constraints simulated again at one grid point of each table at both corners
     - 1 run
     - 267.8
     - 267.8
     - 139
   * - total
     -
     -
     - 3246
     - 1788

``.ci/run`` on a clean clone of d46a766, pinned to two cores
(``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), took 1788 s of
wall-clock time in all (install 20 s, tests 711 s, ``make lib`` 627 s,
``make paths`` 14 s, ``make block`` 100 s, ``make shuttle`` 177 s, signoff
139 s), about 30 minutes of the 60. DFFR_X1 more than doubled the two largest
steps. ``make lib`` went from 98 s to 627 s, and the unit tests from 247 s
to 711 s, because their ``make lib`` in a copy of the project now
characterises the flip-flop too. The test of a copy's own code runs ``guvora
cell FILL`` instead of a second ``make lib``, and after a failed run the pool
drops the runs that have not started, so the test of a library that cannot be
measured stops after the combinational cells' decks.

Of the flip-flop's 126 runs, the 108 constraint searches take about three
quarters of its CPU time. Each search is one ngspice process of about ten
transients (the reference and eight bisection steps, and the ends when no
step failed or none passed). At the middle point at typ_3p3V_25C on the trial
schematic one search took 7.9 s of CPU time on average, and one arc deck of
42 transients about 43 s (``FlipFlopTest`` run alone, 584 s for one corner).
A search started from its neighbour's bracket would save about three steps,
but the rows of a table would then run one after another.

The shuttle's deck keeps both cores busy for most of its time. ``make lib``'s
combinational row is from the run of 2026-12-20 that brought the 7 by 6 grid
(188.0 s of CPU time for the step, of which the cell step is about 2.5 s),
and the flip-flop's row is the rest of this run's step. An arc deck's cost is
known only roughly: one of MAJ3_X1's decks of 50 transients, run again alone
on one core, took between 4.1 s and 6.7 s of CPU time in six runs. Within one
``signoff run`` the checks overlap, so the check is given as one row. The
costs of ``guvora cell`` were measured in a clone with ``taskset -c 0,1 bash
.ci/step cell env PYTHONPATH=. .venv/bin/python3 -m guvora cell INV_X1 FILL
MAJ3_X1`` with the tables in place. The table builds were measured before
MAJ3_X1 existed (2.1 s for the command with build/lut removed, 0.7 s with the
tables in place).

Growth
------

Each new row cell adds one kit DRC run of about 7 CPU seconds, its extraction
and match, and a larger abutment array. A combinational cell adds one arc deck
per sensitised side state of each input at each corner (84 transients, about
13 CPU seconds on average in the last run) and a leakage deck, and signoff's
logic and arcs checks about 2 to 3 CPU seconds per corner. A flip-flop adds, at each corner, three arc decks, 58
searches and two decks of its own, about 1050 CPU seconds for DFFR_X1 at
both corners (530 s on two cores), and TMRDFFR_X1's netlist is about 3.5 times larger. A
cell in the path test's chain adds a few stages to its two ngspice runs. The benches and the faults are added to this table with their counts and measured costs as they are built.
Each stage of the block adds cells to one ORFS run, whose cost lies mostly in
detailed routing, and to the kit's DRC and LVS of the routed check. The
shuttle deck's cost follows the tile's area, which the block sets. Sizing needs the tables
of MN33 and MP33 at slow_3p0V_125C only, which are built once in each build
folder.
