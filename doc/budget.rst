CI time budget
==============

CI must end within 60 minutes on two cores. Each step below is given as its
count of tool runs times the measured cost of one, in CPU seconds, and its
two-core time is the CPU time divided by two. Characterisation, the benches and
signoff's own runs share the cores, so CPU time is the figure that adds up.

The costs were measured on 2026-12-19 on a machine of this project's kind,
with the work pinned to two cores: the CI steps by ``.ci/run`` on a clean clone
(``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``), and each signoff check by
``taskset -c 0,1 bash .ci/step CHECK signoff run signoff/guvora.toml --only
CHECK``. A signoff run spends about 1.1 s of CPU time on start-up and reading
the configuration, which is taken off each check's time before it is divided
by the count of runs.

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
     - 10.1
     - 10.1
     - 5.1
   * - unit tests
     - 60 tests
     - 0.06
     - 3.8
     - 1.9
   * - ``make lib`` (draw, LEF)
     - 2 cells
     - 0.5
     - 1.0
     - 0.5
   * - signoff drc
     - 2 kit DRC runs
     - 10.9
     - 22.9
     - 11.5
   * - signoff abutment
     - 1 kit DRC run on the abutted array
     - 21.8
     - 22.9
     - 11.5
   * - signoff lvs
     - 2 extractions and matches
     - 0.55
     - 2.2
     - 1.1
   * - signoff pex
     - 2 extractions
     - 0.5
     - 2.1
     - 1.1
   * - signoff logic
     - 2 ngspice runs of the FILL bench
     - 0.55
     - 2.2
     - 1.1
   * - signoff spec
     - 2 ngspice runs of the FILL bench
     - 0.5
     - 2.1
     - 1.1
   * - signoff lef, original, rebuilt, faults
     - file reads
     -
     - 5.4
     - 2.7
   * - total
     -
     -
     - 75
     - 38

``.ci/run`` on the clean clone took 39 s of wall-clock time in all, which agrees
with the two-core estimate. Within one ``signoff run`` the checks overlap, so
the sum of the checks above is larger than that run's own CPU time (44 s).

Growth
------

Each new row cell adds one kit DRC run of about 11 CPU seconds, its
extraction and match, and a larger abutment array. The benches, the
characterisation and the faults are added to this table with their counts
and measured costs as they are built.
