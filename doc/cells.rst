Cells
=====

Every cell is drawn by its generator in guvora/cells/ on the Cell template and
characterised on its extracted netlist (Characterisation). INV_X1 and MAJ3_X1
are sized by ``guvora loop``, which writes their widths to
cells/CELL.sizes.yaml (Sizing framework, section Layout loop), and ``make
lib`` builds them from that record without resizing. DFFR_X1 keeps no record
and is sized by the square law from its spec file on every build. Figures are
from views/ as ``guvora lib`` writes them.

INV_X1
------

Y = !A, one MN33 of 0.895 um by 0.60 um and one MP33 of 2.060 um by 0.50 um
from cells/INV_X1.sizes.yaml, 4 sites (1.92 um, 9.68 um²).

The generator lists its columns for the shared placer (guvora/placer.py), one
gate column for each finger: a supply column (VSS in the NMOS row, VDD in the
PMOS row), gate A, an output column Y, gate A, a supply column, and so on.
The gate takes the larger finger count of its two groups, and each group's
width is split equally over it on the 5 nm grid. The netlist holds one device
for each finger, at the drawn width.

.. list-table::
   :header-rows: 1

   * - fingers
     - sites
     - sizes from
     - W x L of one finger (um)
   * - 1
     - 4 (1.92 um)
     - cells/INV_X1.sizes.yaml
     - 0.895 x 0.60, 2.060 x 0.50
   * - 2
     - 6 (2.88 um)
     - tests/cases/inv_x1_two_fingers.yaml
     - 0.675 x 0.60, 1.530 x 0.50
   * - 3
     - 8 (3.84 um)
     - tests/cases/inv_x1_three_fingers.yaml
     - 0.725 x 0.60, 1.640 x 0.50

A GatPoly strip in the N to P gap joins the gates under one gate contact on
the first gate, and keeps Gat.d from both rows. The A pin is a Metal1 bar on
the lower line of the gap (1.66 to 1.87 um), M1.b over the NMOS row, from the
left edge to M1.b short of the first Y column. Every Y column crosses the gap
on Metal1, and the Y pin is a bar on the upper line (2.05 to 2.26 um) that
joins them and is stretched, nearest track first, to two Metal2 tracks. A
supply column under or beside that bar keeps its VDD contacts above 2.49 um,
which needs 0.42 um of PMOS in each finger. Supply columns reach the rails on
Metal1.

.. list-table::
   :header-rows: 1

   * - pin, one finger
     - Metal1 (um)
     - Metal2 tracks reached (um)
   * - A
     - 0.09 to 1.19, lower line
     - 0.24, 0.72
   * - Y
     - 1.055 to 1.825, upper line
     - 1.20, 1.68

Its wiring capacitance is 1.330 fF, the figure INV_X1.wiring_fF of ``signoff
run signoff/guvora.toml --only pex`` on commit f24b2ab. Characterisation,
section INV_X1, gives its delays, slews, energy, pin capacitance and leakage.

MAJ3_X1
-------

X = AB + BC + CA, with pins A, B, C and X. An inverting majority stage
drives the internal net XN, and an output inverter drives X. The output
inverter takes any number of fingers, and the stage one. The widths below are
from cells/MAJ3_X1.sizes.yaml, one finger in each group.

.. list-table::
   :header-rows: 1

   * - devices
     - network
     - W x L (um)
   * - XMN0 to XMN4
     - pull-down of XN: A in series with B, in parallel with C in series with A and B in parallel
     - 0.770 x 0.60
   * - XMP0 to XMP4
     - pull-up of XN: the same network in PMOS
     - 1.955 x 0.50
   * - XMN5, XMP5, and XMN6, XMP6 and so on for further fingers
     - output inverter
     - 0.900 x 0.60, 2.180 x 0.50

The pull-up is the mirror of the pull-down, not its series-parallel dual.
Majority is self-dual, so the mirror conducts exactly when the pull-down does
not. Every path of the mirror holds two devices in series, where one path of
the dual, (A or B) then A and B in series, holds three. Both networks then
have the same gate order, and one Euler path serves both rows.

Sizing
~~~~~~

The generator sizes four groups: the inverter's pull-down and pull-up drive
the spec's load, and the stage's pull-down and pull-up drive the inverter's
gates. The output inverter takes 0.7 of the delay target and the stage the
rest. The stage's groups have two devices in series (n = 2), and their load is
the inverter's gate capacitance by the square law's estimate, W L Cox plus
the overlap at both ends, from the gate oxide and Miller capacitance of the
SG13G2 Process Specification (sections 2.4, 2.5 and 2.16). Sizing framework
gives the spec file's targets and the log. These square-law widths are where
``guvora loop`` can start, and the cell is built from the widths that the loop
wrote to cells/MAJ3_X1.sizes.yaml after drawing, extracting and simulating it.

Layout
~~~~~~

The columns from left to right, both rows at the same x:

.. list-table::
   :header-rows: 1

   * - column
     - x (um)
     - NMOS row
     - PMOS row
   * - 0
     - 0.245
     - contact n2
     - contact p2
   * - 1
     - 0.735
     - gate C
     - gate C
   * - 2
     - 1.225
     - contact XN
     - contact XN
   * - 3
     - 1.715
     - gate A (series)
     - gate A (series)
   * - 4
     - 2.140
     - shared n1
     - shared p1
   * - 5
     - 2.565
     - gate B (series)
     - gate B (series)
   * - 6
     - 3.055
     - contact VSS
     - contact VDD
   * - 7
     - 3.545
     - gate B (parallel)
     - gate B (parallel)
   * - 8
     - 4.035
     - contact n2
     - contact p2
   * - 9
     - 4.525
     - gate A (parallel)
     - gate A (parallel)
   * - 10
     - 5.015
     - contact VSS
     - contact VDD
   * - 11
     - 5.505
     - gate XN (inverter)
     - gate XN (inverter)
   * - 12
     - 5.995
     - contact X
     - contact X

The shared placer (guvora/placer.py) turns such a list into diffusion, poly
and contacts. A contact column stands 0.49 um from each gate beside it
(half the contact, Cnt.f and half the 0.60 um gate), and the two gates in
series stand 0.85 um apart over uncontacted diffusion (Gat.b1). The
diffusion ends Cnt.c of DigiBnd (0.05 um, SG13G2 Layout Rules, section
8.1.2) past the outer contacts, so it is 6.01 um long, and with Act.b to the
next cell the cell is 13 sites (6.24 um, 31.45 um²). With the 0.07 um
enclosure outside DigiBnd it would be 6.05 um and need 14 sites. Where two
widths meet in a contact column, the wider diffusion ends Act.c past its own
gate, which keeps Gat.d from the narrower device's poly.

Metal1 runs in horizontal lines at fixed heights.

.. list-table::
   :header-rows: 1

   * - line
     - y (um)
     - net and span
   * - under the NMOS row
     - 0.44 to 0.60
     - n2, columns 0 to 8
   * - lower gate line
     - 1.57 to 1.78
     - A (gates 3 and 9), and C at the left edge
   * - upper gate line
     - 1.98 to 2.19
     - B (gates 5 and 7), and X of an inverter of two or more fingers
   * - over the PMOS row's bottom
     - 2.37 to 2.53
     - XN, columns 2 to 11
   * - output bar
     - 2.71 to 2.92
     - X of a one-finger inverter, from column 8 to the right edge
   * - over the PMOS row
     - 4.44 to 4.60
     - p2, columns 0 to 8

Gate contacts sit in the N to P gap on two lines, each as near to its row as
Cnt.e allows (0.14 um), 0.20 um apart. The lines that a via must land on are
0.21 um high, a Via1 with V1.c above and below. The lines next to the rails
keep M1.e (0.22 um), because the rails are wider than 0.3 um. XN crosses the
gap on Metal1 at column 2, left of the A and B bars, and reaches the
inverter's gate on the line over the PMOS row. The inverter's gate has a
contact on both gate lines under one vertical bar.

Contacts lie only where the lines above and below leave room. In the NMOS
row, columns 6 and 8 hold contacts up to 1.34 um, M1.b under the lower gate
line, and column 6 also keeps above the n2 line, which needs 0.35 um of NMOS
in the stage. In the PMOS row, columns 6 and 8 keep above the XN line, and
column 10 also above the output bar of a one-finger inverter, from 3.15 um.
That takes 1.08 um of PMOS in the narrower of the stage and the inverter, or
0.69 um when the inverter has two or more fingers. A narrower device stops
``guvora cell`` with one line naming the column.

Each further finger of the output inverter adds a gate column and a contact
column to the right, X and supply in turn. A GatPoly strip on the lower gate
line joins the inverter's gates, and the X columns cross the gap and are
joined by the X pin on the upper gate line, from the first X column to the
right edge. Supply columns under it keep their VDD contacts above 2.42 um.
With tests/cases/maj3_two_fingers.yaml the inverter is two fingers of
0.505 x 0.60 um and 1.140 x 0.50 um, and the cell is 15 sites (7.20 um,
36.29 um²), where X reaches the tracks at 6.48 and 6.96 um.

The middle supply column (6) cannot reach its rail on Metal1, because the n2
and p2 lines pass between. Its contacts reach the rail through Via1 and a
Metal2 line on the track at 3.12 um, from the rail to the contact column in
each row. The line is the narrowest Metal2 that holds a via (0.20 um), and
its via on the rail is centred on the rail, so cells in neighbouring rows
meet on the same track or keep M2.b on the next. Both lines are OBS on
Metal2 in the LEF. The track stays free over the gap, where it reaches A and
B. The outer supply column (10) and the inverter reach the rails on Metal1.

Every pin is Metal1 that takes a via with its endcap on at least two Metal2
tracks, and the generator stops on a pin that does not.

.. list-table::
   :header-rows: 1

   * - pin
     - Metal1 (um)
     - Metal2 tracks reached (um)
   * - A
     - 1.585 to 4.655, lower gate line
     - 2.16, 2.64, 3.12, 3.60, 4.08
   * - B
     - 1.585 to 4.655, upper gate line
     - 2.16, 2.64, 3.12, 3.60, 4.08
   * - C
     - 0.09 to 0.965, lower gate line
     - 0.24, 0.72
   * - X
     - 4.295 to 6.15, output bar
     - 4.56, 5.04, 5.52, 6.00

Limits of this generator: the stage's devices have one finger, and ``guvora
cell`` stops with one line when the sizing asks for a second in a stage group.

Figures
~~~~~~~

From views/guvora_typ_3p3V_25C.lib and views/guvora_slow_3p0V_125C.lib,
written by ``make lib`` on commit f24b2ab. Delays and slews are at the fifth
slew (300 ps) and fourth load (26 fF), from the default arc of each input,
which holds the slower of its two side states at every point.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_3p3V_25C
     - slow_3p0V_125C
   * - A to X delay, rise / fall (ps)
     - 460.9 / 464.4
     - 695.4 / 679.7
   * - B to X delay, rise / fall (ps)
     - 417.0 / 433.4
     - 643.5 / 647.3
   * - C to X delay, rise / fall (ps)
     - 423.6 / 431.0
     - 635.6 / 627.6
   * - X slew, rise / fall (ps), from A
     - 190.7 / 190.8
     - 297.8 / 299.7
   * - pin capacitance A, B, C (fF), rise / fall
     - 11.27 / 10.50, 12.55 / 11.86, 5.37 / 4.90
     - 10.60 / 10.02, 11.84 / 11.28, 4.99 / 4.64
   * - leakage, mean of 8 states (pW)
     - 0.923
     - 172.4
   * - internal energy, rise plus fall from B (fJ)
     - 247.8
     - 194.2

Its wiring capacitance is 8.345 fF, the figure MAJ3_X1.wiring_fF of ``signoff
run signoff/guvora.toml --only pex`` (signoff's pex check) on commit f24b2ab.

C drives one device in each row, A and B two. The spec file bounds the
internal energy of one rise and one fall at 300 fJ at slow_3p0V_125C, and B's
194.2 fJ there is the largest of the three inputs (A 186.8 fJ, C 170.7 fJ).
``guvora point MAJ3_X1 A`` gives the layout overhead, the extracted delay over
that of the schematic with ``pre_layout=0``, at the third slew and load
(0.15 ns, 13 fF). On commit f24b2ab it gave 1.130 (rise) and 1.156 (fall) at
typ_3p3V_25C, and 1.133 and 1.163 at slow_3p0V_125C. The same command with
the extracted wiring lumped on each net of that schematic comes within 1.9% of
the extracted delay at this point.

As context only, the kit has no majority cell at any voltage. At its own
1.2 V, MAJ(A, B, C) = NAND(NAND(A, B), O21AI(A, B, C)) takes sg13g2_o21ai_1
and two sg13g2_nand2_1, 23.6 um² together by their LEF.

DFFR_X1
-------

D flip-flop on the rising edge of CLK with an asynchronous clear while RESET_B
is low, pins D, CLK, RESET_B and Q. The core is a master-slave pair of latches
with static, clocked feedback, built of clocked inverters, one transmission
gate and NANDs of RESET_B (guvora/cells/dffr.py).

.. list-table::
   :header-rows: 1

   * - net
     - driven by
     - role
   * - clk_n, clk_p
     - !CLK, !clk_n
     - the two clock phases
   * - d_n
     - !D
     - input inverter
   * - master
     - !d_n while CLK is low, !master_n while CLK is high (clocked inverters)
     - master storage node
   * - master_n
     - NAND2(master, RESET_B)
     - master storage node, the slave's input
   * - slave_n
     - master_n through the transmission gate while CLK is high, NAND2(slave, RESET_B) clocked while CLK is low
     - slave storage node
   * - slave
     - !slave_n
     - slave storage node
   * - Q
     - !slave_n
     - output inverter

CLK drives one local inverter only, so the pin sees the gates of one inverter
and the clock energy does not depend on the stored value. D reaches the core
on the gates of the input inverter, and RESET_B on gates only, so that no
input pin touches a source or drain. TMRDFFR_X1 shares D, CLK and RESET_B
between its copies, and a strike on a diffusion of a shared net would reach
all three at once. The second inversion that D needs before the master is
the master's clocked inverter, because the master's NAND must hold master_n
at 1 during the clear.

RESET_B low forces master_n to 1 at either clock level, and the slave's NAND
forces slave_n to 1 while CLK is low, with its pull-up not clocked so that it
also holds while CLK is high. Master, slave and Q are then at 0 at either
clock level, and a CLK rise during the clear passes the 1 of master_n onto a
slave_n that is already at 1, so there is no race. Q has its own inverter
outside the slave's loop, so a load or a strike on Q is not a strike on a
storage node. The clock overlap on the rising edge, while clk_n has fallen
and clk_p has not yet risen, leaves the master's input and the transmission
gate open through their PMOS for one inverter delay, which is the small
positive hold of D rising. While CLK is high the transmission gate joins
slave_n to master_n, so a strike on slave_n then also moves the master's
node and can upset the master (Critical charge map, slave_n at 0.25 T).

The four storage nodes keep their names in the netlist of ``signoff extract``,
because it takes net names from the schematic. The generator lists them as
``FlipFlop.storage``. With ``feedback="input"`` it draws the core with a port
FB in place of the slave node on the slave's clocked NAND, so that in hold the
slave follows FB instead of its own state, and without the slave node's
inverter, so that Q's inverter is the slave's only output and the slave's
storage nodes are slave_n and Q. This is the core of each copy of TMRDFFR_X1,
which feeds FB from its filtered vote.

Sizing
~~~~~~

The generator sizes three pairs of groups from specs/dffr_x1.yaml at
slow_3p0V_125C by the square law on the path from CLK to Q: the output
inverter takes 0.36 of the spec's 1000 ps at its 52 fF, each clock inverter
0.23, and the transmission gate's stage, driven by the master's NAND, the
rest. The transmission gate takes the clock inverters' widths, and the NAND's
pull-down is sized as two devices in series. The devices off that path are
held small, because each of them loads a clock phase or a storage node. The
slave's clocked NAND and the slave node's inverter are 0.36 and 0.50 um wide.
The input inverter and the master's two clocked inverters are 0.45 and
0.80 um, which the master needs to capture D after a CLK low phase of 0.8 ns
at slow_3p0V_125C and to hold against a strike no worse than slave_n does.
With the master's input at 0.36 and 0.50 um, ``make lib`` on commit df5bea5
stopped because the search of D rising with CLK low for 0.8 ns found no
capture at slow_3p0V_125C even with D far from the edge. With its feedback at
those widths, ``make qcrit`` on commit 8c0402f gave master the least critical
charge of the cell, 41.5 fC at typ_3p3V_25C and 30.9 fC at slow_3p0V_125C.

.. list-table::
   :header-rows: 1

   * - devices
     - NMOS, PMOS W (um)
   * - output inverter
     - 0.835, 1.905
   * - clock inverters and the transmission gate
     - 0.590, 1.335
   * - the master's NAND
     - 0.755, 1.715
   * - input inverter, the master's clocked inverters
     - 0.450, 0.800
   * - the slave's clocked NAND, the slave node's inverter
     - 0.360, 0.500

NMOS are 0.60 um long and PMOS 0.50 um.

The core's targets are judged by ``make lib`` on the characterisation of the
extracted cell (Sizing framework, section Layout loop). The figures
below are from ``make lib`` on commit 95dc418. The first
core, ten NAND gates on unsplit columns, is given beside it from ``make lib``
on commit 2c63bef, except its clock energy by stored value, which the bench of
this core measured on that commit's extracted first core.

.. list-table::
   :header-rows: 1

   * - figure
     - target
     - typ_3p3V_25C
     - slow_3p0V_125C
     - first core, typ / slow
   * - devices, sites, area
     - 30, 36
     - 30, 36 sites, 87.09 um²
     -
     - 42, 48 sites, 116.12 um²
   * - CLK to Q rise / fall (ps), 0.2 ns and 13 fF
     - mean 606
     - 636.2 / 546.0
     - 968.4 / 827.7
     - 665.9 / 546.9, 1059.5 / 860.3
   * - CLK capacitance (fF)
     - 6
     - 4.32
     - 4.06
     - 11.64 / 11.12
   * - clock energy per cycle, 0 / 1 stored (fJ)
     - 320
     - 378.3 / 372.1
     - 308.0 / 303.0
     - 295 / 600 at typ
   * - setup of D rising / falling (ps), 0.2 ns
     - 350
     - 240.8 / 311.7
     - 387.0 / 491.1
     - 424.1 / 557.3, 687.8 / 845.1

Every target is met at typ_3p3V_25C except the clock energy, which is the
row ``loop:DFFR_X1:clock_energy_fj`` of signoff/pending. The two clock phases
run the length of the cell to four clocked columns on Metal2, and their wiring
in the extracted netlist adds about a fifth to the energy of the schematic.
Smaller clock inverters and a smaller transmission gate lower the energy but
slow CLK to Q past its target first.

Layout
~~~~~~

The columns are drawn in four groups, with a diffusion break between groups
(Act.b, 0.21 um, between contact columns that end Cnt.c of DigiBnd past their
contacts). From left to right: the input inverter, the master's clocked
inverter, its clocked feedback and its NAND; the two clock inverters; the
transmission gate, the slave's clocked NAND; and the slave node's inverter
with the output inverter. A clocked stack runs from its output through the
clock device and the data device to the supply with no contact between them.
The clocked devices and the transmission gate are split-poly columns of the
placer (section Split-poly columns, below), with clk_n on one row and clk_p
on the other. The cell is 36 sites (17.28 um, 87.09 um²).

Nets run on horizontal Metal2 lanes, each reached from its terminals by a
Metal1 column 0.21 um wide and a Via1. Metal1 carries no horizontal wire
except the pins. A terminal that cannot reach its net's first lane, an NMOS
contact below a PMOS contact of another net or the reverse, takes the second,
and the net's nearest gate or crossing contact joins both. A contact column of
one net on both rows crosses the gap unless a pin's bar lies over it. The
generator refuses two nets whose boxes on one lane lie closer than M2.b, with
one line naming both.

.. list-table::
   :header-rows: 1

   * - lane centre (um)
     - nets
   * - 0.74
     - clk_n, d_n, slave
   * - 1.15
     - master_n
   * - 2.38
     - d_n, master_n, slave_n
   * - 2.79
     - clk_n
   * - 3.20
     - clk_p
   * - 3.61
     - master
   * - 4.02
     - RESET_B

All Metal2 is OBS in the LEF. The input pins are Metal1 bars in the gap over
their gate contacts, reaching over the columns on either side to the next
Metal1 in the gap or the cell's edge. The two gates of slave_n share one poly
strip and one contact.

.. list-table::
   :header-rows: 1

   * - pin
     - Metal1 (um)
     - Metal2 tracks reached (um)
   * - D
     - 0.09 to 1.53, in the gap
     - 0.24, 0.72, 1.20
   * - RESET_B
     - 5.17 to 6.56, in the gap
     - 5.52, 6.00
   * - CLK
     - 7.62 to 8.99, in the gap
     - 7.92, 8.40
   * - Q
     - 16.21 to 17.19, over the NMOS row, and the output column
     - 16.56, 17.04

The generator stops on a pin that reaches fewer than the template's two
tracks, on a pin whose gate is missing, and on sizes that need a second
finger.

Split-poly columns
~~~~~~~~~~~~~~~~~~

A split column is a gate column whose rows take different nets. The NMOS poly
ends Gat.c past its diffusion, and the PMOS poly likewise, and each ends in a
head in the gap that holds its own contact, the NMOS head on the left of the
column and the PMOS head on the right. The heads keep Gat.b from each other
and from the other row's poly, and their contacts Cnt.e from the diffusion,
which the 0.80 um gap of the template allows. A Metal1 column from each head
runs over its own gate to a lane, so the placer keeps a contact column off by
the head's offset, the head's and the contact column's Metal1 and M1.b
(0.63 um, against 0.49 um beside an unsplit gate), and a shared column off by
the head's outer edge and half of Gat.b (0.48 um, against 0.425 um). Beside a
contact column further off, the diffusion still runs Act.c past the contact
column's centre as far as beside an unsplit gate.

INV_X1, MAJ3_X1 and FILL have no split column, and the placer draws them
byte for byte as before: with the GDS written without time stamps, the three
files of ``guvora cell INV_X1 MAJ3_X1 FILL`` from the placer of commit 2c63bef
and from this placer have the same MD5 sums, which ``tests/test_split.py`` holds.
