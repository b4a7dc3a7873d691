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
includes the extracted netlist as it is, drives the input with a linear ramp
from an ideal source and loads the output with an ideal capacitor. The MOS
devices of the extracted netlist carry ``pre_layout=0``, so the models add no
layout estimate of their own. The transient settings are in
pdk/characterisation.yaml.

.. list-table::
   :header-rows: 1

   * - figure
     - measured as
   * - delay
     - input crossing 50% of VDD to output crossing 50% of VDD
   * - slew
     - output between 20% and 80% of VDD
   * - input slew
     - the ramp's time between 20% and 80% of VDD, so the full ramp is the index value over 0.6
   * - internal energy
     - energy drawn from VDD from the start of the input ramp until the output has settled, less the static
       power of the starting state over that window, and less the load's C·VDD² when the output rises
   * - pin capacitance
     - charge delivered by the input source over the same window, divided by VDD, averaged over the grid for
       each input edge. Liberty's ``capacitance`` is the larger of the rise and fall values
   * - leakage
     - power drawn from VDD and the input sources at the operating point of each input state.
       ``cell_leakage_power`` is the mean of the states

Every transient must start with the output at its rail and end with it within
1% of VDD of the other rail, and every threshold must be crossed. A run that
fails, a file that ngspice did not write, a threshold that is never crossed or
an output that does not settle stops ``guvora lib`` with one error line, and
nothing under build/views is replaced.

Where an arc has more than one sensitising side state, the table holds at each
point the delay of the slowest state and the slew of that same state, and the
energy is the mean over the states. The arc is written without a ``when``
condition.

On the falling output the internal energy is negative at fast input edges. The
rising input returns the charge of the PMOS gate to VDD through its gate to
source and gate to well capacitance, and this is more than the short-circuit
current draws. The rise and fall values together give the energy of a whole
cycle, which is what a power tool adds up.

Grid
----

The tables are 5 by 5, with the same indices at both corners.

.. list-table::
   :header-rows: 1

   * - index
     - values
     - reason
   * - input slew (ns)
     - 0.03, 0.1, 0.3, 0.7, 1.5
     - from a sharp edge to beyond the slowest output slew of INV_X1 at its largest load at
       slow_3p0V_125C (0.83 ns with a 1.5 ns input). The third value is close to the FO4 slew of
       INV_X1 (0.20 ns typical, 0.30 ns slow)
   * - load (pF)
     - 0.002, 0.0065, 0.026, 0.045, 0.064
     - fan-outs of 0.3, 1, 4, 7 and 10 of INV_X1, whose input is 6.2 fF to 6.5 fF. An X1 cell is meant to drive up
       to about ten X1 inputs, and the third value is its FO4 load

Each input pin has ``max_transition`` at the last slew and each output has
``max_capacitance`` at the last load, so a tool never reads the tables beyond
their range.

The ``specify`` delay of each path in build/views/guvora.v is the typical
Liberty value of that arc at the third slew and the third load, written with the
same digits.

INV_X1
------

Figures of INV_X1 at the third slew (0.3 ns) and third load (26 fF), read from
build/char/CORNER/INV_X1/figures.json after the ``guvora lib`` run of
``.ci/run`` on a clean clone.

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
     - 239.6
     - 222.5
     - 202.4
     - 194.0
     - 62.7
     - -8.4
   * - slow_3p0V_125C
     - 312.5
     - 307.6
     - 289.3
     - 271.5
     - 45.9
     - -10.6

.. list-table::
   :header-rows: 1

   * - corner
     - pin A rise (fF)
     - pin A fall (fF)
     - leakage, A low (pW)
     - leakage, A high (pW)
   * - typ_3p3V_25C
     - 6.494
     - 6.496
     - 0.069
     - 0.640
   * - slow_3p0V_125C
     - 6.225
     - 6.227
     - 10.1
     - 101.0

MAJ3_X1
-------

Each input of MAJ3_X1 moves X only while the other two differ, so each input
gives two arcs (A under B&!C and under !B&C), six in all, and the leakage
deck solves eight input states. With INV_X1's arc and leakage deck, ``guvora
lib`` runs 9 ngspice processes at each corner, 18 in all. doc/cells.rst gives
MAJ3_X1's figures. The two side states of an arc differ by up to a sixth, and
the slower one can change with the edge. From A at typ_3p3V_25C, the third
slew and the third load, the rise takes 470.3 ps under B&!C and 405.7 ps under
!B&C, and the fall 492.8 ps under !B&C and 454.3 ps under B&!C
(``env PYTHONPATH=. .venv/bin/python3 -m guvora point MAJ3_X1 A``).

``guvora point CELL PIN [--slew N] [--load N] [--corner C]`` runs the arcs
of one input at one grid point (indices from 1, default the third) on three
netlists: the extracted one, the schematic with ``pre_layout=0``, and that
schematic with the extracted wiring lumped to VSS on each net
(guvora/benches/lumped.py). It prints the slower side state's delay of each
edge and the layout overhead, extracted over schematic.

FO4 delay
---------

``guvora fo4`` measures INV_X1 in a chain in which every stage drives four
copies of itself, on the extracted netlist and on the schematic with and
without the models' own layout estimate (``pre_layout``). The second stage is
measured, and the third gives the loads of the second their own load. The
figures below are from ``env PYTHONPATH=. .venv/bin/python3 -m guvora fo4`` in a
clean clone after its ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - corner
     - netlist
     - fall (ps)
     - rise (ps)
   * - typ_3p3V_25C
     - extracted
     - 192.2
     - 209.0
   * - typ_3p3V_25C
     - schematic
     - 220.7
     - 249.0
   * - typ_3p3V_25C
     - schematic, pre_layout=0
     - 167.4
     - 183.4
   * - slow_3p0V_125C
     - extracted
     - 303.2
     - 310.1
   * - slow_3p0V_125C
     - schematic
     - 347.5
     - 367.6
   * - slow_3p0V_125C
     - schematic, pre_layout=0
     - 262.7
     - 270.2

The layout overhead of INV_X1, its extracted FO4 delay over the schematic delay
with ``pre_layout=0``, is 1.148 (fall) and 1.140 (rise) at typ_3p3V_25C. The
models' own estimate (the schematic column) is pessimistic for this layout. A
test holds that the extracted FO4 delays lie within 3% of the Liberty tables at
the chain's input slew and four times the pin capacitance.

Checks
------

signoff's models checks simulate the Liberty again: logic, liberty and arcs
(delays and slews to 5% or 2 ps at one grid point, pin capacitance, leakage
and energy to a factor of 1.35). The tests in tests/test_characterisation.py
add what signoff does not hold tightly:

- the rise and fall energy of INV_X1 at the third point against a deck of its
  own, which integrates the VDD current on each output edge with ``meas``, takes
  the load's C·VDD² off the rise and takes the fall as the short-circuit part;
- the FO4 chain against the tables at both corners;
- each ``specify`` delay against the third point of its table;
- MAJ3_X1's delay from C at typ_3p3V_25C, the fifth slew and the first load,
  against the lumped schematic to 5% (tests/test_maj3.py). The two edges
  differ there by a fifth, so a swapped edge or the faster side state fails;
- synthetic edges with known delay, slew, energy and charge for one point, and
  for every way in which a measurement can fail.
