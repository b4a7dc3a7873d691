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
     - 15.3
     - 15.3
     - 15.3
   * - unit tests
     - 172 tests, two of them ``make lib`` in a copy of the project, and about 25 table builds
     - 0.37
     - 63.4
     - 53
   * - ``guvora cell``: look-up tables
     - 2 (MN33 and MP33 at slow_3p0V_125C, built on first use, one after the other)
     - 0.7
     - 1.4
     - 1.4
   * - ``guvora cell``: sizing and drawing
     - 2 cells
     - 0.35
     - 0.7
     - 0.7
   * - ``guvora lib``: ``signoff extract``
     - 1 cell
     - 1.9
     - 1.9
     - 1.0
   * - ``guvora lib``: arc decks
     - 2 (INV_X1 at two corners, 50 transients each)
     - 1.1
     - 2.2
     - 1.1
   * - ``guvora lib``: leakage decks
     - 2
     - 0.2
     - 0.4
     - 0.2
   * - ``guvora lib``: waveforms read, LEF, Liberty and Verilog written
     - 1
     - 3.7
     - 3.7
     - 1.9
   * - signoff drc
     - 2 kit DRC runs
     - 11.5
     - 24.0
     - 12.0
   * - signoff abutment
     - 1 kit DRC run on the abutted array
     - 24.4
     - 25.5
     - 12.8
   * - signoff lvs
     - 2 extractions and matches
     - 0.75
     - 2.6
     - 1.3
   * - signoff pex
     - 2 extractions
     - 0.7
     - 2.5
     - 1.3
   * - signoff logic
     - INV_X1 at two corners, and 2 runs of the FILL bench
     - 0.7
     - 4.0
     - 2.0
   * - signoff liberty
     - 2 Liberty files read by OpenSTA and Yosys
     - 0.3
     - 1.7
     - 0.9
   * - signoff arcs
     - INV_X1 at two corners
     - 1.3
     - 3.7
     - 1.9
   * - signoff spec
     - 2 runs of the FILL bench
     - 0.6
     - 2.3
     - 1.2
   * - signoff faults
     - 3 faults. mn33_thin_oxide runs ``guvora map`` in a clean and in a patched copy, and the two others wait for their parts
     - 1.4
     - 4.2
     - 2.1
   * - signoff lef, original, routed, rebuilt
     - file reads
     -
     - 5.0
     - 2.5
   * - total
     -
     -
     - 165
     - 113

``.ci/run`` on the clean clone took 108 s of wall-clock time in all (install
16 s, tests 53 s, ``make lib`` 7 s, signoff 32 s). Within one ``signoff run``
the checks overlap, so the sum of the checks above (76 s of CPU time) is larger
than that run's own CPU time (58.7 s), and the total above is an upper bound.
The costs of ``guvora cell`` were measured in the clone with
``taskset -c 0,1 bash .ci/step cell env PYTHONPATH=. .venv/bin/python3 -m guvora
cell INV_X1 FILL``, once after removing build/lut (2.1 s) and once with the
tables in place (0.7 s), and the faults check as the other signoff checks.

Growth
------

Each new row cell adds one kit DRC run of about 11 CPU seconds, its extraction
and match, and a larger abutment array. A combinational cell adds one arc deck
per sensitised side state of each input at each corner (about 1.1 CPU seconds
for 50 transients) and a leakage deck, and signoff's logic and arcs checks about
1.5 CPU seconds per corner. The benches and the faults are added to this table
with their counts and measured costs as they are built. Sizing needs the tables
of MN33 and MP33 at slow_3p0V_125C only, which are built once in each build
folder.
