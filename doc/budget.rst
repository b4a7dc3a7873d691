CI time budget
==============

CI must end within 60 minutes on two cores. ``make check`` characterises the
library once, in its lib step, and the unit tests read that build. The ngspice
pool starts as many runs as the process has cores (``os.sched_getaffinity``),
so a run pinned to two cores keeps two simulations going. Each step below is
given as its count of tool runs times the measured cost of one, in CPU
seconds. A step that keeps both cores busy (the pool of ``guvora lib``, the
kit's DRC deck of the shuttle tile and ``signoff run``) takes about half its
CPU time on two cores. The unit tests and the install run mostly on one core.

The figures were measured on 2026-12-21 on a machine of this project's kind,
with the work pinned to two cores. The steps are from ``.ci/run`` on a clean
clone of commit 2684c2b (``HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``),
with the arc decks at a 10 ps maximum step, which took 1039 s and whose
``signoff run`` ended SIGNOFF OPEN. The two batches of
``guvora lib`` are the wall and ngspice CPU times that it prints for each. The signoff checks named below were timed alone in a build of
commit 11d9af5 by ``taskset -c 0,1 bash .ci/step CHECK signoff run
signoff/guvora.toml --only CHECK``.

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
     - 12.0
     - 12.0
     - 12
   * - ``guvora cell``, ``signoff extract`` and the views
     - the tables of MN33 and MP33 at slow_3p0V_125C, 3 cells drawn (INV_X1 and MAJ3_X1 from their records), 1 extraction
     - 15.6
     - 15.6
     - 14
   * - ``guvora lib``: INV_X1 and MAJ3_X1
     - 25 ngspice runs: 7 arc decks of 84 transients and 2 leakage decks at each corner, and the 7 arc decks of the
       spec's figures at slow_3p0V_125C (one point of 2 transients each, 3.6 CPU s together alone on one core)
     - 5.9
     - 146.5
     - 73
   * - ``guvora lib``: DFFR_X1
     - 134 ngspice runs: at each corner 3 arc decks of 42 transients, 54 constraint searches, 4 setup and
       hold searches with CLK low for 0.8 ns and 4 pulse searches of about 10 transients each, one pins deck
       and one leakage deck
     - 4.5
     - 600.6
     - 301
   * - unit tests on the lib step's build
     - 935 tests, with ngspice runs of their own (second simulations of the pulse widths, a setup, the FO4 chain,
       an off-grid point, a hand-calculated energy, MAJ3_X1's spec point against the Liberty, and the lightest load's
       column of every delay and transition table at typ_3p3V_25C under a 1 ps step, 72 s of it), 4 runs of
       ``guvora loop`` of up to eight iterations and 7 that stop on bad input or a failing tool, in copies of the
       project, three finger cases through signoff's
       drc, lvs and lef, one run of the kit's DRC deck over the split-poly cases, iverilog over the adder and the
       accumulator, OpenROAD's timer once, OpenSTA six times and the path test's typical chain
     - 0.48
     - 445.5
     - 332
   * - ``make paths``
     - 2 ngspice runs of the chain's 16 cells over 24 ns, 2 OpenSTA runs
     - 8.0
     - 15.9
     - 10
   * - ``make block``
     - 1 ORFS run of stage 2 and the timer at both corners
     - 69.8
     - 69.8
     - 57
   * - ``make shuttle``
     - 5 KLayout and kit scripts (17.1 s) and 1 run of the kit's full deck with density on two processes (213.5 s)
     - 231.3
     - 231.3
     - 129
   * - ``signoff run``
     - 1 run of every check, among them ``arcs`` (63.7 CPU s alone), ``logic`` (21.5 CPU s) and ``spec`` with the bench
       dffr_seu (74.2 CPU s, 16 bisections of 10 transients)
     - 210.5
     - 210.5
     - 110
   * - total
     -
     -
     - 1748
     - 1039

``guvora loop`` itself is never part of CI. One iteration of it takes about
2 s for INV_X1 and 4 s for MAJ3_X1 on six cores (an extraction and the
iteration's 1 or 6 arc decks), so the 11 iterations that wrote MAJ3_X1's record
took under a minute.

Against the run of commit 9fde463 (732 s: lib 235 s, tests 236 s), whose arc
decks ran at 20 ps, the 10 ps step added 52.7 CPU s to the batch of INV_X1 and
MAJ3_X1 (93.8 CPU s then), and the unit test of the lightest load 72 s to the
tests. DFFR_X1's batch took 600.6 CPU s, against 353.4 and 483.0 CPU s in the
runs of commits 9fde463 and 0f2b275 under gear at 20 ps. Its CPU time varies
by about a third from run to run on the same machine, so what its arc decks'
new setting costs is lost in that spread. The run of commit aa60eb8, the last
at 20 ps, took 961 s: install 13 s, lib 320 s, tests 308 s, paths 10 s, block
64 s, shuttle 134 s and signoff 111 s.

The run of commit f24b2ab, with the first core of DFFR_X1, took 730 s: install
11 s, lib 282 s (453.1 CPU s for DFFR_X1's 126 runs), tests 189 s, paths 5 s,
block 35 s, shuttle 95 s and signoff 113 s. The run of commit 11d9af5, before
the layout loop, took 689 s: install 12 s,
lib 263 s, tests 128 s, paths 7 s, block 53 s, shuttle 96 s and signoff 130 s.
The same command on a clean clone of commit 70d226d, on the same machine and
on the same day, took 1279 s: install 14 s, tests 552 s, lib 376 s, paths 8 s,
block 56 s, shuttle 106 s and signoff 167 s. Its unit tests ran a second
``make lib`` in a copy of the project (376 s of their 552 s in a run of the
tests alone), and its pool started eight ngspice runs on the two cores. The lib step's CPU time fell from 743 s to
510 s with the deck settings below. Every item that signoff passed in the
earlier run passed again, at both corners, and none changed its status.

The wall-clock times of a step vary by about a fifth from run to run. An
earlier clean clone of commit 5f5c41f, which differed from 11d9af5 in the
searches' integration method, the lib step's time lines, the study scripts and
the documents, took 643 s in all, with the unit tests in 98 s and ``signoff run`` in 91 s.

Unit tests
----------

Two unit tests took 20 s or more in the run above (``.ci/tests`` prints
every such test with ``--durations-min=20``):
``test_lightest_load_tables_agree_with_a_1ps_run`` 72.5 s and
``test_lib_that_cannot_measure_keeps_the_views`` 23.8 s. The largest earlier
cost, 376 s in the setup of the ``built`` fixture, is gone, because the fixture
hands the tests the lib step's build. The ngspice runs that the tests make are
second simulations by design: their own sweeps, chains and hand calculations,
and the lib step's arc decks cut to the lightest load under a 1 ps step, a
tenth of the lib step's. The path test's typical chain is the one that ``make
paths`` runs after the tests. ``make test`` alone still builds
a library of its own, which takes as long as the lib step.

ngspice settings
----------------

Each kind of deck has its own ngspice options and maximum step (``decks`` in
pdk/characterisation.yaml, and ``OPTIONS`` and ``MAX_STEP_NS`` in guvora/rad.py
for the strike decks). They were chosen by ``env PYTHONPATH=.
.venv/bin/python3 -m guvora.scripts.options_study``. The study runs one point
of each kind at typ_3p3V_25C under a tight setting (gear, reltol 1e-4, a 1 ps
maximum step) and under every combination of gear or trapezoidal integration,
reltol 1e-4 or 1e-3 and a maximum step of the earlier value, 20 ps or 50 ps.
The two arc kinds run at four points, 0.03 and 0.2 ns by 2 and 13 fF, so that
the lightest load with the sharpest input, where the output edge is the
shortest of the table, is judged beside the middle point, and their
candidates add maximum steps of 5 ps and 10 ps.
A continuous figure (a delay, a slew, an energy, a charge, a struck node's
peak excursion and its recovery at half the critical charge) holds when it
lies within 1% or 2 ps of the tight run. A searched figure (a constraint, a
pulse width, a critical charge) holds when the setting decides a single run at
0.97 and at 1.03 times the tight run's value as the tight setting does. Of the
settings that hold every figure of a kind, the one of least CPU time is kept,
a setting's cost being the median of five runs of its point.

.. list-table::
   :header-rows: 1

   * - kind
     - point
     - earlier setting
     - chosen setting
     - largest change of the chosen setting
     - CPU s, tight / earlier / chosen
   * - combinational arc
     - MAJ3_X1, A to X with B low and C high, at 0.03 and 0.2 ns and at 2 and 13 fF, both edges
     - trapezoidal, 1e-3, 20 ps (misses: rise slew at 0.2 ns and 2 fF +4.81%, +2.7 ps)
     - trapezoidal, 1e-3, 10 ps
     - fall slew at 0.2 ns and 2 fF +1.41% (+0.8 ps)
     - 3.4 / 0.66 / 0.67
   * - flip-flop arc
     - DFFR_X1, CLK to Q rise and fall, at 0.03 and 0.2 ns and at 2 and 13 fF
     - gear, 1e-3, 20 ps (misses: six slews, by up to +8.59%, +4.9 ps, on the fall at 0.03 ns and 2 fF)
     - trapezoidal, 1e-3, 10 ps
     - rise slew at 0.03 ns and 2 fF +1.30% (+0.8 ps)
     - 17.6 / 2.13 / 2.80
   * - constraint search
     - DFFR_X1, every setup, hold, recovery and removal at the middle point (0.2 ns on both slews)
     - gear, 1e-4, 20 ps (misses: the hold of D rising passes at 1.03 times)
     - trapezoidal, 1e-3, 50 ps
     - the tight run's decisions
     - 158.2 / 21.0 / 16.1
   * - pulse-width search
     - DFFR_X1, the widths of CLK high and low and of RESET_B with CLK low and high, 0.03 ns edges
     - gear, 1e-4, 20 ps
     - trapezoidal, 1e-3, 50 ps
     - the tight run's decisions
     - 109.0 / 15.6 / 11.7
   * - critical-charge bisection
     - DFFR_X1's master struck towards VDD at 0.25 T with 0 stored (92.6 fC tight)
     - gear, 1e-4, 10 ps
     - gear, 1e-3, 50 ps
     - recovery +0.1 ps, excursion -0.03%, and the tight run's decisions
     - 41.5 / 8.2 / 4.2
   * - path test's chain
     - 11 stages, delay and slew of each for both input edges (44 figures)
     - gear, 1e-4, 5 ps
     - trapezoidal, 1e-3, 5 ps
     - a slew +0.25% (+0.2 ps)
     - 27.1 / 6.9 / 5.6

The rows of the combinational and the flip-flop arc are from a run of
``options_study --kind combinational_arc --kind flip_flop_arc --workers 6``
at commit edfe78e, on cores 2 to 7 (``taskset -c 2-7``). The rows of the
critical charge and the path chain are from one run of the study at commit
6500f11 with three workers. The two search rows are from a run of ``options_study --kind
constraint_search --kind pulse_search --workers 5`` with the script of commit
11d9af5, after
the first run had judged only the two setups and picked gear with reltol 1e-3
for the searches. Under that setting the hold of D rising still passes at 1.03
times the tight value (-273.6 ps) where the tight run fails, and so does it
under the earlier setting, while every trapezoidal setting decides as the tight
run does. The hold of D falling and the removal pass at both factors under
every setting. A search resolves its value only to its last bracket of 15.6
ps, which is wider than 3% of these two, so the point at 1.03 times can lie on
the passing side, and their decisions show less than the others.

Every maximum step of 20 ps or 50 ps misses on the chain, by up to 30% on a
slew, and on both arc kinds, by up to 35.4% on a slew at the lightest load
(the flip-flop under gear, 1e-3 and 50 ps). Every candidate of 5 ps or 10 ps
holds both arc kinds. The costs of a kind's candidates lie within a few tens
of percent of one another, and three runs of the study picked differently for
four kinds among settings that all held, so the choice between two holding
settings is a matter of noise: at 10 ps the flip-flop arc costs 2.84 CPU s
under gear and 2.80 s under trapezoidal integration, which lies closer to the
tight run (1.30% against 2.48%). The path test's stage ratios and signoff's
items were judged again on the library that these settings give
(Characterisation, section Path test, and the run above).

TMRDFFR_X1
----------

TMRDFFR_X1 is projected from one stand-in, three extracted DFFR_X1 whose Q
outputs feed three MAJ3_X1 voters, each loaded by an INV_X1 (168 devices), and
a smaller one of two DFFR_X1 and one voter (98 devices). ``taskset -c 0,1 bash
.ci/step standin env PYTHONPATH=. .venv/bin/python3 -m guvora.scripts.standin
--repeats 1`` at commit 1e60a5b ran each at both corners and under each
setting, beside one DFFR_X1 alone (42 devices). A 40 ns transient with a 5 ns
clock costs, in CPU seconds:

.. list-table::
   :header-rows: 1

   * - netlist
     - gear, 1e-4, 1 ps
     - gear, 1e-4, 10 ps
     - gear, 1e-4, 20 ps
     - gear, 1e-3, 20 ps
     - trapezoidal, 1e-4, 50 ps
   * - DFFR_X1 (42)
     - 22.7 / 24.3
     - 4.9 / 5.1
     - 1.9 / 2.2
     - 1.6 / 2.1
     - 1.2 / 1.2
   * - two copies (98)
     - 56.0 / 55.1
     - 10.8 / 11.2
     - 4.5 / 4.6
     - 3.2 / 3.9
     - 2.9 / 2.2
   * - three copies (168)
     - 78.5 / 82.1
     - 14.8 / 12.1
     - 8.4 / 10.5
     - 7.8 / 7.9
     - 4.6 / 4.2

Each cell gives typ_3p3V_25C / slow_3p0V_125C. Against the 1 ps run every
CLK to Q delay of these settings stayed within 1% or 2 ps, the largest change
being 3.7 ps (0.57%). Gear with reltol 1e-3 at 50 ps missed by up to 15.4 ps
(2.4%) at typ_3p3V_25C. A strike of 500 fC on one copy's slave, from the state
settled at 0.15 T to 0.95 T, costs 1.67 / 1.39 CPU s on three copies under the
strike decks' setting (gear, 1e-3, 50 ps), with 0.5 s of it spent reading the
netlist, and its figures stay within 0.1 ps of the 1 ps run. The three copies
cost 3.7 to 4.9 times one DFFR_X1 under the flip-flop arcs' setting and under
trapezoidal integration at 50 ps with reltol 1e-4, the nearest measured to the
searches' setting. That is about their ratio of devices, so the
characterisation is projected at 4 times DFFR_X1's. The drawn checks, the
fault's build and the block are estimates, not measurements.

.. list-table::
   :header-rows: 1

   * - TMRDFFR_X1 item
     - runs
     - cost of one (CPU s)
     - CPU s
     - two cores (s)
   * - characterisation at both corners, read on Q and on QA, QB and QC
     - the 126 runs of DFFR_X1 at 4 times their cost
     - 13.2
     - 1666
     - 833
   * - strike bench tmr_seu
     - about 900 strikes in 8 processes (corner, state and phase)
     - 1.53
     - 1381
     - 690
   * - capture and reset benches
     - 1 run of 40 ns and 2 of 10 ns at each corner
     - 7.9
     - 24
     - 12
   * - fault tmr_clock_cut
     - ``make cell``, one extraction and the capture bench at both corners
     - 26
     - 26
     - 13
   * - signoff's drawn, logic and arcs checks on the cell
     - DFFR_X1's share of ``logic`` and ``arcs`` (their 85 CPU s less about 10 s for INV_X1 and MAJ3_X1) at 4 times, and an estimated
       60 CPU s of drawn checks on a cell five times DFFR_X1's area
     - 360
     - 360
     - 180
   * - block stage 3 and its shuttle tile
     - ORFS, the routed check and the kit's deck on a block about three times the area of stage 2, estimated
     - 290
     - 290
     - 145
   * - total added
     -
     -
     - 3747
     - 1873

With the 730 s of the run of f24b2ab, CI would take about 2600 s on two cores,
44 minutes, which leaves about 16 minutes under the 60. The characterisation and the strike bench
make up four fifths of the addition. Constraint searches that start from the
neighbouring grid point's bracket would save about three of their ten
transients, about 375 CPU s (190 s on two cores) for TMRDFFR_X1 at both corners, and are
the first reserve if the drawn cell costs more than its stand-in.

Growth
------

Each new row cell adds one kit DRC run, its extraction and match, and a larger
abutment array. A combinational cell adds one arc deck per sensitised side state
of each input at each corner (84 transients, about 4.5 CPU s on average in
the run of 11d9af5), one deck of two transients for each such arc at
slow_3p0V_125C if its spec is judged, and a leakage deck, and signoff's logic and arcs checks a few
CPU seconds per corner. A flip-flop adds, at each corner, three arc decks, 58
searches and two decks of its own, about 420 CPU s for DFFR_X1 at both
corners (210 s on two cores). A cell in the path test's chain adds a few
stages to its two ngspice runs. Each stage of the block adds cells to one ORFS
run, whose cost lies mostly in detailed routing, and to the kit's DRC and LVS
of the routed check. The shuttle deck's cost follows the tile's area, which
the block sets. Sizing needs the tables of MN33 and MP33 at slow_3p0V_125C
only, which are built once in each build folder.
