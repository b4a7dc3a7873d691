Routed block
============

The routed block shows that the cells place, route and pass the kit's checks
in a real design. It grows with the library in four stages, and each stage is
placed and routed by OpenROAD-flow-scripts (ORFS) in CI and judged by the
routed check of ``signoff run``.

.. list-table::
   :header-rows: 1

   * - stage
     - design
     - state
   * - 1
     - ``adder8``, an 8-bit ripple-carry adder of MAJ3_X1 and INV_X1
     - routed in CI until stage 2, signoff drc and lvs passed
   * - 2
     - ``accum8``, the adder as an accumulator whose state is in DFFR_X1
     - routed by ``make block``
   * - 3
     - the state in TMRDFFR_X1, with a DFFR_X1 status register
     - waits for TMRDFFR_X1
   * - 4
     - TFILT_X1 on the reset, BUF_X2 and INV_X4 on high fan-out nets, TIEHI, TIELO and TAP
     - waits for those cells

A stage starts only when every cell it uses has Liberty at both corners,
because ORFS synthesis takes its cells from the Liberty. ``guvora block``
reads the cell names that the RTL of block/config.mk instantiates and stops
with one line, before ORFS starts, when the Liberty of either corner in
build/platform lacks one of them. ``make check`` then still runs signoff, so
the routed check fails with its own reason.

Stage 1: adder8
---------------

block/adder8.v instantiates the cells by name. Each bit computes its carry
and its sum from three majority gates and two inverters.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - function
   * - ``carry_gate``
     - MAJ3_X1
     - carry out = MAJ(A, B, carry in)
   * - ``carry_in_inv``
     - INV_X1
     - !carry in
   * - ``partial_gate``
     - MAJ3_X1
     - MAJ(A, B, !carry in)
   * - ``carry_out_inv``
     - INV_X1
     - !carry out
   * - ``sum_gate``
     - MAJ3_X1
     - sum = MAJ(!carry out, carry in, MAJ(A, B, !carry in))

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
   * - A, B
     - input
     - 8
   * - CI
     - input
     - 1
   * - S
     - output
     - 8
   * - CO
     - output
     - 1

The carry-in is a primary input, because no tie cell is drawn yet and Yosys
maps every constant to the tie cells. The block holds 24 MAJ3_X1 and 16
INV_X1. ``tests/test_block.py`` simulates the RTL with iverilog on the cells'
Verilog models from build/views/guvora.v over all 2^17 input combinations
against A + B + CI computed in Python. The deliberate test bug
tests/faults/adder8_sum_swap.patch swaps S[3] and S[4] in a copy, and the same
check then fails on both bits.

The adder stays in block/ after stage 2 is routed, because its exhaustive
simulation covers the slices that the accumulator reuses and
``tests/test_slack.py`` holds the timer against the Liberty tables on it.

block/adder8.sdc times the ports against a virtual clock of 20 ns (50 MHz).
Inputs arrive and outputs are required 4 ns (20% of the period) from the
clock edge. Every input is driven by INV_X1 and every output loads four
INV_X1 inputs.

Stage 2: accum8
---------------

block/accum8.v keeps the eight slices of stage 1 with their instance names
and feeds the state back into their B inputs, so each rising CLK edge loads
{CO, Q} with Q + A + CI. A low RESET_B clears every register at once, without
a clock. The block holds 9 DFFR_X1, 24 MAJ3_X1 and 16 INV_X1.

.. list-table::
   :header-rows: 1

   * - register
     - cell
     - D
     - Q
     - value after reset
   * - ``slice[i].state`` (i = 0 to 7)
     - DFFR_X1
     - sum bit i
     - Q[i]
     - 0
   * - ``carry_state``
     - DFFR_X1
     - carry out of bit 7
     - CO
     - 0

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - width
     - function
   * - A
     - input
     - 8
     - addend
   * - CI
     - input
     - 1
     - carry-in
   * - CLK
     - input
     - 1
     - clock, rising edge
   * - RESET_B
     - input
     - 1
     - asynchronous clear, active low
   * - Q
     - output
     - 8
     - accumulated sum
   * - CO
     - output
     - 1
     - carry out of the last addition

The carry-out is registered in a ninth DFFR_X1. It then belongs to the same
addition as Q, and no output follows A or CI within a cycle. The cost is one
register and a register path through a single MAJ3_X1, from Q[7] through
``carry_gate`` of bit 7 to ``carry_state``, which is the shortest hold path of
the block. The carry-in stays a primary input for the same reason as in
stage 1.

``tests/test_block.py`` simulates the RTL with iverilog on the cells' Verilog
models from build/views/guvora.v, driven by the testbench
tests/cases/accum8_tb.v with a fixed sequence of 128 cycles that Python
writes. RESET_B is low for the first two cycles and again for three cycles
from cycle 57, when the state holds CO and six bits of Q set. Each cycle is
50 ns long, and RESET_B, A and CI change on the falling CLK edge, so every
path has 25 ns to settle and no setup, hold, recovery or removal window is
approached. The testbench samples {CO, Q} 1 ns before and 24 ns after each
rising edge, and both samples must equal the accumulation computed in
Python. The sample before the edge shows the clear of RESET_B without a
clock. The sequence sets and clears every bit of Q and CO.

The same test runs once more with a behavioural stand-in of DFFR_X1, written
in the test in the form that ``guvora lib`` writes, so that the RTL and the
testbench are checked apart from the drawn cell. On that stand-in, a copy of
the RTL in which bits 3 and 4 of the state load each other's sum bit must
fail with exactly the wrong-bit counts of the same fault computed in Python.

Constraints
~~~~~~~~~~~

block/accum8.sdc puts a clock of 20 ns (50 MHz) on the CLK port. The other
inputs arrive and the outputs are required 4 ns (20% of the period) from the
clock edge. Every input, CLK included, is driven by INV_X1, and every output
loads four INV_X1 inputs.

RESET_B has the same input delay as the data inputs. Its assertion needs no
timing, because the clear acts at once. Its release must come from the clock
domain, because a release inside the recovery or removal window of an edge
would leave some registers cleared and others loaded. The timer therefore
checks recovery and removal at the RESET_B pin of every DFFR_X1 from the
Liberty's recovery_rising and removal_rising arcs. A system that drives
RESET_B from elsewhere must release it through a reset synchroniser.

Clock as a signal net
~~~~~~~~~~~~~~~~~~~~~

The library has no buffer until BUF_X2 is drawn, so clock tree synthesis is
off (see Flow settings without a buffer) and the CLK port drives the nine
clock pins as one routed signal net. ORFS makes the clock a propagated clock
from global routing on, and the timer takes each register's own latency from
the routed parasitics. The skew therefore comes from the wire alone, and
every register path holds at least one MAJ3_X1 after the clock-to-Q delay, so
hold is not expected to fail. From stage 4 the clock tree is built with
BUF_X2.

Platform
--------

``guvora platform`` writes build/platform from the ORFS platform ihp-sg13g2.
The technology LEF, the layer properties, the RC settings, the global-route
script and the extraction rules are copied unchanged. The platform writes its
own config.mk and scripts, and takes every number that the cell template fixes
from pdk/template.yaml.

.. list-table::
   :header-rows: 1

   * - item
     - value
     - from
   * - site
     - ``guvora_site``, 0.48 by 5.04 um
     - template site, held against the SITE of build/views/guvora.lef
   * - Metal1 and Metal2 tracks
     - x offset 0.24 um and pitch 0.48 um, y offset 0 and pitch 0.42 um
     - template tracks
   * - followpins
     - Metal1, 0.44 um wide, pitch 10.08 um
     - template rails and site height
   * - views
     - guvora.lef, Liberty of both corners, one GDS of each drawn cell
     - build/views and build/gds
   * - FILL_CELLS
     - FILL
     - library
   * - tie cells
     - TIEHI HI, TIELO LO
     - library, not drawn yet
   * - GDS map of the .lyt
     - the kit's sg13g2.map by absolute path
     - $PDK_ROOT, because the flow looks for a map only under $FLOW_HOME
   * - rings, straps and upper-metal tracks
     - as the kit's platform
     - $FLOW_HOME/platforms/ihp-sg13g2

No kit cell is named. The tap script only cuts rows, because every cell has
its own ties. ``tests/test_platform.py`` holds that no cell name of the kit's
standard-cell LEF appears in any text file of the written platform, that a
rail width changed in a copy of the template reaches pdn.tcl, and that a
garbled template, a missing ORFS platform or missing views give one error line
and leave an earlier platform untouched.

Flow settings without a buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The library has no buffer until BUF_X2 is drawn, so every step that inserts
or sizes buffers is off. The settings stand in the written config.mk, each
with its reason.

.. list-table::
   :header-rows: 1

   * - setting
     - effect
   * - ``SYNTH_INSBUF = 0``
     - no buffer on pass-through wires
   * - ``SKIP_REPAIR_TIE_FANOUT = 1``
     - no tie fan-out repair
   * - ``REMOVE_ABC_BUFFERS = 1``
     - remove_buffers in the floorplan instead of repair_timing
   * - ``DONT_BUFFER_PORTS = 1``
     - no port buffers
   * - ``GPL_TIMING_DRIVEN = 0``
     - placement without the resizer
   * - ``SKIP_CTS_REPAIR_TIMING = 1``, ``SKIP_INCREMENTAL_REPAIR = 1``
     - no repair after the clock tree or global route
   * - ``PRE_RESIZE_TCL``, ``PRE_CTS_TCL``
     - repair_design, repair_timing, repair_clock_inverters and clock_tree_synthesis do nothing

The clock of stages 2 and 3 is therefore routed as a signal net (see Clock
as a signal net).

Via stacks of the power grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's power grid joins the Metal1 rails to the TopMetal1 straps with a
stack of vias at every crossing, and each stack puts a Metal2 pad 1.84 um wide
on the rail. MAJ3_X1 reaches its rails from its middle supply column through
Metal2 straps with a Via1 on the rail (Cells, section MAJ3_X1). The placer does not see
the stacks, and the detailed router checks neither them nor a cell's own
Metal2 against each other. In a run of stage 1 without the blockages below, a
MAJ3_X1 placed under the strap left its Via1 0.03 um from the pad, and the
kit's deck found M2.b and V1.b. The platform
therefore puts a placement blockage over every Metal1 to Metal2 via of the
grid, widened by one site at each side, after the grid is built
(``POST_PDN_TCL``), and lifts the blockages before the filler placement
(``PRE_FILLCELL_TCL``), because FILL holds no Metal2 and keeps the rows whole.
The core of stages 1 and 2 holds 51 such vias.

Floorplan
---------

The floorplan snaps the core to whole rows and sites from the die's origin,
so block/config.mk gives a die of 119.52 by 120.96 um and a core from
(17.76, 20.16) to (101.76, 100.80) um. That is 16 rows of 175 sites, and the
platform's Metal1 and Metal2 tracks then fall on every cell's own. The core
holds one TopMetal1 strap of the kit's grid (pitch 75.6 um), and the rails
reach the core ring on both sides. FILL fills every free site.

Stage 2 keeps the die and the core. Each DFFR_X1 is 36 sites wide (17.28 um),
so the nine registers add 324 sites to the 376 of stage 1. The 700 sites of
cells fill 25% of the 2800 sites of the core (1693.4 um² of cells in
6773.8 um²), below the placement density of 0.65.

Figures
-------

The figures of stage 2 are those that ``make block`` printed in ``make
check`` on eight cores, with the lib step's build of commit 95dc418 and the
DFFR_X1 of clocked inverters and a transmission gate. The routed check is
from the ``signoff run signoff/guvora.toml`` of the same ``make check``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances
     - 49 (9 DFFR_X1, 24 MAJ3_X1, 16 INV_X1), and 2100 FILL
   * - rows
     - 16
   * - core area
     - 6773.8 um²
   * - cell area
     - 1693.4 um²
   * - utilisation
     - 0.250
   * - wirelength
     - 1765 um
   * - cell pins
     - 164, every one with an access point
   * - detailed-route violations
     - 16 after the first pass, 0 after the 21st; one Metal3 spacing violation stayed from the 4th to the 20th
   * - routed drc
     - no violation in the kit's KLayout deck
   * - routed lvs
     - 590 devices match

The wirelength, the pin access and the violation counts are ORFS's own
figures, read from its detailed-route log and compared with nothing else.

Timing
~~~~~~

OpenROAD's timer runs block/slack.tcl on build/block/6_final.odb with the
project's Liberty of each corner, the SDC that ORFS wrote and the parasitics
that ORFS extracted from the routed wires (6_final.spef). The one extraction
serves both corners. The script propagates the clock through its routed net.
The slack is a figure and gates nothing, because signoff checks no block
timing in a cells configuration.

For every corner the script prints the worst setup and hold slack of all
paths. When the block has registers it also prints the hold slack of every
path from a register clock pin to a register data pin, the recovery and
removal slack at the asynchronous pin of every register, and the clock skew.
The skew is the spread of the rising CLK edge's latency over every register
clock pin (the skew line of ``report_clock_latency``), so it bounds the skew
between any two registers. ``guvora block`` keeps the least of each slack
with its pin and the greatest skew over the clocks, and stops with one line
when a figure is missing at a corner or cannot be read, when a slack has no
path behind it, when the timer's count of register clock pins differs from
the count of DFFR_X1 and TMRDFFR_X1 instances, or when recovery or removal is
missing at a register. ``tests/test_block.py`` holds these rules on written
output.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_3p3V_25C
     - slow_3p0V_125C
   * - worst setup slack (ns)
     - 11.929
     - 9.635
   * - worst hold slack (ns)
     - 1.238
     - 1.869
   * - register to register hold slack (ns), at ``carry_state/D``
     - 1.238
     - 1.869
   * - recovery slack (ns), at ``carry_state/RESET_B``
     - 15.902
     - 15.826
   * - removal slack (ns), at ``slice[1].state/RESET_B``
     - 3.925
     - 3.897
   * - clock skew (ps)
     - 1.2
     - 1.1

The worst setup path at the slow corner runs from A[0] through the eight carry
gates, the last carry-out inverter and the last sum gate to D of
``slice[7].state``. The path from ``slice[0].state`` along the same gates has
11.39 ns of slack, because its 0.82 ns of clock latency and 1.60 ns of
clock-to-Q delay take less than the 4 ns input delay. ``report_checks`` with
the slow Liberty and 6_final.spef on the database of the run of commit f24b2ab
shows why that delay is long. The INV_X1 that drives CLK in the SDC sees
0.118 pF and gives a clock edge of 1.18 ns at the slow corner, and Q[0] drives
58 fF with the output load. The worst hold path is the single MAJ3_X1 from
Q[7] to ``carry_state``, at both corners.

In the run of commit f24b2ab on six cores the ORFS stages took 17.8 s of
wall-clock time and 29.0 s of CPU time, of which detailed routing took 4.1 s
and 7.4 s. ngspice runs of the path test and the FO4 chain shared those cores
for part of that time. The two-core CI run of commit d46a766, before the
resize, took 100 s of wall-clock time and 128.2 s of CPU time for ``make
block``, and has not been repeated.

Stage 1 figures
~~~~~~~~~~~~~~~

The figures below are those that ``make block`` printed for stage 1, from the
clean-clone CI run of commit 57ad7cc (``HOME=$(mktemp -d) taskset -c 0,1 bash
.ci/run`` on 2026-12-20) with the library of 7 by 6 tables, conditional arcs
and the capacitance window of 0.65. The routed check is from ``signoff run``
in the same run. They are from the run before the resize of INV_X1 and
MAJ3_X1, and were not run again, because ``make block`` now routes stage 2.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - instances
     - 40 (24 MAJ3_X1, 16 INV_X1), and 2424 FILL
   * - rows
     - 16
   * - core area
     - 6773.8 um²
   * - cell area
     - 909.6 um²
   * - utilisation
     - 0.134
   * - wirelength
     - 1297 um
   * - cell pins
     - 128, every one with an access point
   * - detailed-route violations
     - 6 after the first pass, 0 after the last (21 passes)
   * - routed drc
     - no violation in the kit's KLayout deck
   * - routed lvs
     - 320 devices match
   * - worst setup slack
     - 7.479 ns at typ_3p3V_25C, 5.020 ns at slow_3p0V_125C
   * - worst hold slack
     - 8.545 ns at typ_3p3V_25C, 8.855 ns at slow_3p0V_125C

The core is 84.00 by 80.64 um (6773.8 um²), and the cells hold 24 times
31.45 um² and 16 times 9.68 um² (909.6 um²), which gives the utilisation of
0.134 that ORFS reports.

The setup path runs from A[0] through the eight carry gates, the last
carry-out inverter and the last sum gate to S[7]. It takes 7.0 ns at the slow
corner (the 20 ns period less both port delays of 4 ns and the slack). The
hold path is one majority gate, from CI through ``sum_gate`` of bit 0 to
S[0]. ``tests/test_slack.py`` runs the same timer script on the unplaced
netlist of stage 1 and holds both slacks at both corners within 10 ps of a
sum of the Liberty table values along these two paths, with slews carried
from stage to stage. The side inputs of these gates are free, so the timer
times the default and both conditional arcs of each input and keeps the
largest delay and the largest slew (the smallest of each for hold), and the
sum does the same.

In the same run the ORFS stages took 55.6 s of wall-clock time and 84.9 s of
CPU time on two cores, of which detailed routing took 39.5 s and 67.5 s.
Every other stage took under 4 s. CI time budget gives the block step in CI.

Shuttle tile
------------

``make shuttle`` makes a copy of build/block/6_final.gds into a shuttle tile
and runs the kit's full DRC deck with density on it, all under build/shuttle.
The tile is a square prBoundary at least 60 um wider than the block on every
side, because the kit's seal ring script takes one size for both sides and the
ring is about 36 um deep. The kit's sealring.py draws the ring on the tile,
and the kit's filler.py then fills it with PDK set to ihp-sg13g2, because it
builds its macro path from $PDK. The target fails when the fillers add no
shape. The deck is the kit's run_drc.py with its default rule set, density
included (two processes, antennas not selected). build/shuttle/report.txt
gives every rule that fires with its count and, for a density rule, its worst
window, and the target prints it.

``make shuttle`` passes only when the rules that fire are exactly the
``shuttle:RULE`` rows of signoff/pending, and it runs in ``make check``. In
the run of ``make shuttle`` on commit f24b2ab, on the routed stage 2 of the
run above, the tile was 244 by 244 um, the fillers added 6980 shapes, and only
the minimum density rules fired, each once over the whole tile. No spacing,
width, via or seal-ring rule fired.

.. list-table::
   :header-rows: 1

   * - rule
     - layer
     - density
     - minimum
   * - AFil.g
     - Activ
     - 21.58 %
     - 35 %
   * - GFil.g
     - GatPoly
     - 9.90 %
     - 15 %
   * - M1.j to M5.j
     - Metal1 to Metal5
     - 21.25 %, 22.50 %, 20.70 %, 21.90 %, 22.55 %
     - 35 %
   * - TM1.c, TM2.c
     - TopMetal1, TopMetal2
     - 17.60 %, 17.99 %
     - 25 %

The fillers placed their shapes only inside the ring's inner edge, so the
ring and the block's own sparse rows hold the density down. No run has yet
shown whether a smaller margin or a larger block reaches the minimums.
