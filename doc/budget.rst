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
the block, the shuttle tile and the routed check are from the clean-clone run
of 2026-12-20, and the other rows from that of 2026-12-19. The block and the
shuttle tile give their wall-clock time in that run as their two-core time.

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
     - 256 tests, two of them ``make lib`` in a copy of the project, the table builds of each fresh build folder,
       iverilog over the adder's 2^17 inputs twice and OpenROAD's timer once
     - 1.25
     - 320.3
     - 203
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
   * - ``guvora lib``: ``signoff extract``
     - 1 run of 2 cells
     - 2.5
     - 2.5
     - 1.3
   * - ``guvora lib``: arc and leakage decks, waveforms read, views written
     - 14 arc decks (INV_X1 at two corners, MAJ3_X1's six arcs at two corners, 50 transients each) and 4 leakage decks
     - arc deck 1.2 (INV_X1), 4.1 to 6.7 (MAJ3_X1); leakage deck 0.2
     - 78.2
     - 41.7
   * - ``make block``: ``guvora platform``, ORFS from synthesis to the final GDS, and the timer at both corners
     - 1 ORFS run of 40 cells (detailed routing 69.8 s of it)
     - 123.4
     - 123.4
     - 91
   * - ``make shuttle``: tile, seal ring, fillers, two shape counts and the kit's full deck with density
     - 4 KLayout scripts (23.4 s) and 1 run of the deck with two processes (310.6 s)
     - 334.0
     - 334.0
     - 186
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
     - 1010
     - 610

``.ci/run`` on the clean clone of 2026-12-20 took 639 s of wall-clock time in
all (install 22 s, tests 203 s, ``make lib`` 61 s, ``make block`` 91 s,
``make shuttle`` 186 s, signoff 76 s), about 11 minutes of the 60. The
shuttle's deck keeps both cores busy for most of its 186 s, and the routed
block's detailed routing for about half of its 40 s. ``guvora lib`` alone took
80.7 s of CPU time and 43 s of wall-clock time, and its decks row is that
step less ``signoff extract``. One of MAJ3_X1's arc decks, run again alone on
one core, took between 4.1 s and 6.7 s of CPU time in six runs, so the cost of
a deck on this machine is known only to that range. Within one
``signoff run`` the checks overlap. In the run of 2026-12-19 the sum of the
checks (85 s of CPU time) was larger than that run's own CPU time (66.7 s),
and in the run of 2026-12-20, with the routed check, signoff took 138.5 s of
CPU time and 76 s of wall-clock time. The costs of ``guvora cell`` were measured in the
clone with ``taskset -c 0,1 bash .ci/step cell env PYTHONPATH=.
.venv/bin/python3 -m guvora cell INV_X1 FILL MAJ3_X1`` with the tables in
place, ``guvora lib`` in the same way, the decks by running one deck of each
kind again in its run folder with ``taskset -c 0 bash .ci/step``, and the
faults check as the other signoff checks. The table builds were measured
before MAJ3_X1 existed (2.1 s for the command with build/lut removed, 0.7 s
with the tables in place).

Growth
------

Each new row cell adds one kit DRC run of about 7 CPU seconds, its extraction
and match, and a larger abutment array. A combinational cell adds one arc deck
per sensitised side state of each input at each corner (1.2 CPU seconds for 50
transients of INV_X1 and 4.1 to 6.7 for MAJ3_X1, alone on one core) and a
leakage deck, and signoff's logic and arcs checks about 2 to 3 CPU seconds per
corner. The benches and the faults are added to this table with their counts and measured costs as they are built.
Each stage of the block adds cells to one ORFS run, whose cost lies mostly in
detailed routing, and to the kit's DRC and LVS of the routed check. The
shuttle deck's cost follows the tile's area, which the block sets. Sizing needs the tables
of MN33 and MP33 at slow_3p0V_125C only, which are built once in each build
folder.
