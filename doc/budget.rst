CI time budget
==============

CI must end within 60 minutes on two cores. Each step below is given as its
count of tool runs times the measured cost of one, in CPU seconds. A step that
keeps both cores busy (``guvora lib`` and its pool of ngspice runs, and
``signoff run``) takes half its CPU time on two cores. The install and the unit
tests run on one core, so they take their CPU time.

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
     - 18.1
     - 18.1
     - 18.1
   * - unit tests
     - 105 tests, two of them ``make lib`` in a copy of the project
     - 0.28
     - 29.9
     - 29.9
   * - ``guvora cell`` (draw)
     - 2 cells
     - 0.4
     - 0.8
     - 0.4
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
     - 3 clean-copy runs, all waiting for their parts
     - 0.8
     - 3.6
     - 1.8
   * - signoff lef, original, routed, rebuilt
     - file reads
     -
     - 5.0
     - 2.5
   * - total
     -
     -
     - 132
     - 90

``.ci/run`` on the clean clone took 76 s of wall-clock time in all (install
18 s, tests 24 s, ``make lib`` 6 s, signoff 28 s). Within one ``signoff run``
the checks overlap, so the sum of the checks above (76 s of CPU time) is larger
than that run's own CPU time (52.0 s), and the total above is an upper bound.

Growth
------

Each new row cell adds one kit DRC run of about 11 CPU seconds, its extraction
and match, and a larger abutment array. A combinational cell adds one arc deck
per sensitised side state of each input at each corner (about 1.1 CPU seconds
for 50 transients) and a leakage deck, and signoff's logic and arcs checks about
1.5 CPU seconds per corner. The benches and the faults are added to this table
with their counts and measured costs as they are built.
