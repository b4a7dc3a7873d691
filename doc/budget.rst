CI time budget
==============

CI must end within 60 minutes on two cores. Each step below is given as its
count of tool runs times the measured cost of one, in CPU seconds. A step that
keeps both cores busy (``guvora lib`` and its pool of ngspice runs, and
``signoff run``) takes half its CPU time on two cores. The install and the
table builds run on one core, so they take their CPU time. The unit tests run
on one core except for their two ``make lib`` runs, and their row gives the
measured wall-clock time.

The costs were measured on 2026-12-19 on a machine of this project's kind,
with the work pinned to two cores: the CI steps by ``.ci/run`` on a clean clone
(``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), each part of
``guvora lib`` by ``taskset -c 0,1 bash .ci/step NAME COMMAND``, and each
signoff check by ``taskset -c 0,1 bash .ci/step CHECK signoff run
signoff/guvora.toml --only CHECK``. A signoff run spends about 1.1 s of CPU time
on start-up and reading the configuration, which is taken off each check's
time before it is divided by the count of runs.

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
     - 209 tests, two of them ``make lib`` in a copy of the project, and the table builds of each fresh build folder
     - 1.2
     - 251.2
     - 154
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
   * - signoff lef, original, rebuilt
     - file reads
     -
     - 3.9
     - 2.0
   * - total
     -
     -
     - 439
     - 262

``.ci/run`` on the clean clone took 261 s of wall-clock time in all (install
20 s, tests 154 s, ``make lib`` 49 s, signoff 37 s). ``guvora lib`` alone took
80.7 s of CPU time and 43 s of wall-clock time, and its decks row is that
step less ``signoff extract``. One of MAJ3_X1's arc decks, run again alone on
one core, took between 4.1 s and 6.7 s of CPU time in six runs, so the cost of
a deck on this machine is known only to that range. Within one
``signoff run`` the checks overlap, so the sum of the checks above (85 s
of CPU time) is larger than that run's own CPU time (66.7 s), and the total
above is an upper bound. The costs of ``guvora cell`` were measured in the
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
corner. The benches and the faults are added to this table with their counts and measured costs as they are built. Sizing needs the tables
of MN33 and MP33 at slow_3p0V_125C only, which are built once in each build
folder.
