.. written by guvora qcrit (make qcrit) on commit b0f30ee, 2026-12-20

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
figures are from ``make qcrit`` on commit b0f30ee, 2026-12-20.

Least critical charge
---------------------

======= ============== ======== ======= =========== ======= ============
cell    corner         least fC node    state       phase   failed items
======= ============== ======== ======= =========== ======= ============
INV_X1  typ_3p3V_25C   162.7    Y       A=0         settled 0
INV_X1  slow_3p0V_125C 113.9    Y       A=0         settled 0
MAJ3_X1 typ_3p3V_25C   104.2    xn      A=1 B=0 C=0 settled 4
MAJ3_X1 slow_3p0V_125C 75.2     xn      A=1 B=0 C=0 settled 4
DFFR_X1 typ_3p3V_25C   45.4     slave   stored 1    0.75 T  31
DFFR_X1 slow_3p0V_125C 34.7     slave_n stored 0    0.75 T  29
======= ============== ======== ======= =========== ======= ============

INV_X1 transient
----------------

INV_X1 drives four INV_X1 and takes a strike of 500 fC on its output Y in the
direction of the polarity rule. The width is the time for which Y stays past
VDD/2, and the figure of each corner is the larger of the two input states.

============== ====== ====== =========
corner         A=0 ps A=1 ps larger ps
============== ====== ====== =========
typ_3p3V_25C   720    676    720
slow_3p0V_125C 943    875    943
============== ====== ====== =========

Runs
----

Every run is one single-thread ngspice run in its own folder under
build/qcrit.

=========== ===== =====
runs        count CPU s
=========== ===== =====
node levels 28    9
bisections  100   244
transients  4     2
total       132   256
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
n1   A=0 B=0 C=0 settled 0.079   none   no strike
n2   A=0 B=0 C=0 settled 0.038   none   no strike
p1   A=0 B=0 C=0 settled 3.300   none   no strike
p2   A=0 B=0 C=0 settled 3.300   none   no strike
xn   A=0 B=0 C=0 settled 3.300   down   183.2
X    A=0 B=0 C=1 settled 0.000   up     183.2
n1   A=0 B=0 C=1 settled 0.079   none   no strike
n2   A=0 B=0 C=1 settled 2.678   none   failed, between the rails at the strike
p1   A=0 B=0 C=1 settled 3.300   none   no strike
p2   A=0 B=0 C=1 settled 3.300   none   no strike
xn   A=0 B=0 C=1 settled 3.300   down   107.4
X    A=0 B=1 C=0 settled 0.000   up     183.2
n1   A=0 B=1 C=0 settled 0.000   none   no strike
n2   A=0 B=1 C=0 settled 0.000   none   no strike
p1   A=0 B=1 C=0 settled 3.300   none   no strike
p2   A=0 B=1 C=0 settled 3.300   none   no strike
xn   A=0 B=1 C=0 settled 3.300   down   110.6
X    A=0 B=1 C=1 settled 3.300   down   172.7
n1   A=0 B=1 C=1 settled 0.000   none   no strike
n2   A=0 B=1 C=1 settled 0.000   none   no strike
p1   A=0 B=1 C=1 settled 0.910   none   failed, between the rails at the strike
p2   A=0 B=1 C=1 settled 3.300   none   no strike
xn   A=0 B=1 C=1 settled 0.000   up     107.4
X    A=1 B=0 C=0 settled 0.000   up     183.2
n1   A=1 B=0 C=0 settled 2.696   none   failed, between the rails at the strike
n2   A=1 B=0 C=0 settled 0.000   none   no strike
p1   A=1 B=0 C=0 settled 3.300   none   no strike
p2   A=1 B=0 C=0 settled 3.300   none   no strike
xn   A=1 B=0 C=0 settled 3.300   down   104.2
X    A=1 B=0 C=1 settled 3.300   down   172.7
n1   A=1 B=0 C=1 settled 0.000   none   no strike
n2   A=1 B=0 C=1 settled 0.000   none   no strike
p1   A=1 B=0 C=1 settled 3.300   none   no strike
p2   A=1 B=0 C=1 settled 3.300   none   no strike
xn   A=1 B=0 C=1 settled 0.000   up     107.4
X    A=1 B=1 C=0 settled 3.300   down   172.7
n1   A=1 B=1 C=0 settled 0.000   none   no strike
n2   A=1 B=1 C=0 settled 0.000   none   no strike
p1   A=1 B=1 C=0 settled 3.276   none   no strike
p2   A=1 B=1 C=0 settled 0.927   none   failed, between the rails at the strike
xn   A=1 B=1 C=0 settled 0.000   up     110.6
X    A=1 B=1 C=1 settled 3.300   down   172.7
n1   A=1 B=1 C=1 settled 0.000   none   no strike
n2   A=1 B=1 C=1 settled 0.000   none   no strike
p1   A=1 B=1 C=1 settled 3.276   none   no strike
p2   A=1 B=1 C=1 settled 3.286   none   no strike
xn   A=1 B=1 C=1 settled 0.000   up     183.2
==== =========== ======= ======= ====== =======================================

MAJ3_X1 at slow_3p0V_125C
-------------------------

==== =========== ======= ======= ====== =======================================
node state       phase   level V strike critical charge fC
==== =========== ======= ======= ====== =======================================
X    A=0 B=0 C=0 settled 0.000   up     124.6
n1   A=0 B=0 C=0 settled 0.038   none   no strike
n2   A=0 B=0 C=0 settled 0.024   none   no strike
p1   A=0 B=0 C=0 settled 3.000   none   no strike
p2   A=0 B=0 C=0 settled 3.000   none   no strike
xn   A=0 B=0 C=0 settled 3.000   down   124.6
X    A=0 B=0 C=1 settled 0.000   up     124.6
n1   A=0 B=0 C=1 settled 0.038   none   no strike
n2   A=0 B=0 C=1 settled 2.365   none   failed, between the rails at the strike
p1   A=0 B=0 C=1 settled 3.000   none   no strike
p2   A=0 B=0 C=1 settled 3.000   none   no strike
xn   A=0 B=0 C=1 settled 3.000   down   77.5
X    A=0 B=1 C=0 settled 0.000   up     124.6
n1   A=0 B=1 C=0 settled 0.000   none   no strike
n2   A=0 B=1 C=0 settled 0.000   none   no strike
p1   A=0 B=1 C=0 settled 3.000   none   no strike
p2   A=0 B=1 C=0 settled 3.000   none   no strike
xn   A=0 B=1 C=0 settled 3.000   down   82.2
X    A=0 B=1 C=1 settled 3.000   down   120.9
n1   A=0 B=1 C=1 settled 0.000   none   no strike
n2   A=0 B=1 C=1 settled 0.000   none   no strike
p1   A=0 B=1 C=1 settled 0.913   none   failed, between the rails at the strike
p2   A=0 B=1 C=1 settled 3.000   none   no strike
xn   A=0 B=1 C=1 settled 0.000   up     77.5
X    A=1 B=0 C=0 settled 0.000   up     124.6
n1   A=1 B=0 C=0 settled 2.389   none   failed, between the rails at the strike
n2   A=1 B=0 C=0 settled 0.000   none   no strike
p1   A=1 B=0 C=0 settled 3.000   none   no strike
p2   A=1 B=0 C=0 settled 3.000   none   no strike
xn   A=1 B=0 C=0 settled 3.000   down   75.2
X    A=1 B=0 C=1 settled 3.000   down   120.9
n1   A=1 B=0 C=1 settled 0.000   none   no strike
n2   A=1 B=0 C=1 settled 0.000   none   no strike
p1   A=1 B=0 C=1 settled 3.000   none   no strike
p2   A=1 B=0 C=1 settled 3.000   none   no strike
xn   A=1 B=0 C=1 settled 0.000   up     77.5
X    A=1 B=1 C=0 settled 3.000   down   120.9
n1   A=1 B=1 C=0 settled 0.000   none   no strike
n2   A=1 B=1 C=0 settled 0.000   none   no strike
p1   A=1 B=1 C=0 settled 2.973   none   no strike
p2   A=1 B=1 C=0 settled 0.932   none   failed, between the rails at the strike
xn   A=1 B=1 C=0 settled 0.000   up     79.8
X    A=1 B=1 C=1 settled 3.000   down   120.9
n1   A=1 B=1 C=1 settled 0.000   none   no strike
n2   A=1 B=1 C=1 settled 0.000   none   no strike
p1   A=1 B=1 C=1 settled 2.973   none   no strike
p2   A=1 B=1 C=1 settled 2.984   none   no strike
xn   A=1 B=1 C=1 settled 0.000   up     124.6
==== =========== ======= ======= ====== =======================================

DFFR_X1 at typ_3p3V_25C
-----------------------

======== ======== ====== ======= ====== ===================================================
node     state    phase  level V strike critical charge fC
======== ======== ====== ======= ====== ===================================================
Q        stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
clk_p    stored 0 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
d_n      stored 0 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
master   stored 0 0.25 T 0.000   up     68.8
master_n stored 0 0.25 T 3.300   down   162.7
n1       stored 0 0.25 T 0.000   none   no strike
n2       stored 0 0.25 T 0.000   none   no strike
n3       stored 0 0.25 T 0.000   none   no strike
n4       stored 0 0.25 T 1.668   none   failed, between the rails at the strike
n5       stored 0 0.25 T 0.000   none   no strike
p1       stored 0 0.25 T 1.242   none   failed, between the rails at the strike
p2       stored 0 0.25 T 1.261   none   failed, between the rails at the strike
p3       stored 0 0.25 T 3.300   none   no strike
slave    stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
slave_n  stored 0 0.25 T 3.300   down   183.2
Q        stored 0 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 0 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
clk_p    stored 0 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
d_n      stored 0 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
master   stored 0 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master_n stored 0 0.75 T 3.300   down   396.5
n1       stored 0 0.75 T 0.000   none   no strike
n2       stored 0 0.75 T 0.000   none   no strike
n3       stored 0 0.75 T 0.000   none   no strike
n4       stored 0 0.75 T 2.718   none   failed, between the rails at the strike
n5       stored 0 0.75 T 0.000   none   no strike
p1       stored 0 0.75 T 0.914   none   failed, between the rails at the strike
p2       stored 0 0.75 T 1.760   none   failed, between the rails at the strike
p3       stored 0 0.75 T 3.300   none   no strike
slave    stored 0 0.75 T 0.000   up     59.3
slave_n  stored 0 0.75 T 3.300   down   46.8
Q        stored 1 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 1 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
clk_p    stored 1 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
d_n      stored 1 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master   stored 1 0.25 T 3.297   down   52.7
master_n stored 1 0.25 T 0.003   up     113.9
n1       stored 1 0.25 T 1.617   none   failed, between the rails at the strike
n2       stored 1 0.25 T 2.309   none   failed, between the rails at the strike
n3       stored 1 0.25 T 0.002   none   no strike
n4       stored 1 0.25 T 0.000   none   no strike
n5       stored 1 0.25 T 0.000   none   no strike
p1       stored 1 0.25 T 3.300   none   no strike
p2       stored 1 0.25 T 3.298   none   no strike
p3       stored 1 0.25 T 3.600   none   no strike
slave    stored 1 0.25 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
slave_n  stored 1 0.25 T 0.005   up     128.3
Q        stored 1 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 1 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
clk_p    stored 1 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
d_n      stored 1 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master   stored 1 0.75 T 3.300   down   failed, no upset at the top of the bracket, 2000 fC
master_n stored 1 0.75 T 0.000   up     762.0
n1       stored 1 0.75 T 2.694   none   failed, between the rails at the strike
n2       stored 1 0.75 T 1.318   none   failed, between the rails at the strike
n3       stored 1 0.75 T 0.000   none   no strike
n4       stored 1 0.75 T 0.001   none   no strike
n5       stored 1 0.75 T 0.000   none   no strike
p1       stored 1 0.75 T 3.300   none   no strike
p2       stored 1 0.75 T 3.300   none   no strike
p3       stored 1 0.75 T 1.259   none   failed, between the rails at the strike
slave    stored 1 0.75 T 3.300   down   45.4
slave_n  stored 1 0.75 T 0.001   up     45.4
======== ======== ====== ======= ====== ===================================================

DFFR_X1 at slow_3p0V_125C
-------------------------

======== ======== ====== ======= ====== ===================================================
node     state    phase  level V strike critical charge fC
======== ======== ====== ======= ====== ===================================================
Q        stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 0 0.25 T 0.001   up     failed, no upset at the top of the bracket, 2000 fC
clk_p    stored 0 0.25 T 2.998   down   failed, no upset at the top of the bracket, 2000 fC
d_n      stored 0 0.25 T 3.000   down   failed, no upset at the top of the bracket, 2000 fC
master   stored 0 0.25 T 0.007   up     51.1
master_n stored 0 0.25 T 2.998   down   124.6
n1       stored 0 0.25 T 0.000   none   no strike
n2       stored 0 0.25 T 0.004   none   no strike
n3       stored 0 0.25 T 0.000   none   no strike
n4       stored 0 0.25 T 1.533   none   failed, between the rails at the strike
n5       stored 0 0.25 T 0.000   none   no strike
p1       stored 0 0.25 T 1.175   none   failed, between the rails at the strike
p2       stored 0 0.25 T 1.205   none   failed, between the rails at the strike
p3       stored 0 0.25 T 3.000   none   no strike
slave    stored 0 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
slave_n  stored 0 0.25 T 2.997   down   144.5
Q        stored 0 0.75 T 0.000   up     1802.6
clk_n    stored 0 0.75 T 2.999   down   failed, no upset at the top of the bracket, 2000 fC
clk_p    stored 0 0.75 T 0.001   up     failed, no upset at the top of the bracket, 2000 fC
d_n      stored 0 0.75 T 3.000   down   failed, no upset at the top of the bracket, 2000 fC
master   stored 0 0.75 T -0.002  up     failed, no upset at the top of the bracket, 2000 fC
master_n stored 0 0.75 T 3.000   down   352.1
n1       stored 0 0.75 T -0.001  none   no strike
n2       stored 0 0.75 T 0.000   none   no strike
n3       stored 0 0.75 T 0.000   none   no strike
n4       stored 0 0.75 T 2.423   none   failed, between the rails at the strike
n5       stored 0 0.75 T 0.000   none   no strike
p1       stored 0 0.75 T 0.914   none   failed, between the rails at the strike
p2       stored 0 0.75 T 1.579   none   failed, between the rails at the strike
p3       stored 0 0.75 T 3.002   none   no strike
slave    stored 0 0.75 T 0.000   up     45.4
slave_n  stored 0 0.75 T 3.004   down   34.7
Q        stored 1 0.25 T 2.993   down   failed, no upset at the top of the bracket, 2000 fC
clk_n    stored 1 0.25 T -0.008  up     failed, no upset at the top of the bracket, 2000 fC
clk_p    stored 1 0.25 T 2.988   down   failed, no upset at the top of the bracket, 2000 fC
d_n      stored 1 0.25 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master   stored 1 0.25 T 2.980   down   38.0
master_n stored 1 0.25 T 0.102   up     82.2
n1       stored 1 0.25 T 1.473   none   failed, between the rails at the strike
n2       stored 1 0.25 T 2.000   none   failed, between the rails at the strike
n3       stored 1 0.25 T 0.052   none   no strike
n4       stored 1 0.25 T 0.003   none   no strike
n5       stored 1 0.25 T 0.002   none   no strike
p1       stored 1 0.25 T 3.000   none   no strike
p2       stored 1 0.25 T 2.988   none   no strike
p3       stored 1 0.25 T 3.261   none   no strike
slave    stored 1 0.25 T 2.978   down   failed, no upset at the top of the bracket, 2000 fC
slave_n  stored 1 0.25 T 0.141   up     98.2
Q        stored 1 0.75 T 3.000   down   1970.5
clk_n    stored 1 0.75 T 2.999   down   failed, no upset at the top of the bracket, 2000 fC
clk_p    stored 1 0.75 T 0.003   up     failed, no upset at the top of the bracket, 2000 fC
d_n      stored 1 0.75 T 0.000   up     failed, no upset at the top of the bracket, 2000 fC
master   stored 1 0.75 T 2.975   down   failed, no upset at the top of the bracket, 2000 fC
master_n stored 1 0.75 T 0.003   up     833.0
n1       stored 1 0.75 T 2.389   none   failed, between the rails at the strike
n2       stored 1 0.75 T 1.226   none   failed, between the rails at the strike
n3       stored 1 0.75 T 0.002   none   no strike
n4       stored 1 0.75 T 0.003   none   no strike
n5       stored 1 0.75 T 0.001   none   no strike
p1       stored 1 0.75 T 2.987   none   no strike
p2       stored 1 0.75 T 3.000   none   no strike
p3       stored 1 0.75 T 1.215   none   failed, between the rails at the strike
slave    stored 1 0.75 T 3.000   down   36.9
slave_n  stored 1 0.75 T 0.004   up     34.7
======== ======== ====== ======= ====== ===================================================
