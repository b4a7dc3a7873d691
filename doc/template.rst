Cell template
=============

Every cell of the library is drawn on one template, pdk/template.yaml. The
generators, the LEF writer and the block platform read that file, and
guvora/template.py refuses it when a value breaks the layout rule that the value
is meant to meet. Lengths below are in um, measured from the cell's lower left
corner.

Site and tracks
---------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - ``guvora_site``, 0.48 wide and 5.04 high
   * - Metal1 tracks
     - horizontal, 12 tracks of 0.42, the rails on the tracks at 0 and 5.04
   * - Metal2 tracks
     - vertical, pitch 0.48, the first at 0.24, so one track runs over the centre of every site
   * - pins
     - Metal1, each reached by at least two Metal2 tracks

A cell is a whole number of sites wide. Metal1 is kept at least 0.09 from the
left and right edges, so two abutted cells keep M1.b between them.

Vertical budget
---------------

The budget is set by the ties under the rails and by the pSD rules of the
thick-oxide devices (SG13G2 Layout Rules, sections 5.1, 5.7 and 5.10, with
the DigiBnd values of section 8.1).

.. list-table::
   :header-rows: 1

   * - from
     - to
     - layer or region
     - set by
   * - -0.22
     - 0.22
     - VSS rail, Metal1 0.44 wide
     - centred on the edge
   * - -0.15
     - 0.15
     - substrate tie, Activ under pSD, contacts every 0.48
     - tie height 0.30
   * - -0.18
     - 0.18
     - pSD of the substrate tie
     - pSD.c1 (0.03)
   * - 0.58
     - 1.48
     - NMOS row, 0.90 at most
     - pSD.j1 (0.40) above the tie's pSD
   * - 1.48
     - 2.28
     - N to P gap, 0.80; gate contacts and input pins
     - pSD.j1 plus pSD.i1
   * - 1.88
     -
     - lower edge of NWell and of the PMOS pSD
     - halfway across the gap, so NW.c1 and NW.d1 (0.31) hold with 0.09 to spare
   * - 2.28
     - 4.46
     - PMOS row, 2.18 at most
     - pSD.i1 (0.40) below the pSD's upper edge
   * - 4.86
     -
     - upper edge of the PMOS pSD
     - pSD.d1 (0.03) below the NWell tie
   * - 4.89
     - 5.19
     - NWell tie, Activ without pSD, contacts every 0.48
     - tie height 0.30
   * - 4.82
     - 5.26
     - VDD rail, Metal1 0.44 wide
     - centred on the edge
   * - 1.88
     - 5.43
     - NWell
     - NW.e1 (0.24) over the NWell tie
   * - -0.42
     - 5.46
     - ThickGateOx and DigiBnd
     - TGO.a (0.27) over the ties

An NMOS and a PMOS in one column can therefore share 3.08 of width, 0.90 for
the NMOS and 2.18 for the PMOS. A wider device takes more fingers. The NMOS
row was given the smaller share because a balanced pair needs about 2.2 times
the PMOS width at the rated lengths.

Sides
-----

Ties, rails and the PMOS pSD run across the whole cell width, so abutted cells
join them. NWell and pSD extend 0.24 past the left and right edges, and
ThickGateOx and DigiBnd 0.27. A one-site cell is then 0.96 wide in NWell
(NW.a) and 1.02 wide in ThickGateOx (TGO.f), and a row with a gap of less than
0.86 keeps one sheet of oxide (TGO.e).

Devices
-------

Every device is a thick-oxide device at its rated length, 0.60 for
sg13_hv_nmos and 0.50 for sg13_hv_pmos (SG13G2 Process Specification,
sections 2.4 and 2.5). Source and drain contacts stand in one column per
diffusion, 0.11 from the gate (Cnt.f), so a column of one gate is 0.98 from
contact to contact for both polarities.

Changes from the plan
---------------------

.. list-table::
   :header-rows: 1

   * - item
     - plan
     - now
     - reason
   * - ThickGateOx and DigiBnd past the left and right edges
     - 0.24
     - 0.27
     - The kit's DRC deck found TGO.a on FILL and INV_X1 drawn with 0.24. The ties run to the cell edge, and TGO.a asks 0.27 of oxide over Activ.

The height stays at 12 tracks. INV_X1, with both ties, its gate contact and
two Metal2 tracks on each pin, passes signoff's drc check (the kit's KLayout
deck) in 4 sites. MAJ3_X1 fits the same height with seven horizontal lines of
Metal1 and two Metal2 straps (doc/cells.rst).

INV_X1
------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - width
     - 4 sites, 1.92
   * - area
     - 9.6768 um²
   * - wiring capacitance
     - 1.329 fF
   * - NMOS
     - W 0.895, L 0.60, one finger
   * - PMOS
     - W 2.055, L 0.50, one finger
   * - A
     - Metal1 pad in the gap, Metal2 tracks at 0.24 and 0.72
   * - Y
     - drain column at x 1.45 across the gap, with a bar on the gap's upper line under the tracks at 1.20 and 1.68

Area and wiring capacitance are the figures INV_X1.area_um2 and
INV_X1.wiring_fF of ``signoff run signoff/guvora.toml`` in ``.ci/run`` on a
clean clone, 2026-12-19. The widths come from the square-law sizing of the
targets in specs/inv_x1.yaml (described in doc/sizing.rst). A cell of 3 sites cannot hold the device, because
the diffusion of one column is 1.24 wide and Act.b asks 0.21 between cells.
