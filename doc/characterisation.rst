Characterisation
================

The timing, power and logic views of every cell come from the project's own
ngspice runs on the netlist that ``signoff extract`` writes from the drawn GDS.
``guvora lib`` extracts the cells, characterises them at both corners of the
specification and writes ``build/views/guvora_typ_3p3V_25C.lib``,
``build/views/guvora_slow_3p0V_125C.lib`` and ``build/views/guvora.v``.
``make views`` copies them to ``views/`` for commit.

Method
------

A combinational cell is characterised by ``CombinationalTest``
(guvora/benches/combinational.py). Each input that can move an output gives
one arc for every side state that sensitises it. One ngspice process runs
every point of an arc, both output edges over the whole slew and load grid, in
its own control block, so the models are loaded once per arc. A second process
per cell and corner solves the operating point of every input state for
leakage. Each process runs with one thread in its own folder under
``build/char/CORNER/CELL``, and a pool of threads keeps as many processes
running as the machine has cores.

Each deck opens with the kit's model libraries for the corner (the sections are
listed in pdk/sg13g2.yaml and filled in from the corner of the specification),
includes the extracted netlist as it is, drives the input from an ideal source
with the driver-shaped edge described below and loads the output with an ideal
capacitor. The MOS
devices of the extracted netlist carry ``pre_layout=0``, so the models add no
layout estimate of their own. The transient settings are in
pdk/characterisation.yaml.

An arc transient runs with trapezoidal integration and a relative tolerance
of 1e-3 under a maximum step of 10 ps, which is held further to a tenth of the
input edge scaled to the full swing (``steps_per_edge``), 5 ps at 0.03 ns.
The 20% and 80% crossings are interpolated between the solver's points, so
the step must resolve the output edge as well as the input: with too few
points on it an S-shaped edge reads long while its 50% point stays. The
shortest output edges are at the lightest load: in views/guvora_typ_3p3V_25C.lib
of commit 95dc418, 25.3 ps from 20 to 80% for INV_X1's falling output at
0.03 ns, 52.7 ps for MAJ3_X1 and 57.8 ps for DFFR_X1's CLK to Q.
A unit test holds that column against a 1 ps step (section Checks). The
settings were chosen by the options study (CI time budget, section ngspice
settings).

.. list-table::
   :header-rows: 1

   * - figure
     - measured as
   * - delay
     - input crossing 50% of VDD to output crossing 50% of VDD
   * - slew
     - output between 20% and 80% of VDD
   * - input slew
     - the input edge's time between 20% and 80% of VDD
   * - internal energy
     - energy drawn from VDD from the start of the input ramp until the output has settled, less the static
       power of the starting state over that window, and less the load's C·VDD² when the output rises
   * - pin capacitance
     - charge delivered by the input source from the start of its edge to the end of the window given under
       Pin capacitance, divided by the part of VDD that the window covers, averaged over the side states, for
       each input edge (``rise_capacitance``, ``fall_capacitance``). ``capacitance`` is the larger of the two
   * - leakage
     - power drawn from VDD and the input sources at the operating point of each input state.
       ``cell_leakage_power`` is the mean of the states

Every transient must start with the output at its rail and end with it within
1% of VDD of the other rail, and every threshold must be crossed. A run that
fails, a file that ngspice did not write, a threshold that is never crossed or
an output that does not settle stops ``guvora lib`` with one error line, and
nothing under build/views is replaced.

Where an arc has more than one sensitising side state, it is written once for
each state, with that state as its ``when`` and ``sdf_cond``, beside a default
arc with no condition. The default arc holds at each point the delay of the
slowest state and the slew of that same state, and its energy is the mean over
the states. OpenSTA takes the conditional arc of the state that
``set_case_analysis`` or tied inputs set, and with free side inputs it times
every arc and keeps the worst.

Input edge
----------

The input edge is the rising output of INV_X1 driving one INV_X1, taken from
the extracted netlist at typ_3p3V_25C with a 0.2 ns ramp into the stage before
it. ``guvora edge`` writes it as ``waveform`` in pdk/characterisation.yaml, in
units of its 20 to 80% time, from 0.5% to 99.5% of the swing, and the same
points are given to signoff as ``[models] waveform``. The characteriser scales
the shape so that its 20 to 80% time is the slew index and mirrors it for a
falling input.

The figures below are from the cells of commit f24b2ab. With a linear ramp
of the same 20 to 80% time, the same window and point
(``capacitance_study --ramp --run``, then ``guvora paths --liberty
build/study/ramp/w0.65_3_2`` with a copy of pdk/characterisation.yaml that
has no ``waveform``, so that the ramp also drives the chain), OpenSTA was
5.2% (typ_3p3V_25C) and 6.4% (slow_3p0V_125C) fast on stage u2 of the path
test, a MAJ3_X1 stage that drives a rising output from pin A. With the
driver-shaped edge (``make paths``) every MAJ3_X1 stage with a rising output
lies within 2.3% at both corners, so the edge was kept after the resize. The
INV_X1 stages pay for it: with the ramp they lie between 0.915 and 1.041 of
ngspice, and with the driver-shaped edge between 0.964 and 1.087. Over both
corners the ramp left 27 of the 44 stages past 5%, and the driver-shaped edge
25. With the ramp the fewest was 25, at a window of 0.8 at the fourth slew
and second load and at a window of 0.95 at the second slew and first load.

Pin capacitance
---------------

The charge that the input source gives is taken only up to the input's 65%
crossing, at the third slew (0.15 ns) and the second load (6.5 fF, one
INV_X1 input). A ramp and a driver-shaped edge both cross it at a defined time,
while the driver's tail above 99% has no defined end. The charge that a gate
draws after the window is mostly its Miller charge, which arrives while its
own output moves. It still stretches the driver's edge between its 50% and
100% points, so no single capacitance gives both the driver's delay and its
slew, and the path test lists the stages where the slew is short.

The window and the point were chosen on the path test by ``env PYTHONPATH=.
.venv/bin/python3 -m guvora.scripts.capacitance_study --run``, which rebuilds
library copies from one characterisation's waveforms for windows of 0.5 to
0.95 and, for each, the grid mean and six grid points near the X1 paths, and
runs the chain on each copy. In the study's run on commit e87598d, before
the resize of INV_X1 and MAJ3_X1, a window of 0.65 at 0.15 ns and 6.5 fF and
a window of 0.7 at 0.1 ns and 2 fF gave the fewest stages past 5% (22 of 44),
with every path within 3% at both corners, and the first was taken because its
point lies where X1 paths run. From 0.6 to 0.95 the other choices left 23 to
27 stages past 5%, and the point at the first slew (0.03 ns) 29 to 36. The
grid mean at 0.7 put the typical falling path 3.5% slow, and a window of 0.5
left 29 to 39 stages past 5%.

The study was run again on the cells of commit f24b2ab, and the window and
point were kept. The chosen window and point leave 25 of 44 stages past 5%,
with every path within 3% at both corners (the typical falling path is the
largest, at 1.028). Three other choices leave 24. The same window at 0.1 ns
and 2 fF keeps every path within 3% (1.025), while the grid mean at 0.75 and
a window of 0.8 at 0.2 ns and 6.5 fF put the typical falling path 4.0% and
4.1% slow. From 0.6 to 0.95 the other choices left 24 to 32 stages past 5%,
and the point at the first slew 30 to 38. The grid mean at 0.7 put the
typical falling path 3.6% slow, and a window of 0.5 left 30 to 40 stages past
5%.

A receiver capacitance split at the input's 50% crossing was not kept. OpenSTA
3.1.0 reads a ``receiver_capacitance`` group without a warning but none of its
delay calculators (``dmp_ceff_elmore``, ``dmp_ceff_two_pole``, ``lumped_cap``,
``arnoldi``, ``prima``, ``ccs_ceff``) changed a driver's delay or slew when
the two values of a receiving pin were set to 8 fF and 14 fF against a single
10 fF.

On the falling output the internal energy is negative at fast input edges. The
rising input returns the charge of the PMOS gate to VDD through its gate to
source and gate to well capacitance, and this is more than the short-circuit
current draws. The rise and fall values together give the energy of a whole
cycle, which is what a power tool adds up.

Grid
----

The tables are 7 slews by 6 loads, with the same indices at both corners.

.. list-table::
   :header-rows: 1

   * - index
     - values
     - reason
   * - input slew (ns)
     - 0.03, 0.1, 0.15, 0.2, 0.3, 0.7, 1.5
     - from a sharp edge to beyond the slowest output slew of INV_X1 at its largest load at
       slow_3p0V_125C. The points at 0.15 and 0.2 ns lie where X1 paths run, between the FO1 and
       FO4 slews of INV_X1, and the 5 by 5 grid without them interpolated INV_X1's delay 4 to 6% fast
       there at typ_3p3V_25C
   * - load (pF)
     - 0.002, 0.0065, 0.013, 0.026, 0.045, 0.064
     - fan-outs of about 0.3, 1, 2, 4, 7 and 10 of INV_X1, whose input is 5.5 fF to 6.3 fF. An X1 cell is meant
       to drive up to about ten X1 inputs. The point at 13 fF is the fan-out of two

Each input pin has ``max_transition`` at the last slew and each output has
``max_capacitance`` at the last load, so a tool never reads the tables beyond
their range.

Between the indices, at 0.17 ns and 10 fF, INV_X1's interpolated delay lies
within 1% of ngspice on the extracted netlist at both corners (0.992 rise and
0.991 fall at typ_3p3V_25C, 0.993 and 0.994 at slow_3p0V_125C, table over
ngspice), and its slew within 0.3%. These ratios are from ``CombinationalTest``
run at that one point on build/extracted/INV_X1.spice, as
tests/test_characterisation.py runs it, against the tables of views/, after
``make lib`` on commit f24b2ab.

The ``specify`` delay of each path in build/views/guvora.v is the typical
Liberty value of that arc's default table at the middle slew (0.2 ns) and the
third load (13 fF), written with the same digits.

INV_X1
------

INV_X1 is built from its record, cells/INV_X1.sizes.yaml (pull-down 0.895 um,
pull-up 2.060 um, one finger). The figures below are at the fifth slew
(0.3 ns) and fourth load (26 fF), read from
build/char/CORNER/INV_X1/figures.json after ``make lib`` on commit f24b2ab.

.. list-table::
   :header-rows: 1

   * - corner
     - delay rise (ps)
     - delay fall (ps)
     - slew rise (ps)
     - slew fall (ps)
     - energy rise (fJ)
     - energy fall (fJ)
   * - typ_3p3V_25C
     - 251.6
     - 231.7
     - 222.6
     - 209.7
     - 63.1
     - -9.6
   * - slow_3p0V_125C
     - 335.8
     - 330.9
     - 315.1
     - 297.8
     - 46.4
     - -11.1

.. list-table::
   :header-rows: 1

   * - corner
     - pin A rise (fF)
     - pin A fall (fF)
     - leakage, A low (pW)
     - leakage, A high (pW)
   * - typ_3p3V_25C
     - 6.273
     - 5.823
     - 0.069
     - 0.642
   * - slow_3p0V_125C
     - 5.847
     - 5.523
     - 10.1
     - 101.2

MAJ3_X1
-------

Each input of MAJ3_X1 moves X only while the other two differ, so each input
gives two arcs (A under B&!C and under !B&C), six in all, and the leakage
deck solves eight input states. With INV_X1's arc and leakage deck, ``guvora
lib`` runs 9 ngspice processes at each corner, 18 in all, each over the 84
points of its arc's two edges. Cells, section MAJ3_X1, gives MAJ3_X1's
figures. In the Liberty tables of commit f24b2ab the two side states of an arc
differ in delay by up to 43% (from A at typ_3p3V_25C, 1.5 ns and 2 fF), and
the slower one can change with the edge. From A at typ_3p3V_25C, 0.3 ns and
26 fF, the rise takes 460.9 ps under B&!C and 381.3 ps under !B&C, and the
fall 464.4 ps under !B&C and 415.4 ps under B&!C (``env PYTHONPATH=.
.venv/bin/python3 -m guvora point MAJ3_X1 A --slew 5 --load 4`` on commit
f24b2ab).

``guvora point CELL PIN [--slew N] [--load N] [--corner C]`` runs the arcs
of one input at one grid point (indices from 1, default the third of each) on three
netlists: the extracted one, the schematic with ``pre_layout=0``, and that
schematic with the extracted wiring lumped to VSS on each net
(guvora/benches/lumped.py). It prints the slower side state's delay of each
edge and the layout overhead, extracted over schematic.

DFFR_X1
-------

A flip-flop is characterised by ``FlipFlopTest`` (guvora/benches/sequential.py)
with the same thresholds, input edge, load and pool as a combinational cell.
``guvora lib`` runs and reads the combinational cells' decks first and the
flip-flop's after them, so that a table that cannot be measured stops the
run before the longer searches start. After a failed run the pool drops the
runs that have not started.
Every transient starts with RESET_B low at time 0, so that the operating point
has one solution, and then sets the flop by a history of edges 1 ns apart
before the edges that are measured. The settings are in the ``sequential``
section of pdk/characterisation.yaml.

.. list-table::
   :header-rows: 1

   * - table
     - index
     - runs at each corner
   * - CLK to Q, rise and fall (delay, slew, energy)
     - CLK slew by Q load, 7 by 6
     - 2 decks of 42 transients
   * - RESET_B to Q, fall (delay, slew, energy), with CLK low
     - RESET_B slew by Q load, 7 by 6
     - 1 deck of 42 transients
   * - setup and hold of D, each for D rising and falling
     - CLK slew by D slew, 3 by 3, and the middle point again with CLK low for 0.8 ns
     - 40 searches
   * - recovery and removal of RESET_B
     - CLK slew by RESET_B slew, 3 by 3
     - 18 searches
   * - minimum pulse width of CLK high, CLK low, and RESET_B with CLK low and with CLK high
     - scalar, at 30 ps edges
     - 4 searches
   * - pin capacitance and the energy of CLK edges that leave Q unchanged
     - at the capacitance point
     - 1 deck
   * - leakage
     - 12 states, with Q at 0 and at 1
     - 1 deck

The constraint tables take the first, middle and last slews of the index
(0.03, 0.2 and 1.5 ns), so that OpenSTA interpolates inside them. In every
setup and hold run CLK is high after the history and falls at the quick slew
2 ns before the capture edge (both at 50%), and at the middle point each
setup and hold is searched again with CLK low for 0.8 ns, the larger value
being published in Liberty and both being kept in figures.json
(``low_phases`` in pdk/characterisation.yaml). A
constraint is the offset of the constrained edge to the CLK edge, both at
50%, positive when the constrained edge comes first for setup and recovery
and when it comes after CLK for hold and removal. The flop passes an offset
when Q ends at the right level with no glitch past 50% and, except for
removal, its CLK to Q delay has grown by no more than 10% over a reference
run whose constrained edge lies 1 ns beyond the search bracket. A pulse width
is the least width that passes by the same rule. A RESET_B pulse passes when
Q falls once and stays at 0 after the release, and Liberty publishes the
larger of the widths found with CLK low and with CLK high.

Each search is one ngspice process. It runs the reference transient and then
bisects the bracket (-2 to 2 ns for constraints, 0.12 to 2 ns for pulses) in
8 steps, each one transient that is judged inside the control block. The
runs at the bracket's ends follow only when the steps saw no failure or no
pass, and a bracket that never flips is an error. ``check_results()`` judges
every step's waveform again in Python and stops on a verdict that differs
from the one ngspice printed. The value lies between the last failing and
the first passing offset, 16 ps apart for constraints and 7 ps for pulses,
and is interpolated in delay where the failing offset only missed the
push-out. The CLK and RESET_B arcs and the pins run use trapezoidal
integration, a relative tolerance of 1e-3 and a maximum step of 10 ps, and the
constraint and pulse searches the same integration and tolerance with a
maximum step of 50 ps (``decks`` in pdk/characterisation.yaml, chosen as the
CI time budget, section ngspice settings, describes).

The slave's transmission gate opens through its PMOS as soon as clk_n falls,
one inverter delay before clk_p rises and the master's input closes, so a D
rise just after the CLK rise can still pass and the hold of D rising is a few
ps above zero. Hold of D falling and recovery of RESET_B are negative.
Removal is positive, because RESET_B holds master_n and slave_n at 1 until
it rises, and a release too soon after the CLK rise lets the slave take the
master's new value. Both sums, setup plus hold and recovery plus removal, stay
at or above zero at every point, and the Liberty writer refuses a table where
they do not.

Figures at the middle point of the constraint tables (CLK and constrained
edges of 0.2 ns), from build/char/CORNER/DFFR_X1/figures.json of ``make lib``
on commit b0f30ee. Setup and hold are given with CLK low for 2 ns and for
0.8 ns before the capture edge, and Liberty takes the larger:

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - typ_3p3V_25C
     - slow_3p0V_125C
   * - setup, D rising, 2 ns / 0.8 ns low
     - 217.1 / 240.8
     - 387.0 / 384.1
   * - setup, D falling, 2 ns / 0.8 ns low
     - 311.7 / 304.1
     - 491.1 / 416.8
   * - hold, D rising, 2 ns / 0.8 ns low
     - 10.6 / 11.9
     - -2.1 / 26.1
   * - hold, D falling, 2 ns / 0.8 ns low
     - -218.8 / -125.0
     - -318.8 / 154.9
   * - recovery / removal of RESET_B
     - -183.1 / 328.1
     - -247.7 / 484.4
   * - minimum pulse width, CLK high / CLK low
     - 310.9 / 548.8
     - 487.2 / 894.6
   * - minimum pulse width of RESET_B, CLK low (published) / CLK high
     - 288.9 / 186.1
     - 450.5 / 274.2

At slow_3p0V_125C the 0.8 ns low phase is shorter than the published minimum
width of CLK low (894.6 ps), so the master has not settled from the previous
cycle when D moves. The falling-D hold then grows from -318.8 to 154.9 ps, and
Liberty publishes the larger, as it does for every setup and hold at the
middle point. On the first core at typ_3p3V_25C the two phases gave setups of
424.1 and 412.6 ps for D rising and 557.3 and 383.9 ps for D falling, from
the bench of commit ba468ea on the extracted first core of commit 2c63bef.

sign-off re-simulates every setup, hold, recovery and removal at one grid
point, expects the cell to work there and to fail 30% short of it, and leaves
minimum pulse widths unsimulated. The tests add:

- setup of D rising at the middle point against a deck that sweeps the D edge
  and reads where CLK to Q has grown by 10% (tests/test_sequential.py), to
  10 ps. Setup of D falling differs from it there by 35 ps, so a swapped edge
  fails (368.4 ps rising and 403.0 ps falling on the trial schematic, and
  367.6 ps from the sweep, from the test's search and sweep functions run
  outside pytest on commit f24b2ab);
- each pulse width at typ_3p3V_25C against a deck of the test's own that
  sweeps the width in 16 steps of 10 ps around the present value
  (tests/test_pulse_widths.py), to 17.3 ps, the sweep's step plus the
  search's last bracket. The two RESET_B widths differ by about 100 ps on the
  core of commit b0f30ee (288.9 ps with CLK low and 186.1 ps with CLK high),
  so a swapped clock level fails. A width that moves out of its window fails
  the test until the window is moved, and the windows of CLK low and of
  RESET_B with CLK high were moved for that core;
- the picking of the larger RESET_B width and of the constraint value, with
  unequal values in both orders, and a failed run, a missing measurement and a
  bracket that never flips, none of which writes a value.

FO4 delay
---------

``guvora fo4`` measures INV_X1 in a chain in which every stage drives four
copies of itself, on the extracted netlist and on the schematic with and
without the models' own layout estimate (``pre_layout``). The second stage is
measured, and the third gives the loads of the second their own load. The
figures below are from ``env PYTHONPATH=. .venv/bin/python3 -m guvora fo4``
after ``make lib`` on commit f24b2ab.

.. list-table::
   :header-rows: 1

   * - corner
     - netlist
     - fall (ps)
     - rise (ps)
   * - typ_3p3V_25C
     - extracted
     - 193.9
     - 210.7
   * - typ_3p3V_25C
     - schematic
     - 220.9
     - 249.0
   * - typ_3p3V_25C
     - schematic, pre_layout=0
     - 167.5
     - 183.4
   * - slow_3p0V_125C
     - extracted
     - 306.0
     - 312.7
   * - slow_3p0V_125C
     - schematic
     - 347.7
     - 367.6
   * - slow_3p0V_125C
     - schematic, pre_layout=0
     - 262.8
     - 270.2

The layout overhead of INV_X1, its extracted FO4 delay over the schematic delay
with ``pre_layout=0``, is 1.158 (fall) and 1.149 (rise) at typ_3p3V_25C. The
models' own estimate (the schematic column) is pessimistic for this layout. A
test holds that the extracted FO4 delays lie within 3% of the Liberty tables at
the chain's input slew and four times the pin capacitance. The ratios below
were read from views/guvora_CORNER.lib of commit 95dc418 as the test reads
them, at the chain's input slews of this run (197.6 ps at typ_3p3V_25C and
296.5 ps at slow_3p0V_125C). At slow_3p0V_125C both edges lie within 3%
(1.009 fall, 1.001 rise, table over chain). At typ_3p3V_25C the rise does too
(1.016), but the fall table gives 201.2 ps against 193.9 ps in the chain
(1.038), so that case stays in as a strict expected failure and a row of
signoff/pending.

Path test
---------

``guvora paths`` times a chain of eleven stages in OpenSTA (``sta``) from
views/guvora_CORNER.lib and simulates it in ngspice on the extracted cells of
build/extracted, at both corners. The chain's input is driven by the
characterisation's input edge with a 20 to 80% time of 0.2 ns, rising at
0.5 ns and falling at 12 ns, and every stage's delay (50% to 50%) and output
slew (20% to 80%) is read from both tools. OpenSTA gets the same input slew,
``set_case_analysis`` on the two tie nets and no wire load. ngspice's step is
limited to 5 ps. At typ_3p3V_25C every stage figure lay within 0.5% of a run
limited to 1 ps, which took 49 CPU seconds against 9.5, while a 10 ps limit
left output slews up to 2.2% off.

.. list-table::
   :header-rows: 1

   * - stage
     - cell
     - moving pin
     - tied inputs
     - extra INV_X1 loads
   * - u0, u1
     - INV_X1
     - A
     -
     - u1: one
   * - u2
     - MAJ3_X1
     - A
     - B = 1, C = 0
     -
   * - u3
     - INV_X1
     - A
     -
     -
   * - u4
     - MAJ3_X1
     - A
     - B = 0, C = 1
     - two
   * - u5
     - INV_X1
     - A
     -
     -
   * - u6
     - MAJ3_X1
     - B
     - A = 1, C = 0
     -
   * - u7
     - MAJ3_X1
     - C
     - A = 0, B = 1
     -
   * - u8
     - INV_X1
     - A
     -
     -
   * - u9
     - MAJ3_X1
     - B
     - A = 0, C = 1
     -
   * - u10
     - INV_X1
     - A
     -
     - one

The path delay must lie within 3% of ngspice and each stage's delay and slew
within 5%. A stage past its limit must have a row ``paths:CORNER:STAGE`` in
signoff/pending (STAGE is the instance and its output edge, as ``u4_rise``),
and a row under a stage within its limit fails the test, as does a row for a
stage that the chain lacks. ``make paths`` runs it with ``--pending
signoff/pending``, and ``make check`` runs it after the library.

The ratios below are OpenSTA over ngspice, from ``make paths`` (``env
PYTHONPATH=. .venv/bin/python3 -m guvora paths --pending signoff/pending``)
after ``make lib`` on commit 95dc418. The run passed with the rows of commit
a225f15, since every stage past its limit has its row.

.. list-table::
   :header-rows: 1

   * - stage
     - cell
     - typ delay
     - typ slew
     - slow delay
     - slow slew
   * - u0_fall
     - INV_X1
     - 1.015
     - 0.946
     - 1.008
     - 0.952
   * - u1_rise
     - INV_X1
     - 1.062
     - 0.905
     - 1.037
     - 0.882
   * - u2_rise
     - MAJ3_X1
     - 0.994
     - 0.982
     - 0.985
     - 0.977
   * - u3_fall
     - INV_X1
     - 1.029
     - 0.927
     - 1.025
     - 0.925
   * - u4_fall
     - MAJ3_X1
     - 1.009
     - 0.890
     - 1.002
     - 0.897
   * - u5_rise
     - INV_X1
     - 0.992
     - 0.923
     - 0.979
     - 0.918
   * - u6_rise
     - MAJ3_X1
     - 1.012
     - 0.967
     - 1.006
     - 0.962
   * - u7_rise
     - MAJ3_X1
     - 1.022
     - 0.994
     - 1.018
     - 0.992
   * - u8_fall
     - INV_X1
     - 1.049
     - 0.939
     - 1.044
     - 0.934
   * - u9_fall
     - MAJ3_X1
     - 1.006
     - 1.007
     - 1.002
     - 1.026
   * - u10_rise
     - INV_X1
     - 1.088
     - 0.932
     - 1.079
     - 0.938
   * - path_rise
     -
     - 1.016
     -
     - 1.008
     -
   * - u0_rise
     - INV_X1
     - 1.022
     - 0.961
     - 1.013
     - 0.959
   * - u1_fall
     - INV_X1
     - 1.067
     - 0.931
     - 1.041
     - 0.917
   * - u2_fall
     - MAJ3_X1
     - 1.018
     - 0.955
     - 1.010
     - 0.955
   * - u3_rise
     - INV_X1
     - 1.077
     - 1.002
     - 1.057
     - 0.989
   * - u4_rise
     - MAJ3_X1
     - 1.013
     - 0.875
     - 1.008
     - 0.864
   * - u5_fall
     - INV_X1
     - 0.984
     - 0.885
     - 0.964
     - 0.882
   * - u6_fall
     - MAJ3_X1
     - 1.020
     - 1.045
     - 1.013
     - 1.065
   * - u7_fall
     - MAJ3_X1
     - 1.041
     - 0.957
     - 1.037
     - 0.955
   * - u8_rise
     - INV_X1
     - 1.074
     - 0.969
     - 1.058
     - 0.963
   * - u9_rise
     - MAJ3_X1
     - 1.015
     - 0.971
     - 1.009
     - 0.973
   * - u10_fall
     - INV_X1
     - 1.039
     - 0.918
     - 1.038
     - 0.914
   * - path_fall
     -
     - 1.027
     -
     - 1.018
     -

Every MAJ3_X1 stage's delay lies within 5% (0.985 to 1.041). The misses are
of two kinds. INV_X1 stages run up to 8.8% slow on delay, and lie between
0.915 and 1.041 with the ramp, so the driver-shaped edge that brings MAJ3_X1
within 5% costs them. Slews run up to 13.6% short, most on u4 (three inputs),
u1 (two inputs) and u5 (MAJ3_X1's B), because the charge that the loads draw
after the capacitance window still stretches these edges. Of the 44 stages,
26 are past 5% and listed (8 on delay, 22 on slew). One of them is long
rather than short: the slew of u6_fall at slow_3p0V_125C is 6.5% above
ngspice, and its cause has not been studied. The library of the
previous method (5 by 5, linear ramp, charge to the end of the run, no
conditional arcs), run with a linear ramp into the chain, put 27 stages past
5% and the falling path 7.2% (typ_3p3V_25C) and 6.8% (slow_3p0V_125C) slow,
because each MAJ3_X1 stage took its slower side state.

OpenSTA 3.1.0 takes the delay of the conditional arc that case analysis
selects, but the slew that it carries to the next stage was seen to be the
larger one of the arcs that the case analysis disabled, in a two-arc library
whose tables were scaled by 1.2 and 0.8. On the library of commit 0037825
the side states of MAJ3_X1 were found to differ in output slew by less than
2%, so the chain was hardly touched. In the Liberty of commit f24b2ab they
differ by up to 16% (from C on a falling output, at 1.5 ns and 2 fF), and
how much of that reaches the chain has not been checked.

Checks
------

signoff's models checks simulate the Liberty again: logic, liberty and arcs
(delays and slews to 5% or 2 ps at one grid point, pin capacitance, leakage
and energy to a factor of 1.35). The tests in tests/test_characterisation.py
add what signoff does not hold tightly:

- the rise and fall energy of INV_X1 at 0.3 ns and 26 fF against a deck of its
  own, which integrates the VDD current on each output edge with ``meas``, takes
  the load's C·VDD² off the rise and takes the fall as the short-circuit part;
- the FO4 chain against the tables at both corners;
- INV_X1 at 0.17 ns and 10 fF, between the grid's indices, against the
  interpolated tables to 2%;
- the capacitance window on a deck of two known capacitors
  (tests/cases/capacitance_window.sp), with the ramp and with the
  driver-shaped edge;
- the committed ``waveform`` against ``guvora edge`` on the built INV_X1, and
  against signoff's ``[models] waveform``;
- each ``specify`` delay against its default table at the middle slew and the
  third load, and the conditional arcs against their states, their default
  and OpenSTA under case analysis (tests/test_conditional_arcs.py);
- the lightest load's column of every delay and transition table of INV_X1,
  MAJ3_X1 and DFFR_X1 at typ_3p3V_25C, default and conditional arcs, against
  the same decks under a 1 ps step to 5% or 2 ps (tests/test_light_load.py),
  where the output edge is the shortest and a step too long for it shows
  first; the bound is held with a figure just inside and just past each side
  of it, either way, and a garbled figure or a missing table fails;
- MAJ3_X1's delay from C at typ_3p3V_25C, the last slew (1.5 ns) and the
  first load, against the lumped schematic to 5% (tests/test_maj3.py). The
  two edges differ there by a fifth, so a swapped edge or the faster side
  state fails;
- synthetic edges with known delay, slew, energy and charge for one point, and
  for every way in which a measurement can fail.
