Strike bench
============

A strike is a current pulse on one node of a cell's extracted netlist,
I(t) = Q / (τf − τr) (e^(−t/τf) − e^(−t/τr)), with τr and τf from the
corner's parameters strike_rise_ps and strike_fall_ps (20 ps and 200 ps at
both corners). Its charge is Q and its peak lies τr τf / (τf − τr) ln(τf / τr)
after its start, 51.2 ps. guvora/rad.py writes it as a PWL current source of
81 points, from the start to 12 τf, whose values are scaled by Q inside the
control block of the run.

The nodes of a cell are the nets of its extracted netlist that touch a drain
or a source, VDD and VSS aside. A node that is high and has an n-diffusion is
struck towards VSS, and a node that is low and has a p-diffusion towards VDD.
A node between the rails at the strike time stops the run.

DFFR_X1 is struck with D held at the stored value. CLK rises at 1.5 ns, after
a clear released at 0.5 ns, and loads the stored value. With a period T of
5 ns, a strike lands 0.25 T after that edge, while the master holds, or
0.75 T after it, while the slave holds. The flop is upset when Q differs from
the stored value at 0.95 T, before the next edge could load D again.

Critical charge
---------------

The critical charge of a node is found in one ngspice run. A reference run
with no strike gives the node's level at the strike time and Q at the judging
time, and must find the node at the rail that the strike direction assumes
and Q at the stored value. The bracket's bottom (1 fC) must not upset and its
top (4 strike_fc, 2000 fC) must. Exactly 8 steps then bisect the bracket in
log Q, which leaves it about 3% wide, and the figure is the middle of the last
bracket in log Q. A node that upsets at the bottom or not at the top is a
failed item, and a run that stops, a missing line or a line that is not
numbers fails the search. The transients run with method gear and reltol
1e-3 under a maximum step of 50 ps (``OPTIONS`` and ``MAX_STEP_NS`` in
guvora/rad.py), the setting that the options study of doc/budget.rst chose.

Bench dffr_seu
--------------

``guvora bench dffr_seu`` is the command of the bench dffr_seu in
signoff/guvora.toml. signoff runs it once per corner on the netlist that it
extracted, with the corner's header, and it strikes the four latch nodes of
DFFR_X1 in their hold phase (master and master_n at 0.25 T, slave and slave_n
at 0.75 T) in both stored states. It prints the table below and
``qcrit_min_fc``, the least of the eight, which the stretch row dffr_qcrit
holds to at least 50 fC. The table is also written to dffr_seu.txt in the
bench's folder under build/signoff/guvora/spec/dffr_seu.

.. list-table::
   :header-rows: 1

   * - node
     - stored
     - struck at
     - strike
     - typ_3p3V_25C (fC)
     - slow_3p0V_125C (fC)
   * - master
     - 0
     - 0.25 T
     - up
     - 68.8
     - 51.1
   * - master_n
     - 0
     - 0.25 T
     - down
     - 162.7
     - 124.6
   * - slave
     - 0
     - 0.75 T
     - up
     - 59.3
     - 45.4
   * - slave_n
     - 0
     - 0.75 T
     - down
     - 46.8
     - 34.7
   * - master
     - 1
     - 0.25 T
     - down
     - 52.7
     - 38.0
   * - master_n
     - 1
     - 0.25 T
     - up
     - 113.9
     - 82.2
   * - slave
     - 1
     - 0.75 T
     - down
     - 45.4
     - 36.9
   * - slave_n
     - 1
     - 0.75 T
     - up
     - 45.4
     - 34.7

The figures are from ``signoff run signoff/guvora.toml --only routed,spec`` on
commit b0f30ee, with the core of clocked inverters and a transmission gate.
The least is 45.4 fC at typ_3p3V_25C, on the slave node and on slave_n with 1
stored, and 34.7 fC at slow_3p0V_125C, on slave_n with either value, so the
stretch row dffr_qcrit is missed at the slow corner and stays in
signoff/pending with the measured value. The slave holds through its clocked
NAND and the slave node's inverter, which are held at 0.36 and 0.50 um for
the clock's energy. The first core of ten NAND gates gave 55.9 fC at
typ_3p3V_25C and 40.3 fC at slow_3p0V_125C, on the slave node with 1 stored,
from the same command on the working tree of 2026-12-20 with the DFFR_X1 of
commit 903a2c7. Each run takes 11 transients and about 12 s of CPU time, so
the bench costs about 100 CPU s per corner.

Charge map
----------

``make qcrit`` (``guvora qcrit``, guvora/qcrit.py) strikes every node of the
extracted INV_X1, MAJ3_X1 and DFFR_X1 in every input or stored state and, for
DFFR_X1, in both phases, at both corners, and writes doc/qcrit.rst. It is a
study and not part of ``make check``. It exits with status 1 while any node is
a failed item, and its report lists each of them.
