.. written by guvora qcrit (make qcrit) on the working tree of commit 903a2c7 with uncommitted changes, 2026-12-20

Critical charge map
===================

Every node of the extracted INV_X1, MAJ3_X1 and DFFR_X1 is struck at both
corners with the strike of doc/radiation.rst, whose time constants are 20 ps
and 200 ps. The critical charge of a node is found by the bisection of that
document, 8 steps in log Q from 1 fC to 2000 fC. The level of every node at
the strike time comes from one run with no strike for each corner, state and
phase, and the polarity rule of the strike bench gives the direction. A node
that the rule does not strike is listed as such.

DFFR_X1 is struck in both stored states at 0.25 T and 0.75 T after the rising
edge, with Q loaded by 2 fF, and is upset when Q differs from the stored value
at 0.95 T, as in the bench dffr_seu. INV_X1 and MAJ3_X1 drive four INV_X1 and
are struck in every input state 0.5 ns after the start of the run, with the
inputs held by ideal sources. A combinational cell is upset when its output
crosses VDD/2 at any time from the strike to the end of the run, 2.9 ns later,
because that transient is what a following flop or filter can catch.

A node that upsets at the bottom of the bracket, does not upset at its top, or
sits between the rails at the strike time is a failed item and has no critical
charge in this map. ``guvora qcrit`` writes the report and then exits with
status 1, because a node without a value leaves the map incomplete. The
figures are from ``make qcrit`` on the working tree of commit 903a2c7 with
uncommitted changes, 2026-12-20.

Least critical charge
---------------------

======= ============== ======== ===== =========== ======= ============
cell    corner         least fC node  state       phase   failed items
======= ============== ======== ===== =========== ======= ============
INV_X1  typ_3p3V_25C   162.7    Y     A=0         settled 0
INV_X1  slow_3p0V_125C 113.9    Y     A=0         settled 0
MAJ3_X1 typ_3p3V_25C   95.4     xn    A=1 B=0 C=0 settled 4
MAJ3_X1 slow_3p0V_125C 70.9     xn    A=1 B=0 C=0 settled 4
DFFR_X1 typ_3p3V_25C   55.9     slave stored 1    0.75 T  34
DFFR_X1 slow_3p0V_125C 40.3     slave stored 1    0.75 T  31
======= ============== ======== ===== =========== ======= ============

INV_X1 transient
----------------

INV_X1 drives four INV_X1 and takes a strike of 500 fC on its output Y in the
direction of the polarity rule. The width is the time for which Y stays past
VDD/2, and the figure of each corner is the larger of the two input states.

============== ====== ====== =========
corner         A=0 ps A=1 ps larger ps
============== ====== ====== =========
typ_3p3V_25C   720    675    720
slow_3p0V_125C 942    874    942
============== ====== ====== =========

Runs
----

Every run is one single-thread ngspice run in its own folder under
build/qcrit.

=========== ===== =====
runs        count CPU s
=========== ===== =====
node levels 28    20
bisections  116   1252
transients  4     3
total       148   1276
=========== ===== =====

INV_X1 at typ_3p3V_25C
----------------------

==== ===== ======= ======= ====== ==================
node state phase   level V strike critical charge fC
==== ===== ======= ======= ====== ==================
Y    A=0   settled 3.300   down   162.7
Y    A=1   settled 0.000   up     177.9
==== ===== ======= ======= ====== ==================

INV_X1 at slow_3p0V_125C
------------------------

==== ===== ======= ======= ====== ==================
node state phase   level V strike critical charge fC
==== ===== ======= ======= ====== ==================
Y    A=0   settled 3.000   down   113.9
Y    A=1   settled 0.000   up     120.9
==== ===== ======= ======= ====== ==================

MAJ3_X1 at typ_3p3V_25C
-----------------------

==== =========== ======= ======= ====== =======================================
node state       phase   level V strike critical charge fC
==== =========== ======= ======= ====== =======================================
X    A=0 B=0 C=0 settled 0.000   up     177.9
n1   A=0 B=0 C=0 settled 0.085   none   no strike
n2   A=0 B=0 C=0 settled 0.039   none   no strike
p1   A=0 B=0 C=0 settled 3.300   none   no strike
p2   A=0 B=0 C=0 settled 3.300   none   no strike
xn   A=0 B=0 C=0 settled 3.300   down   162.7
X    A=0 B=0 C=1 settled 0.000   up     177.9
n1   A=0 B=0 C=1 settled 0.085   none   no strike
n2   A=0 B=0 C=1 settled 2.677   none   failed, between the rails at the strike
p1   A=0 B=0 C=1 settled 3.300   none   no strike
p2   A=0 B=0 C=1 settled 3.300   none   no strike
xn   A=0 B=0 C=1 settled 3.300   down   98.2
X    A=0 B=1 C=0 settled 0.000   up     177.9
n1   A=0 B=1 C=0 settled 0.000   none   no strike
n2   A=0 B=1 C=0 settled 0.000   none   no strike
p1   A=0 B=1 C=0 settled 3.300   none   no strike
p2   A=0 B=1 C=0 settled 3.300   none   no strike
xn   A=0 B=1 C=0 settled 3.300   down   101.2
X    A=0 B=1 C=1 settled 3.300   down   162.7
n1   A=0 B=1 C=1 settled 0.000   none   no strike
n2   A=0 B=1 C=1 settled 0.000   none   no strike
p1   A=0 B=1 C=1 settled 0.910   none   failed, between the rails at the strike
p2   A=0 B=1 C=1 settled 3.300   none   no strike
xn   A=0 B=1 C=1 settled 0.000   up     104.2
X    A=1 B=0 C=0 settled 0.000   up     177.9
n1   A=1 B=0 C=0 settled 2.696   none   failed, between the rails at the strike
n2   A=1 B=0 C=0 settled 0.000   none   no strike
p1   A=1 B=0 C=0 settled 3.300   none   no strike
p2   A=1 B=0 C=0 settled 3.300   none   no strike
xn   A=1 B=0 C=0 settled 3.300   down   95.4
X    A=1 B=0 C=1 settled 3.300   down   162.7
n1   A=1 B=0 C=1 settled 0.000   none   no strike
n2   A=1 B=0 C=1 settled 0.000   none   no strike
p1   A=1 B=0 C=1 settled 3.300   none   no strike
p2   A=1 B=0 C=1 settled 3.300   none   no strike
xn   A=1 B=0 C=1 settled 0.000   up     104.2
X    A=1 B=1 C=0 settled 3.300   down   162.7
n1   A=1 B=1 C=0 settled 0.000   none   no strike
n2   A=1 B=1 C=0 settled 0.000   none   no strike
p1   A=1 B=1 C=0 settled 3.276   none   no strike
p2   A=1 B=1 C=0 settled 0.928   none   failed, between the rails at the strike
xn   A=1 B=1 C=0 settled 0.000   up     107.4
X    A=1 B=1 C=1 settled 3.300   down   162.7
n1   A=1 B=1 C=1 settled 0.000   none   no strike
n2   A=1 B=1 C=1 settled 0.000   none   no strike
p1   A=1 B=1 C=1 settled 3.276   none   no strike
p2   A=1 B=1 C=1 settled 3.286   none   no strike
xn   A=1 B=1 C=1 settled 0.000   up     177.9
==== =========== ======= ======= ====== =======================================

MAJ3_X1 at slow_3p0V_125C
-------------------------

==== =========== ======= ======= ====== =======================================
node state       phase   level V strike critical charge fC
==== =========== ======= ======= ====== =======================================
X    A=0 B=0 C=0 settled 0.000   up     120.9
n1   A=0 B=0 C=0 settled 0.038   none   no strike
n2   A=0 B=0 C=0 settled 0.024   none   no strike
p1   A=0 B=0 C=0 settled 3.000   none   no strike
p2   A=0 B=0 C=0 settled 3.000   none   no strike
xn   A=0 B=0 C=0 settled 3.000   down   113.9
X    A=0 B=0 C=1 settled 0.000   up     120.9
n1   A=0 B=0 C=1 settled 0.038   none   no strike
n2   A=0 B=0 C=1 settled 2.365   none   failed, between the rails at the strike
p1   A=0 B=0 C=1 settled 3.000   none   no strike
p2   A=0 B=0 C=1 settled 3.000   none   no strike
xn   A=0 B=0 C=1 settled 3.000   down   73.0
X    A=0 B=1 C=0 settled 0.000   up     120.9
n1   A=0 B=1 C=0 settled 0.000   none   no strike
n2   A=0 B=1 C=0 settled 0.000   none   no strike
p1   A=0 B=1 C=0 settled 3.000   none   no strike
p2   A=0 B=1 C=0 settled 3.000   none   no strike
xn   A=0 B=1 C=0 settled 3.000   down   75.2
X    A=0 B=1 C=1 settled 3.000   down   113.9
n1   A=0 B=1 C=1 settled 0.000   none   no strike
n2   A=0 B=1 C=1 settled 0.000   none   no strike
p1   A=0 B=1 C=1 settled 0.913   none   failed, between the rails at the strike
p2   A=0 B=1 C=1 settled 3.000   none   no strike
xn   A=0 B=1 C=1 settled 0.000   up     75.2
X    A=1 B=0 C=0 settled 0.000   up     120.9
n1   A=1 B=0 C=0 settled 2.389   none   failed, between the rails at the strike
n2   A=1 B=0 C=0 settled 0.000   none   no strike
p1   A=1 B=0 C=0 settled 3.000   none   no strike
p2   A=1 B=0 C=0 settled 3.000   none   no strike
xn   A=1 B=0 C=0 settled 3.000   down   70.9
X    A=1 B=0 C=1 settled 3.000   down   113.9
n1   A=1 B=0 C=1 settled 0.000   none   no strike
n2   A=1 B=0 C=1 settled 0.000   none   no strike
p1   A=1 B=0 C=1 settled 3.000   none   no strike
p2   A=1 B=0 C=1 settled 3.000   none   no strike
xn   A=1 B=0 C=1 settled 0.000   up     75.2
X    A=1 B=1 C=0 settled 3.000   down   113.9
n1   A=1 B=1 C=0 settled 0.000   none   no strike
n2   A=1 B=1 C=0 settled 0.000   none   no strike
p1   A=1 B=1 C=0 settled 2.973   none   no strike
p2   A=1 B=1 C=0 settled 0.932   none   failed, between the rails at the strike
xn   A=1 B=1 C=0 settled 0.000   up     77.5
X    A=1 B=1 C=1 settled 3.000   down   113.9
n1   A=1 B=1 C=1 settled 0.000   none   no strike
n2   A=1 B=1 C=1 settled 0.000   none   no strike
p1   A=1 B=1 C=1 settled 2.973   none   no strike
p2   A=1 B=1 C=1 settled 2.984   none   no strike
xn   A=1 B=1 C=1 settled 0.000   up     120.9
==== =========== ======= ======= ====== =======================================

DFFR_X1 at typ_3p3V_25C
-----------------------

======== ======== ====== ======= ====== ===================================================
node     state    phase  level V strike critical charge fC
======== ======== ====== ======= ====== ===================================================
Q        stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master   stored 0 0.25 T 0.000   up     92.6
master_n stored 0 0.25 T 3.300   down   57.6
n1       stored 0 0.25 T 0.000   none   no strike
n10      stored 0 0.25 T -0.367  none   no strike
n11      stored 0 0.25 T 0.000   none   no strike
n2       stored 0 0.25 T 0.000   none   no strike
n3       stored 0 0.25 T 0.000   none   no strike
n4       stored 0 0.25 T 2.329   none   failed, between the rails at the strike
n5       stored 0 0.25 T 0.000   none   no strike
n6       stored 0 0.25 T 1.721   none   failed, between the rails at the strike
n7       stored 0 0.25 T 0.000   none   no strike
n8       stored 0 0.25 T 0.000   none   no strike
n9       stored 0 0.25 T 0.000   none   no strike
rm       stored 0 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
rs       stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
slave    stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
slave_n  stored 0 0.25 T 3.300   down   1553.9
sm       stored 0 0.25 T 3.300   down   128.3
ss       stored 0 0.25 T 3.300   down   408.5
Q        stored 0 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 0 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
master   stored 0 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master_n stored 0 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
n1       stored 0 0.75 T -0.367  none   no strike
n10      stored 0 0.75 T 0.000   none   no strike
n11      stored 0 0.75 T 0.000   none   no strike
n2       stored 0 0.75 T 0.000   none   no strike
n3       stored 0 0.75 T 0.000   none   no strike
n4       stored 0 0.75 T 0.000   none   no strike
n5       stored 0 0.75 T 0.000   none   no strike
n6       stored 0 0.75 T 2.736   none   failed, between the rails at the strike
n7       stored 0 0.75 T -0.369  none   no strike
n8       stored 0 0.75 T 0.000   none   no strike
n9       stored 0 0.75 T 0.000   none   no strike
rm       stored 0 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
rs       stored 0 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
slave    stored 0 0.75 T 0.000   up     79.8
slave_n  stored 0 0.75 T 3.300   down   68.8
sm       stored 0 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
ss       stored 0 0.75 T 3.300   down   120.9
Q        stored 1 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 1 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master   stored 1 0.25 T 3.300   down   75.2
master_n stored 1 0.25 T 0.000   up     62.9
n1       stored 1 0.25 T 0.000   none   no strike
n10      stored 1 0.25 T 0.001   none   no strike
n11      stored 1 0.25 T 0.000   none   no strike
n2       stored 1 0.25 T 0.000   none   no strike
n3       stored 1 0.25 T 2.320   none   failed, between the rails at the strike
n4       stored 1 0.25 T 2.320   none   failed, between the rails at the strike
n5       stored 1 0.25 T 0.000   none   no strike
n6       stored 1 0.25 T 0.000   none   no strike
n7       stored 1 0.25 T 0.000   none   no strike
n8       stored 1 0.25 T 2.327   none   failed, between the rails at the strike
n9       stored 1 0.25 T 0.991   none   failed, between the rails at the strike
rm       stored 1 0.25 T 3.300   down   70.9
rs       stored 1 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
slave    stored 1 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
slave_n  stored 1 0.25 T 0.001   up     failed, no upset at the top of the bracket, 2000 fC
sm       stored 1 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
ss       stored 1 0.25 T 0.000   up     1970.5
Q        stored 1 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 1 0.75 T 3.299   down   failed, no upset at the top of the bracket, 2000 fC
master   stored 1 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
master_n stored 1 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
n1       stored 1 0.75 T 0.000   none   no strike
n10      stored 1 0.75 T 0.000   none   no strike
n11      stored 1 0.75 T 0.000   none   no strike
n2       stored 1 0.75 T 0.000   none   no strike
n3       stored 1 0.75 T 0.981   none   failed, between the rails at the strike
n4       stored 1 0.75 T 0.000   none   no strike
n5       stored 1 0.75 T 0.000   none   no strike
n6       stored 1 0.75 T 0.000   none   no strike
n7       stored 1 0.75 T 2.332   none   failed, between the rails at the strike
n8       stored 1 0.75 T 0.000   none   no strike
n9       stored 1 0.75 T 0.000   none   no strike
rm       stored 1 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
rs       stored 1 0.75 T 3.300   down   68.8
slave    stored 1 0.75 T 3.300   down   55.9
slave_n  stored 1 0.75 T 0.000   up     70.9
sm       stored 1 0.75 T 0.001   up     failed, no upset at the top of the bracket, 2000 fC
ss       stored 1 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
======== ======== ====== ======= ====== ===================================================

DFFR_X1 at slow_3p0V_125C
-------------------------

======== ======== ====== ======= ====== ===================================================
node     state    phase  level V strike critical charge fC
======== ======== ====== ======= ====== ===================================================
Q        stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master   stored 0 0.25 T 0.000   up     66.8
master_n stored 0 0.25 T 3.000   down   41.5
n1       stored 0 0.25 T 0.000   none   no strike
n10      stored 0 0.25 T -0.311  none   no strike
n11      stored 0 0.25 T 0.000   none   no strike
n2       stored 0 0.25 T 0.000   none   no strike
n3       stored 0 0.25 T 0.000   none   no strike
n4       stored 0 0.25 T 2.058   none   failed, between the rails at the strike
n5       stored 0 0.25 T 0.000   none   no strike
n6       stored 0 0.25 T 1.573   none   failed, between the rails at the strike
n7       stored 0 0.25 T 0.000   none   no strike
n8       stored 0 0.25 T 0.000   none   no strike
n9       stored 0 0.25 T 0.000   none   no strike
rm       stored 0 0.25 T 2.999   down   failed, no upset at the top of the bracket, 2000 fC
rs       stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
slave    stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
slave_n  stored 0 0.25 T 3.000   down   473.8
sm       stored 0 0.25 T 3.000   down   95.4
ss       stored 0 0.25 T 3.000   down   75.2
Q        stored 0 0.75 T 0.000   up     1649.0
clk_n    stored 0 0.75 T 2.999   down   failed, no upset at the top of the bracket, 2000 fC
master   stored 0 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master_n stored 0 0.75 T 3.000   down   failed, no upset at the top of the bracket, 2000 fC
n1       stored 0 0.75 T -0.316  none   no strike
n10      stored 0 0.75 T 0.000   none   no strike
n11      stored 0 0.75 T 0.000   none   no strike
n2       stored 0 0.75 T 0.000   none   no strike
n3       stored 0 0.75 T 0.000   none   no strike
n4       stored 0 0.75 T 0.000   none   no strike
n5       stored 0 0.75 T 0.000   none   no strike
n6       stored 0 0.75 T 2.432   none   failed, between the rails at the strike
n7       stored 0 0.75 T -0.314  none   no strike
n8       stored 0 0.75 T 0.000   none   no strike
n9       stored 0 0.75 T 0.000   none   no strike
rm       stored 0 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
rs       stored 0 0.75 T 3.000   down   failed, no upset at the top of the bracket, 2000 fC
slave    stored 0 0.75 T 0.000   up     55.9
slave_n  stored 0 0.75 T 3.000   down   51.1
sm       stored 0 0.75 T 3.000   down   failed, no upset at the top of the bracket, 2000 fC
ss       stored 0 0.75 T 3.000   down   87.2
Q        stored 1 0.25 T 2.992   down   failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 1 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master   stored 1 0.25 T 2.997   down   55.9
master_n stored 1 0.25 T 0.001   up     46.8
n1       stored 1 0.25 T 0.001   none   no strike
n10      stored 1 0.25 T 0.074   none   no strike
n11      stored 1 0.25 T 0.038   none   no strike
n2       stored 1 0.25 T 0.000   none   no strike
n3       stored 1 0.25 T 2.026   none   failed, between the rails at the strike
n4       stored 1 0.25 T 2.026   none   failed, between the rails at the strike
n5       stored 1 0.25 T 0.000   none   no strike
n6       stored 1 0.25 T 0.000   none   no strike
n7       stored 1 0.25 T 0.001   none   no strike
n8       stored 1 0.25 T 2.048   none   failed, between the rails at the strike
n9       stored 1 0.25 T 0.961   none   failed, between the rails at the strike
rm       stored 1 0.25 T 2.998   down   167.6
rs       stored 1 0.25 T 2.978   down   failed, no upset at the top of the bracket, 2000 fC
slave    stored 1 0.25 T 2.981   down   1154.7
slave_n  stored 1 0.25 T 0.103   up     failed, no upset at the top of the bracket, 2000 fC
sm       stored 1 0.25 T 3.000   down   failed, no upset at the top of the bracket, 2000 fC
ss       stored 1 0.25 T 0.002   up     488.1
Q        stored 1 0.75 T 3.000   down   1649.0
clk_n    stored 1 0.75 T 2.974   down   failed, no upset at the top of the bracket, 2000 fC
master   stored 1 0.75 T 2.997   down   failed, no upset at the top of the bracket, 2000 fC
master_n stored 1 0.75 T 0.018   up     failed, no upset at the top of the bracket, 2000 fC
n1       stored 1 0.75 T 0.014   none   no strike
n10      stored 1 0.75 T 0.000   none   no strike
n11      stored 1 0.75 T 0.000   none   no strike
n2       stored 1 0.75 T 0.008   none   no strike
n3       stored 1 0.75 T 1.001   none   failed, between the rails at the strike
n4       stored 1 0.75 T 0.000   none   no strike
n5       stored 1 0.75 T 0.014   none   no strike
n6       stored 1 0.75 T 0.027   none   no strike
n7       stored 1 0.75 T 2.061   none   failed, between the rails at the strike
n8       stored 1 0.75 T 0.000   none   no strike
n9       stored 1 0.75 T 0.000   none   no strike
rm       stored 1 0.75 T 2.972   down   failed, no upset at the top of the bracket, 2000 fC
rs       stored 1 0.75 T 3.001   down   51.1
slave    stored 1 0.75 T 3.000   down   40.3
slave_n  stored 1 0.75 T 0.000   up     51.1
sm       stored 1 0.75 T 0.038   up     failed, no upset at the top of the bracket, 2000 fC
ss       stored 1 0.75 T 2.995   down   failed, no upset at the top of the bracket, 2000 fC
======== ======== ====== ======= ====== ===================================================
