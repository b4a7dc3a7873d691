Sizing framework
================

Cells are sized in the way of the CUAS Cell Control framework paper (sections
II to IV). Generators name devices by generic names, the PDK layer maps each
name to a kit device, look-up tables give vth and uCox of that device over W
and L, and an iterated square-law loop turns a spec file's targets into widths.

PDK layer
---------

pdk/sg13g2.yaml holds two tables. ``devices`` gives each kit device its kind,
polarity, W and L limits, voltage class, maximum voltage, rated length, gate
oxide thickness and overlap capacitance (MOS), sheet resistance (resistors)
and the model library with its section at every corner of the
specification. The loader holds every limit against the kit's
sg13g2_tech.json and refuses a file whose figures differ, so the limits cannot
drift from the kit. ``map`` gives the kit device of each generic name.

.. list-table::
   :header-rows: 1

   * - generic name
     - kit device
     - class
     - rated length at the class voltage
     - source
   * - MN, MP
     - sg13_lv_nmos, sg13_lv_pmos
     - 1.2 V nominal, 1.65 V maximum
     - drawn minimum, 0.13 um
     - SG13G2 Process Specification, sections 2.1 and 2.2
   * - MN33, MP33
     - sg13_hv_nmos, sg13_hv_pmos
     - 3.3 V nominal and maximum
     - 0.60 um (NMOS), 0.50 um (PMOS)
     - SG13G2 Process Specification, sections 2.4 and 2.5
   * - NPN
     - npn13G2
     - bipolar
     -
     -
   * - RS, RP, RH
     - rsil, rppd, rhigh
     - resistors of 7, 260 and 1360 ohm/sq
     -
     - SG13G2 Process Specification, sections 2.7 to 2.9

The class of a name is read from its suffix (MN18 asks for 1.8 V, MN50 for
5.0 V), and a name without a suffix asks for the core class, the lowest
nominal class of the MOS devices. A device serves a class that lies between
its nominal class and its maximum voltage. The loader refuses a map entry whose
device is rated below the class of its name, so MN33 can never name
sg13_lv_nmos (the fault ``mn33_thin_oxide`` plants exactly that).

Note that the architecture gives the core devices a maximum of 1.5 V, while
the process specification, section 2.1, states VGS up to 1.65 V at 125 °C. The
file follows the process specification. Either value lies below 1.8 V, so no
mapping outcome depends on it.

``guvora map NAME --strategy strict|next-higher`` prints the outcome:

.. list-table::
   :header-rows: 1

   * - command
     - outcome
     - exit status
   * - ``guvora map MN33 --strategy strict``
     - exact: sg13_hv_nmos, its limits, class and rated length
     - 0
   * - ``guvora map MN18 --strategy next-higher``
     - promoted to the 3.3 V class of MN33, which the output states
     - 0
   * - ``guvora map MN18 --strategy strict``
     - refused, naming the device that next-higher would take
     - 3
   * - ``guvora map MN50`` under either strategy
     - refused, because no device of 5.0 V or more exists
     - 3

An unknown name, strategy or PDK (for example ``--pdk nokit``) and a garbled
or inconsistent PDK file stop with one line and exit status 2. Generators take
every model name through the map, and the deck headers of the benches list the
libraries and sections of the devices table.

Look-up tables
--------------

``guvora lut build NAME... --corner typ|slow`` writes
build/lut/sg13g2_NAME_CORNER.npz for each MOS name and corner. One ngspice
process builds one table. It places every W and L of the grid in parallel on a
common gate, sweeps the gate once at Vds of 0.1 V in 5 mV steps and then
solves one operating point at full drive, so the models load once. The grid is
8 widths and 6 lengths, spaced logarithmically over the device's limits and
snapped to the 5 nm grid (0.3 um to 10 um and 0.45 um or 0.40 um to 10 um for
the 3.3 V devices).

vth follows condition A.a2 of the process specification: a line fitted
through the five points around the steepest point of Id(Vgs) meets zero at
Vo, and vth is Vo less Vds/2. uCox is the value at which the square law gives
the saturation current at full drive (condition A.b2),
uCox = 2 Id L / (W (VDD − vth)²). Full drive is the corner's VDD (3.3 V at
typ_3p3V_25C, 3.0 V at slow_3p0V_125C), or the device's class voltage where
that is lower (1.2 V for the core devices). PMOS values are stored as
magnitudes. A file holds ``w_um``, ``l_um``, ``vth_v``, ``ucox_a_per_v2`` and a
JSON record of PDK, generic name, device, model library and section, corner,
temperature, bias, grid and ngspice version. A table whose record no longer
matches the PDK file is rebuilt on its next use.

``guvora.Session('sg13g2', corner='typ')`` opens the PDK layer at a corner,
and ``lookup(name, parameter, w, l, corner=None)`` returns ``vth`` or
``ucox`` at W and L in metres, bilinear in log W and log L. Sizes are compared
on the 5 nm grid, so 0.45e-6 m lies inside a table that starts at 0.45 um. A
missing table is built on first use, with its progress on standard error.

The typical tables against the process specification, at the points that it
names (``guvora lut build MN33 MP33 --corner typ`` with ngspice 45, read with
``Session.lookup``). The current is the square law at the stored vth and uCox.

.. list-table::
   :header-rows: 1

   * - device, W x L
     - vth (V)
     - specified vth (V)
     - uCox (uA/V²)
     - Id at 3.3 V (uA/um)
     - specified Id (uA/um)
   * - MN33, 10 x 0.45 um
     - 0.702
     - 0.63 to 0.77 (VTNHV10x045)
     - 73.6
     - 551.8
     - 480 to 640 (IDSNHV045)
   * - MP33, 10 x 0.40 um
     - 0.652
     - 0.59 to 0.71 (VTPHV10x04, magnitude)
     - 26.8
     - 234.7
     - 190 to 290 (IDSPHV04, magnitude)

The rated lengths lie between table lengths. The test
``test_lookup_at_the_rated_length_against_its_own_run`` in tests/test_lut.py
runs the table's deck at the exact sizes of INV_X1 at slow_3p0V_125C and holds
the lookup to 20 mV and 3% of it. A run of that deck on 2026-12-19 (ngspice 45)
gave these figures.

.. list-table::
   :header-rows: 1

   * - device, W x L
     - vth, own run (V)
     - vth, table (V)
     - uCox, own run (uA/V²)
     - uCox, table (uA/V²)
   * - MN33, 0.895 x 0.60 um
     - 0.651
     - 0.645
     - 55.7
     - 56.3
   * - MP33, 2.055 x 0.50 um
     - 0.599
     - 0.597
     - 19.3
     - 19.6

One table takes 1.3 s to 1.8 s as a whole command pinned to one core (medians
of five runs of ``farm-bench -n 5 --pin 0 -- .venv/bin/python3 -m guvora lut
build NAME --corner CORNER``: MN33 1.75 s and 1.34 s, MP33 1.42 s and 1.57 s at
typ and slow). Of this, 0.57 s is the start-up of guvora and the PDK layer
(``guvora map MN33`` under the same command).

Iterated square-law sizing
--------------------------

A spec file (specs/CELL.yaml) holds the targets only.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - ``load_ff``
     - the load that the output drives, in fF
   * - ``delay_ps``
     - the delay of the worst arc at slow_3p0V_125C, in ps, on the extracted
       cell at ``load_ff`` and the smallest input slew of the characterisation
       tables (30 ps), which is the figure that the Liberty file publishes
   * - ``balance``
     - output rise delay over fall delay. The worse edge takes ``delay_ps``
   * - ``area_um2``
     - upper bound on the cell area
   * - ``energy_fj``
     - upper bound on the internal energy of one output rise and one fall
       (the load's C VDD² left out), on the extracted cell at the same point
   * - ``tolerance``
     - share of a width within which the loop ends (default 0.01)
   * - ``iterations``
     - the loop counter (default 8)
   * - ``start``
     - starting width as a multiple of the device's minimum (default 2)

A generator sizes its devices in groups. A group is a network that drives
one edge of its stage, with its generic device, length and number of devices
in series (n), the edge of the cell's output that its switching makes, the
share of that edge's delay that its stage takes, and the load of its stage.
A single-stage cell drives the spec's load with the whole delay. In a cell of
two stages, the first stage's load is the gate capacitance of the second,
W L Cox plus the overlap at both ends (Cox = 3.9 ε0 / tox, as the process
specification's condition A.x defines tox), taken at the second stage's
present widths.

Each step looks up vth and uCox of every group at its present finger width
and length, computes the current that its stage needs, I = C VDD / (2 t), and
the width that gives it, W = 2 I L n / (uCox (VDD − vth)²). The width is
snapped to the 5 nm grid, held within the device limits and split into
fingers where it exceeds the template's row. The loop ends when no width
moved by more than the larger of the tolerance share and one 5 nm step, or
when the counter runs out. The last line of the log names which.
``guvora size CELL SPEC`` prints the log, with the load (C) and delay (t) of
every group, and the cell's area against its bound, and exits with status 1
when the counter ran out or the area is over its bound. The square law takes
the spec's delay for a step input and its gate estimate in strong inversion,
so its widths are a start for the layout loop and no more.

Layout loop
-----------

``guvora loop CELL SPEC [--max-iter N] [--start record|square-law]`` closes a
combinational cell against its spec on the drawn cell. Each iteration takes
the present sizes, writes the schematic and the GDS, runs ``signoff extract``
on them and simulates every arc of the extracted netlist, in every side state,
at slow_3p0V_125C, at the spec's load and with the smallest slew of the
characterisation tables. The decks are the characterisation's own
(``combinational_arc`` in pdk/characterisation.yaml), so a figure of the loop
is a point that the Liberty file interpolates.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
     - target
   * - ``rise_delay_ps``, ``fall_delay_ps``
     - the worst output rise and the worst output fall over every arc
     - ``delay_ps``, with the faster edge divided by ``balance``
   * - ``energy_fj``
     - the largest over the arcs of the supply energy of one rise and one
       fall, less the load's C VDD² on the rise
     - ``energy_fj``
   * - ``area_um2``
     - the cell's boundary, sites times 0.48 um by 5.04 um
     - ``area_um2``

A figure meets its target when it is no larger. While a figure misses, every
group is scaled by measured over wanted delay of the output edge that its
switching makes, so a group on a slow edge widens and one on a fast edge
narrows. The new width is snapped to the 5 nm grid and split into fingers past
the template's row, and the placer draws each finger as its own gate column.
The loop ends on the first of these:

.. list-table::
   :header-rows: 1

   * - end
     - when
     - exit status
   * - met
     - every figure meets its target
     - 0
   * - no progress
     - the worst figure, as measured over target, improved by less than the
       spec's ``tolerance`` on the iteration before
     - 1
   * - counter reached
     - the iteration was the last that ``--max-iter`` (default the spec's
       ``iterations``) allows
     - 1

Widening every stage of a path moves its delay less with each step, as the
drain capacitance grows with the current, so a target near the cell's reach
ends on no progress rather than creeping to the counter. On exit 1 the best
iteration is kept, with the fewest misses and then the least worst delay, and
each miss is printed on its own line. Either way the loop writes that
iteration's GDS, schematic and extracted netlist to build/ and its sizes to
the cell's record, cells/CELL.sizes.yaml, a generated file that names the
command and is committed. The log has one line for each iteration with every
figure beside its target and every group's width and fingers, and its last
line names what ended the loop. A garbled spec, a missing record, a sequential
cell or a failed extraction or simulation stops the loop with one line and
status 2 before anything is written. The iterations run in a temporary
project of their own, so build/ is written only at the end.

The loop starts from the record, or from the square law of the spec with
``--start square-law`` for a cell that has none. Only the loop resizes a
cell and rewrites its record, and no build or CI step runs it. ``make lib`` draws every cell from
its record, measures the same figures once on the extracted netlist that it
characterises, and prints each one with its target. A miss fails ``make lib``
unless signoff/pending holds the row ``loop:CELL:FIGURE`` whose reason gives
the measured value as printed (``measured 849.7 ps``), and a row under a
figure that is met fails it too. A build therefore gives the committed views
whatever the spec says, and every miss stands in the list of open items.
DFFR_X1 keeps no record. Its generator is sized by the square law from its
spec on every build, because the loop measures combinational arcs only, and
the row ``loop:DFFR_X1:record`` says so.

The targets of DFFR_X1's core are the ``targets`` section of
specs/dffr_x1.yaml, which the square law does not read. Each target gives its
limit, an upper bound in the unit of the figure's name, and its statistic,
and a simulated figure also gives its corner and its point. ``make lib``
measures them (guvora/core.py) after the characterisation, from the
schematic, the drawn cell and the figures file that FlipFlopTest writes for
that corner:

.. list-table::
   :header-rows: 1

   * - figure
     - read from
     - statistic
   * - ``devices``
     - the MOS devices of build/spice/DFFR_X1.spice, each counted m times
     - count
   * - ``sites``
     - the width of the drawn cell
     - count
   * - ``clk_to_q_ps``
     - the CLK to Q delay tables at the spec's CLK slew and Q load
     - mean of rise and fall
   * - ``clk_capacitance_ff``
     - the pin capacitance of CLK
     - worst of rise and fall
   * - ``clock_energy_fj``
     - ``clock_energy_stored_j``, the energy of one CLK cycle that leaves Q unchanged
     - worst of stored 0 and 1
   * - ``setup_rise_ps``, ``setup_fall_ps``
     - the setup tables of D at the spec's CLK and D slews
     - value

A table point must be a point of the file's own index, or the build stops.
The pin capacitance and the clock energy have no table. They come from the
pins run, which is made at the capacitance point of
pdk/characterisation.yaml, so their spec names that point and the build stops
when the two differ. Every figure is printed beside its limit and judged by
the rules of the spec's figures above, under rows ``loop:DFFR_X1:FIGURE``. A
figures file that is missing, or a figure in it that is missing or is not a
number, stops ``make lib`` with one line and status 2, and so does a run
without the corner of the targets when a pending list is given.

Square-law example
------------------

The square law's own figures are shown on the targets that the spec files
held before the layout loop existed, now tests/cases/inv_x1_square_law.yaml
(180 ps into 28 fF) and tests/cases/maj3_square_law.yaml (490 ps into 52 fF),
which the unit tests recompute from the process specification. From
``env PYTHONPATH=. .venv/bin/python3 -m guvora size INV_X1 tests/cases/inv_x1_square_law.yaml``:

.. code-block:: text

   INV_X1 at slow_3p0V_125C: load 28 fF, VDD 3 V, fall 180 ps, rise 180 ps
   step group          device      W um   L um   vth V uCox uA/V2   C fF   t ps    I uA    next W um
      1 pull-down      MN33       0.600  0.600  0.6462      56.12  28.00  180.0   233.3    2 x 0.450
      1 pull-up        MP33       0.600  0.500  0.5957      20.27  28.00  180.0   233.3        1.990
      2 pull-down      MN33   2 x 0.450  0.600  0.6479      56.81  28.00  180.0   233.3        0.890
      2 pull-up        MP33       1.990  0.500  0.5965      19.65  28.00  180.0   233.3        2.055
      3 pull-down      MN33       0.890  0.600  0.6446      56.28  28.00  180.0   233.3        0.895
      3 pull-up        MP33       2.055  0.500  0.5965      19.63  28.00  180.0   233.3        2.055
   stopped at step 3: tolerance reached, every width moved by no more than max(0.01 of its width, 5 nm)
   INV_X1: pull-down 1 x 0.895 um, pull-up 1 x 2.055 um, 4 sites, 9.68 um2 against the bound of 9.7 um2

The first step asks for more than the 0.90 um NMOS row and splits into two
fingers. Looked up at the narrower finger, the NMOS settles at 0.895 um. In
MAJ3_X1 the inverter takes 0.7 of the delay and the stage the rest, and the
stage's load is the inverter's gates by the square law's estimate (9.35 fF at
the final widths), with n = 2 in its groups. That run settles at step 3 on
0.875 and 2.005 um for the inverter and 0.735 and 1.670 um for the stage.

The estimate of the inverter's gates is above what characterisation measures
(INV_X1's pin is 6.2 fF at typ_3p3V_25C where the estimate gives 9.6 fF),
because W L Cox holds only in strong inversion. The square-law delay errs the
other way. On the extracted cells at slow_3p0V_125C, the spec's load and a
30 ps input, these sizes gave 243.1 ps for INV_X1 against 180 ps and 870.6 ps
for MAJ3_X1 against 490 ps. The test
``test_first_step_of_the_nmos_stack_by_hand`` in tests/test_maj3.py
recomputes the stage's first NMOS step from the process specification's
figures and the tables, and holds that one device in place of two, or the
PMOS tables, give another width.

INV_X1
------

specs/inv_x1.yaml asks for 243 ps into 28 fF (four INV_X1 inputs of 6.5 fF and
2 fF of wiring) at slow_3p0V_125C, balanced, on four sites (9.7 um²) and within
60 fJ. The four-site cell reached 243.1 ps before the loop, and its fall
settles near 241.6 ps once the NMOS reaches the 0.90 um row, so a tighter
target would add a second finger and two sites. The record was written by
``env PYTHONPATH=. .venv/bin/python3 -m guvora loop INV_X1 specs/inv_x1.yaml --start square-law``
on the tree of commit f24b2ab:

.. code-block:: text

   INV_X1: specs/inv_x1.yaml at slow_3p0V_125C, load 28 fF, input slew 30 ps, start from the square-law, at most 8 iterations
   INV_X1 iteration 1: rise_delay_ps 311.7 ps / 243, fall_delay_ps 312.5 ps / 243, energy_fj 27.0 fJ / 60, area_um2 9.68 um2 / 9.7; pull-down 1 x 0.665 um, pull-up 1 x 1.510 um; 2 missed
   INV_X1 iteration 2: rise_delay_ps 255.2 ps / 243, fall_delay_ps 252.0 ps / 243, energy_fj 33.4 fJ / 60, area_um2 9.68 um2 / 9.7; pull-down 1 x 0.855 um, pull-up 1 x 1.935 um; 2 missed
   INV_X1 iteration 3: rise_delay_ps 245.8 ps / 243, fall_delay_ps 245.2 ps / 243, energy_fj 34.8 fJ / 60, area_um2 9.68 um2 / 9.7; pull-down 1 x 0.885 um, pull-up 1 x 2.030 um; 2 missed
   INV_X1 iteration 4: rise_delay_ps 243.5 ps / 243, fall_delay_ps 242.9 ps / 243, energy_fj 35.2 fJ / 60, area_um2 9.68 um2 / 9.7; pull-down 1 x 0.895 um, pull-up 1 x 2.055 um; 1 missed
   INV_X1 iteration 5: rise_delay_ps 243.0 ps / 243, fall_delay_ps 243.0 ps / 243, energy_fj 35.2 fJ / 60, area_um2 9.68 um2 / 9.7; pull-down 1 x 0.895 um, pull-up 1 x 2.060 um; 0 missed
   INV_X1: met at iteration 5

The square law starts narrow (0.665 and 1.510 um) because it takes the
target for a step input. The loop meets every figure at iteration 5 with one
finger of 0.895 um NMOS and 2.060 um PMOS. ``make lib`` measures 243.0 ps for
both edges, 35.2 fJ and 9.68 um², all met.

MAJ3_X1
-------

specs/maj3.yaml asks for 790 ps into 52 fF (four of MAJ3_X1's heaviest input,
12.5 fF, and 2 fF of wiring) at slow_3p0V_125C, balanced, on thirteen sites
(31.5 um²) and within 300 fJ. The cell reached 870.6 ps before the loop. With
every device at the widest finger of its row it reaches about 778 ps, and two
fingers of the output inverter reach about 680 ps on 15 sites (36.3 um²),
which the area bound leaves out. The stage's groups are held to one finger and
to the least widths at which the placer fits their contacts (0.36 um NMOS,
1.08 um PMOS, also for the inverter's PMOS). The record was written by two
runs on the tree of commit f24b2ab, first
``env PYTHONPATH=. .venv/bin/python3 -m guvora loop MAJ3_X1 specs/maj3.yaml --start square-law``:

.. code-block:: text

   MAJ3_X1: specs/maj3.yaml at slow_3p0V_125C, load 52 fF, input slew 30 ps, start from the square-law, at most 8 iterations
   MAJ3_X1 iteration 1: rise_delay_ps 1183.4 ps / 790, fall_delay_ps 1093.3 ps / 790, energy_fj 134.9 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.545 um, out pull-up 1 x 1.225 um, maj pull-down 1 x 0.360 um, maj pull-up 1 x 1.080 um; 2 missed
   MAJ3_X1 iteration 2: rise_delay_ps 927.2 ps / 790, fall_delay_ps 894.2 ps / 790, energy_fj 174.0 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.755 um, out pull-up 1 x 1.835 um, maj pull-down 1 x 0.540 um, maj pull-up 1 x 1.495 um; 2 missed
   MAJ3_X1 iteration 3: rise_delay_ps 842.8 ps / 790, fall_delay_ps 837.0 ps / 790, energy_fj 193.2 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.855 um, out pull-up 1 x 2.155 um, maj pull-down 1 x 0.635 um, maj pull-up 1 x 1.690 um; 2 missed
   MAJ3_X1 iteration 4: rise_delay_ps 831.0 ps / 790, fall_delay_ps 807.9 ps / 790, energy_fj 200.4 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.900 um, out pull-up 1 x 2.180 um, maj pull-down 1 x 0.675 um, maj pull-up 1 x 1.790 um; 2 missed
   MAJ3_X1 iteration 5: rise_delay_ps 814.5 ps / 790, fall_delay_ps 806.8 ps / 790, energy_fj 202.3 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.900 um, out pull-up 1 x 2.180 um, maj pull-down 1 x 0.710 um, maj pull-up 1 x 1.830 um; 2 missed
   MAJ3_X1 iteration 6: rise_delay_ps 807.3 ps / 790, fall_delay_ps 802.5 ps / 790, energy_fj 203.8 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.900 um, out pull-up 1 x 2.180 um, maj pull-down 1 x 0.730 um, maj pull-up 1 x 1.870 um; 2 missed
   MAJ3_X1 iteration 7: rise_delay_ps 802.1 ps / 790, fall_delay_ps 799.4 ps / 790, energy_fj 204.9 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.900 um, out pull-up 1 x 2.180 um, maj pull-down 1 x 0.745 um, maj pull-up 1 x 1.900 um; 2 missed
   MAJ3_X1 iteration 8: rise_delay_ps 799.2 ps / 790, fall_delay_ps 796.6 ps / 790, energy_fj 205.8 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.900 um, out pull-up 1 x 2.180 um, maj pull-down 1 x 0.755 um, maj pull-up 1 x 1.925 um; 2 missed
   miss: MAJ3_X1 rise_delay_ps 799.2 ps against 790
   miss: MAJ3_X1 fall_delay_ps 796.6 ps against 790
   MAJ3_X1: counter reached at iteration 8 of 8; iteration 8 is written, with 2 missed

and then ``env PYTHONPATH=. .venv/bin/python3 -m guvora loop MAJ3_X1 specs/maj3.yaml``
from that record:

.. code-block:: text

   MAJ3_X1: specs/maj3.yaml at slow_3p0V_125C, load 52 fF, input slew 30 ps, start from the record, at most 8 iterations
   MAJ3_X1 iteration 1: rise_delay_ps 799.2 ps / 790, fall_delay_ps 796.6 ps / 790, energy_fj 205.8 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.900 um, out pull-up 1 x 2.180 um, maj pull-down 1 x 0.755 um, maj pull-up 1 x 1.925 um; 2 missed
   MAJ3_X1 iteration 2: rise_delay_ps 795.5 ps / 790, fall_delay_ps 795.4 ps / 790, energy_fj 206.5 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.900 um, out pull-up 1 x 2.180 um, maj pull-down 1 x 0.765 um, maj pull-up 1 x 1.940 um; 2 missed
   MAJ3_X1 iteration 3: rise_delay_ps 794.4 ps / 790, fall_delay_ps 793.7 ps / 790, energy_fj 207.0 fJ / 300, area_um2 31.45 um2 / 31.5; out pull-down 1 x 0.900 um, out pull-up 1 x 2.180 um, maj pull-down 1 x 0.770 um, maj pull-up 1 x 1.955 um; 2 missed
   miss: MAJ3_X1 rise_delay_ps 794.4 ps against 790
   miss: MAJ3_X1 fall_delay_ps 793.7 ps against 790
   MAJ3_X1: no progress at iteration 3: the worst figure went from 1.007 to 1.006 of its target, less than 0.002 better; iteration 3 is written, with 2 missed

The output inverter reaches its row at iteration 4 of the first run. From
there only the stage widens, by the whole cell's ratio of about 1.01 and then
1.005 an iteration, which moves the delay by less than the tolerance, and the
second run ends on no progress 4.4 ps and 3.7 ps short. Both delays stand as
``loop:MAJ3_X1:rise_delay_ps`` and ``loop:MAJ3_X1:fall_delay_ps`` in
signoff/pending, and design review row B14 records the cause.
