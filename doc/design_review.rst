Design review findings
======================

The table below lists every finding made when the plan was reviewed, with its severity, the fix the project carries and what covers that fix today.
A finding is covered by a named test or signoff check that runs, or else by its open item in signoff/pending, or it is marked not built yet with the part that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A strike on DFFR_X1 at 0.25 T was judged at 1.25 T, after the edge at T had reloaded D, so no strike could count as an upset.
       The TMR rows failed a correct design, and no slave latch was struck while holding.
     - high
     - Strikes at 0.25 T and 0.75 T with D held at the stored value, judged at 0.95 T.
       A copy counts as flipped when its struck node crosses VDD/2 within 1 ns, and a unit case expects DFFR_X1 to upset at 500 fC.
     - For DFFR_X1, the bench dffr_seu and guvora/rad.py strike at 0.25 T and 0.75 T with D held and judge at 0.95 T.
       ``tests/test_rad.py``: ``test_written_q_is_judged_at_0p95_period`` and ``test_simulated_q_is_judged_at_0p95_period`` (a Q that recovers before 0.95 T
       is no upset, one still flipped is, at each strike time), and ``test_latch_node_upsets_at_strike_fc_and_not_at_1fc`` (500 fC on a latch node in its hold phase).
       The copy-flipped rule and the TMR benches are not built yet. Pending: ``guvora:spec:tmr_hold``, ``guvora:spec:tmr_strikes_count``, ``guvora:spec:tmr_scrub``.
   * - 2
     - With copy B's clock cut and tied low, B takes D from its filtered vote about one filter delay late, so a late capture check misses the fault.
       Left floating, the gate-only net stops ngspice, and a crash is not a catch.
     - high
     - The fault patch ties B's clock-buffer input to VSS in layout and schematic.
       tmr_capture counts a copy as missed when its slave output crosses VDD/2 more than 0.5 tfilt_ps after the median copy.
     - Fault ``tmr_clock_cut`` is listed in signoff/guvora.toml with ``fails = "spec:tmr_capture"``.
       Pending: ``guvora:faults:tmr_clock_cut``, ``guvora:spec:tmr_capture``.
   * - 3
     - A 500 fC strike on the single voter or the shared filter output holds it past VDD/2 for 660 ps (typ) to 850 ps (slow).
       This is longer than the filter and reaches all three slaves, and no row struck these nodes.
     - high
     - Each copy has its own voter and filter, which drive only its own slave, and a fourth voter drives Q.
       The locked row tmr_shared strikes the output voter and the Q driver and requires every copy to hold.
     - Pending: ``guvora:spec:tmr_shared``.
   * - 4
     - The editable install in .venv pointed ``guvora`` at the original tree, so a patched copy drew the clean cell and the layout faults went uncaught.
     - high
     - The Makefile runs ``env PYTHONPATH=. .venv/bin/python3 -m guvora``, and .venv holds only klayout, PyYAML and pytest.
     - ``tests/test_copy.py::test_copy_runs_its_own_code`` edits the package in a copy of the project and finds the edit in the schematic that the copy's ``make lib`` writes.
   * - 5
     - With ThickGateOx and NWell drawn exactly on the 0.48 um site, FILL fails TGO.f (0.86 um) and NW.a (0.62 um), and the ties at the cell edge fail TGO.a.
     - medium
     - NWell and pSD extend 0.24 um past the sides. ThickGateOx and DigiBnd extend 0.27 um at the sides and 0.42 um above and below.
       The planned 0.24 um oxide side was flagged by the kit's DRC deck on FILL and INV_X1, because TGO.a asks 0.27 um over the ties (SG13G2 Layout Rules, section 5.7).
     - Signoff drc and abutment pass on FILL and INV_X1.
       ``tests/test_template.py`` refuses an oxide side of 0.265 um.
   * - 6
     - c4m-flexcell 0.4.7 draws only minimum or maximum widths, one length for both polarities and no ties in logic cells, with the 0.62 um well rules.
       No sized width can be drawn, and LVS against the sized schematic fails on every device.
     - high
     - Every cell is drawn with klayout.db (guvora/layout.py, guvora/cells/).
       The README gives the reason.
     - Signoff lvs of INV_X1 against its sized schematic passes (2 devices, 4 ports).
   * - 7
     - ``guvora lib`` wrote views/ in place. Without a ``[[rebuilt]]`` entry the comparison is N/A, and with views/ on both sides signoff stops.
     - medium
     - ``guvora lib`` writes build/views, ``make views`` copies them to views/, and ``[[rebuilt]]`` compares ``views/*`` with ``build/views/*``.
     - Signoff rebuilt check passes on views/guvora.lef.
   * - 8
     - ``guvora lut build MN33 MP33`` wrote one file on one grid, so a PMOS lookup at L = 0.40 um read NMOS data or failed, and Session named no corner.
     - medium
     - One table file per device and corner, a corner argument on Session and lookup, and sizes compared on the 5 nm grid.
     - ``tests/test_lut.py``: ``test_table_is_per_device_and_corner`` (NMOS and PMOS files, their own first lengths and sections),
       ``test_size_at_each_edge_is_found`` (0.45e-6 m inside a table from 0.45 um) and ``test_size_one_step_outside_fails``.
   * - 9
     - A series node without a contact carries no label, and Activ joined through the channel merges each drain with a supply.
       The copy spacing then skips regions or joins copies.
     - medium
     - Regions are Activ less GatPoly, each takes its copy from the extraction's device cross-reference, and an unassigned region fails the measurement.
     - Not built yet. Pending: ``guvora:spec:tmr_spacing``.
   * - 10
     - The plan's steps add up to 50 minutes on 8 cores and about 98 minutes on 2, and each layout fault rebuilt the whole library.
     - high
     - The budget is two cores, and a fault builds one cell with ``make cell``.
     - .ci/run prints each step's wall and CPU time.
       The CI time budget gives each step's count times the measured cost of one run, and the two-core time as CPU time divided by two.
   * - 11
     - Bisection of 12 steps on every flip-flop node at two corners (about 4,200 runs) and 5 by 5 constraint tables (about 7,200 more) exceed the plan's 16 minutes by 2 to 8 times.
     - high
     - 8 bisection steps from a bracket around the node's C·VDD, critical charge in CI for the DFFR_X1 latch nodes only, the whole map as a separate study, 3 by 3 constraint tables and a scalar pulse width.
     - The CI time budget counts the characterisation of every built cell at both corners, DFFR_X1's constraint tables among it, and the
       bench dffr_seu under ``signoff run``. The whole charge map is ``make qcrit``, which CI does not run.
   * - 12
     - 500 fC on an X1 output with four loads stays past VDD/2 for 818 ps (typ) and 1052 ps (slow) at the rated lengths, and a 600 ps filter passes it.
     - high
     - The filter width is 1100 ps (typ) and 1600 ps (slow) in the locked limits.
       The stretch row tfilt_set_margin reports the margin on the extracted INV_X1.
     - Pending: ``guvora:spec:tfilt_block``, ``guvora:spec:tfilt_pass``, ``stretch:spec:tfilt_set_margin``.
   * - 13
     - Every device was sized at the drawn minimum (0.45 um NMOS, 0.40 um PMOS), but the 3.3 V rating holds only from 0.6 um and 0.5 um (SG13G2 Process Specification, sections 2.4 and 2.5).
     - high
     - The template carries rated_length 0.60 um (NMOS) and 0.50 um (PMOS) beside the drawn minimum, and the cells use it by default.
     - pdk/sg13g2.yaml carries each device's rated length, and the template loader takes its least gate length from there.
       ``tests/test_template.py`` holds that the loader refuses a shorter rated length, ``tests/test_pdk.py`` (``test_mn33_strict_is_the_thick_oxide_device``)
       that ``guvora map`` prints it, and ``tests/test_generator.py`` that the INV_X1 schematic uses l=0.6u and l=0.5u. Signoff lvs compares the sizes.
   * - L1
     - A spec miss in the sizing loop could cost a cell its layout.
     - low
     - ``guvora loop`` writes its best result and exits with status 1 on misses.
     - ``tests/test_loop.py``: ``test_a_spec_that_no_size_meets_ends_on_no_progress`` and
       ``test_the_counter_ends_the_loop_and_the_best_iteration_is_written`` (exit 1, the record and the build written, each miss printed).
   * - L2
     - On narrow devices 1% is less than one 5 nm step, so the sizing cycles until the counter runs out.
     - low
     - The sizing tolerance is the larger of 1% and one 5 nm step.
     - ``tests/test_sizing.py``: ``test_one_grid_step_ends_the_loop_and_two_do_not`` and ``test_narrow_device_ends_on_tolerance``
       (INV_X1 with a 0.355 um NMOS ends on a 5 nm step).
   * - L3
     - The model headers give neither W and L limits nor voltage ratings.
     - low
     - W and L limits are read from the kit's sg13g2_tech.json, and ratings come from the SG13G2 Process Specification.
     - pdk/sg13g2.yaml carries limits and ratings, and its loader holds every limit against sg13g2_tech.json.
       ``tests/test_pdk.py`` refuses a file with a wrong minimum width (``pdk_wrong_limit.yaml``) and an NMOS rated below its class
       (fault ``mn33_thin_oxide``, also run by signoff).
   * - L4
     - A strike chosen from the node's level alone can inject charge that no diffusion on the node collects.
     - low
     - Strike polarity follows the diffusions on the node as well as its level.
     - Not built yet. The strike benches will cover it.
   * - L5
     - A TMR clock high phase shorter than the voter and filter delay can lose a capture.
     - low
     - The high phase enters the Liberty minimum pulse width of TMRDFFR_X1.
     - Not built yet. The TMRDFFR_X1 characterisation will cover it.

Cases from the second review
----------------------------

These cases were found by reading the plan after the first cell, with a throwaway run of the first block stage.
S1 has not been simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - TMRDFFR_X1 (typ) holds a 1 with CLK low, and RESET_B is low for 800 ps. The slaves clear and the voters fall, but each feedback filter blocks pulses under about 990 ps, so its output stays 1 and the holding slaves return to 1 on release.
       A bench shared by both flip-flops that pulses RESET_B only with CLK high would publish a width a few hundred ps long that the cell ignores.
     - high
     - Spec row tmr_reset (figure tmr_reset.lost, max 0) measures the RESET_B minimum pulse width with CLK low and with CLK high, and requires every copy's filter output to reach 0 before release.
       The Liberty file publishes the larger width.
     - Not built yet. Pending: ``guvora:spec:tmr_reset``.
   * - R1
     - The written platform kept the kit's tie, buffer and tap cells. Yosys maps every constant to a tie cell, so a constant in the RTL
       becomes an sg13g2_tielo and synthesis stops, and OpenSTA stops on a cell it cannot find.
     - high
     - ``guvora platform`` writes only the library's own tie and buffer cells, once they are drawn, and a tap script that places TAP at the row ends.
       Until TIEHI and TIELO are drawn the RTL takes no constant, and a unit test fails on any kit cell name left in the platform.
     - ``tests/test_platform.py``: ``test_platform_names_no_kit_cell`` finds no cell name of the kit's standard-cell LEF in any text file of build/platform,
       and ``test_kit_cell_name_is_found`` shows that the scan finds a kit buffer added to a copy. The adder takes its carry-in as a port.
       TIEHI, TIELO and TAP are not drawn yet, so the tie names of the platform wait for them and its tap script only cuts rows.
   * - R2
     - The kit's filler scripts build their macro path from $PDK, which is sky130A on these machines, and fill only inside an EdgeSeal ring.
       On a routed block without one they add nothing, so the density rules still fail.
     - medium
     - ``make shuttle`` sets PDK itself, adds the kit's seal ring and a tile-sized prBoundary, fails when the fillers add no shape,
       and keeps every finding on the pending list as a ``shuttle:RULE`` row.
     - ``make shuttle`` in ``make check``: the clean-clone CI run of 2026-12-20 saw the fillers add 7024 shapes to the tile, and the target passes only when
       the rules that fire are exactly the ``shuttle:RULE`` rows of signoff/pending (nine density minimums, Routed block).
       ``tests/test_shuttle.py`` covers a missing routed GDS, the report database and the comparison with the pending list.
       No test makes the fillers add nothing, so the refusal of an unfilled tile has not been run.
   * - R3
     - A block stage that uses a cell without Liberty stops Yosys, and ``make check`` then stops before ``signoff run``, so the report is lost.
     - medium
     - A stage starts only when every cell that it uses has Liberty at both corners, and ``make check`` runs ``signoff run`` even after a failed ``make block``.
     - INV_X1, MAJ3_X1 and DFFR_X1, the cells of stage 2, have Liberty at both corners (signoff liberty and arcs pass).
       ``guvora block`` stops with one line before ORFS starts when a cell that the RTL uses has no Liberty at a corner (``tests/test_block.py``).
       The Makefile's check target runs ``make block`` and then ``signoff run`` whatever the block's status, and fails if either failed.
       Stages 3 and 4 wait for their cells (Routed block).
   * - R4
     - The extracted netlist holds only wiring capacitance, so a bracket scaled from it ends below the 50 fC of dffr_qcrit and no node upsets inside it.
     - medium
     - The bracket runs from 1 fC to 4 strike_fc (2000 fC) in 8 steps, and a node that upsets at the bottom or not at the top is a failed item.
     - ``tests/test_rad.py``: ``test_bisection_runs_eight_steps_in_one_run``, ``test_bisection_log_needs_exactly_eight_steps`` and
       ``test_node_outside_the_bracket_fails``. The bench dffr_seu finds every latch node of DFFR_X1 inside the bracket at both corners (Strike bench).
       Its least, 40.3 fC at slow_3p0V_125C, misses the 50 fC of ``stretch:spec:dffr_qcrit``, which stays pending with that value.
   * - C1
     - One edge-window capacitance cannot give both the driver's delay and its slew. The charge left out of the window still arrives
       between the driver's 50% and 100%, so fan-out drivers come out short in slew.
     - high
     - Pin capacitance is the input charge up to the input's 65% crossing over 65% of the swing, at 0.15 ns and 6.5 fF, chosen on the path test.
       The path test holds each stage's slew as well as its delay, and a stage past 5% is a listed miss. A receiver capacitance split at the
       50% crossing was tried and not kept, because OpenSTA 3.1.0 reads it but no delay calculator applies it (Characterisation).
     - ``make paths`` in ``make check`` (``guvora paths --pending signoff/pending``): 26 of 44 stages are past 5% and listed as
       ``paths:CORNER:STAGE``, 22 of them on slews up to 13.6% short. ``tests/test_characterisation.py``: ``test_window_gives_the_first_capacitor_alone``
       with a ramp and with the driver-shaped edge. ``tests/test_paths.py`` holds the limits, the listing and a doubled MAJ3_X1 capacitance.
   * - C2
     - The 5 by 5 grid interpolates INV_X1's delay 4 to 6% fast at typ between 0.15 and 0.2 ns and 4 to 13 fF, where X1 paths run,
       and signoff checks only grid points.
     - high
     - Slew points at 0.15 and 0.2 ns and a load point at 13 fF (7 by 6). The ``specify`` delay is the middle slew and the third load.
     - ``tests/test_characterisation.py``: ``test_off_grid_point_of_inv_x1_against_ngspice`` (0.17 ns, 10 fF, within 2% on both edges)
       and ``test_specify_delays_are_the_middle_slew_and_third_load``.
   * - C3
     - A driver-shaped edge has no defined end, so a capacitance taken to its end depends on where the shape is cut.
     - medium
     - The window ends at the input's 65% crossing, which the ramp and the driver-shaped edge share. The edge is cut at 99.5% of its swing
       and given once, in pdk/characterisation.yaml and as signoff's ``[models] waveform``.
     - ``tests/test_characterisation.py``: ``test_committed_waveform_is_that_of_signoff``, ``test_committed_waveform_is_that_of_guvora_edge``
       and the window test with both edges. signoff arcs passes on INV_X1 and MAJ3_X1 at both corners with the waveform.
   * - F1
     - The transmission-gate core took D into the master's transmission gate, so D touched a diffusion in every copy of TMRDFFR_X1. A 500 fC
       strike on copy A's D-side diffusion just before a CLK rise pulls the shared D past VDD/2 for about 0.8 ns, and all three masters take it.
     - high
     - D reaches DFFR_X1 on the gates of an input inverter, and CLK and RESET_B on gates only, in both variants. The second inversion that D
       then needs is the master's clocked inverter.
     - ``tests/test_gate_inputs.py``: ``test_inputs_of_the_built_flip_flop_reach_gates_only`` (schematic and extracted netlist of the built
       library), ``test_inputs_of_the_feedback_input_schematic_reach_gates_only``, and ``test_a_transmission_gate_on_d_is_refused`` on a planted
       netlist. The extracted FB variant is an expected failure while its FB pad has no label. The copy-spacing measurement's own refusal
       waits for TMRDFFR_X1.
   * - F2
     - With ``make lib`` at the front of ``make check``, one failed ngspice run or a new spec miss without its row would end the target
       at its first step, so neither the unit tests nor ``signoff run`` would report anything.
     - medium
     - ``make check`` runs the lib step, the unit tests, the path test, ``make block``, ``make shuttle`` and ``signoff run`` in that order,
       each whatever the earlier ones returned, and exits non-zero when any failed. A test that needs the library fails, never skips,
       when the lib step failed, and ``make shuttle`` stops with one line that names a missing routed block.
     - ``tests/test_check.py``: ``test_check_runs_every_step_in_order`` (stand-in steps with none, all and each one failing in turn,
       the order, the signoff step last and the exit status) and ``test_failed_lib_step_fails_the_tests_that_need_it``.
       ``tests/test_shuttle.py``: ``test_missing_routed_gds_leaves_the_report``, also with the pending list as ``make shuttle`` passes it.
   * - F3
     - A test that wrote into the lib step's build (``make cell`` in the shared build, or a table built on first use)
       would change the build that ``make block`` and signoff judge, and CI runs as root, so write bits protect nothing.
     - medium
     - The test step gets the lib step's build in ``GUVORA_BUILT`` and a test that writes works in its own copy of the project and
       of that build without build/char. ``.ci/tests`` takes a checksum list of build/ before and after pytest and fails on any
       file added, removed or changed, even when every test passed.
     - ``tests/test_check.py``: ``test_write_into_the_build_fails_the_step``, ``test_reading_tests_pass_and_print_their_durations``,
       ``test_missing_build_fails_the_step`` and ``test_session_on_a_named_build_runs_no_make``. The first full run on a shared build
       caught the typical look-up tables that ``tests/test_lut.py`` built into build/lut, and that fixture now has a build of its own.
   * - F4
     - The core's targets were measured nowhere, so a core with a 360 ps setup against 350 ps would reach no step and no pending row.
     - medium
     - specs/dffr_x1.yaml holds each target with its corner, point and statistic, ``make lib`` measures them on the characterisation's
       figures, and a miss needs its ``loop:DFFR_X1:FIGURE`` row with the measured value.
     - ``tests/test_core_targets.py``: each limit just inside and just past, the worse stored value and edge in both orders, missing and garbled
       figures, and the row rules of the judge. Pending: ``loop:DFFR_X1:clock_energy_fj``, 378.3 fJ against 320 fJ at typ_3p3V_25C.
   * - F5
     - A critical charge from 8 bisection steps is resolved only to a factor of about 1.03, so a rule of 1% on searched figures either
       keeps the 1 ps step or passes a hidden error of 3%.
     - low
     - The options study holds a continuous figure within 1% or 2 ps of a run at reltol 1e-4 with a 1 ps maximum step, and a searched
       figure by the tight run's own decisions at 0.97 and 1.03 times its value. The cheapest setting that holds every figure of a kind of
       deck is kept (CI time budget).
     - ``tests/test_options_study.py`` holds the rules (0.9% and 1.1%, 1.5 ps and 2.5 ps, a decision that differs at either factor,
       unequal costs in both orders, a missing or garbled figure). The study itself is a script and is not run in CI.
   * - T3
     - A loop that misses creeps to its counter and commits that record. A build whose loop starts from it misses again, resizes, writes views that
       differ from the committed ones and stops on exit 1, and every landing grows the record.
     - high
     - ``make lib`` builds every cell from its record and never resizes. A miss needs its ``loop:CELL:FIGURE`` row with the measured value, and a row
       under a met figure fails the build. Only ``guvora loop`` resizes, and no build or CI step runs it. It ends on no progress when the worst figure improves by less
       than the spec's tolerance.
     - ``tests/test_loop.py``: ``test_build_from_the_record_needs_a_row_for_each_miss`` (the same INV_X1 views from a tightened spec, failing only
       for the rows), ``test_a_spec_that_no_size_meets_ends_on_no_progress`` and the row cases of ``loop.judge``.
       Its first run judged only the two setups at the constraint point and picked gear with reltol 1e-3, under which the hold of D rising
       still passes at 1.03 times the tight value, so the constraint and pulse kinds now judge every constraint and every pulse width at their
       points, and the searches run trapezoidal.

Cases found while building
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The architecture gives the core devices (MN, MP) a 1.5 V maximum, while the SG13G2 Process Specification, section 2.1, gives VGS up to 1.65 V at 125 °C.
     - low
     - pdk/sg13g2.yaml follows the process specification. Both values lie below 1.8 V, so MN18 is promoted under next-higher and refused under strict either way.
     - ``tests/test_pdk.py``: ``test_facts_of_the_rated_devices`` and ``test_mn18_strict_is_refused``.
   * - B2
     - Sized widths are any multiple of 5 nm. With the PMOS at 2.055 um, the centre of INV_X1's output bar fell on 2.5 nm, and signoff drc and abutment failed INV_X1 on metal1_drw_Offgrid and metal1_pin_Offgrid.
     - high
     - The generator snaps the bar's centre to the 5 nm grid.
     - Signoff drc and abutment pass on INV_X1 at 0.895 um and 2.055 um.
   * - B3
     - Where MAJ3_X1's 0.735 um stage meets its 0.875 um inverter in a contact column, the wider diffusion ended at the column's centre,
       0.19 um past the inverter's gate (Act.c asks 0.23 um). Carried to the far side of the column, it came 0.06 um from the stage's poly end cap (Gat.d asks 0.07 um).
     - high
     - The placer ends each device's diffusion Act.c past its own gate inside a contact column, where it keeps Gat.d from the next gate, and refuses rules that leave no such place.
     - Signoff drc passes on MAJ3_X1.
   * - B4
     - MAJ3_X1's Metal2 strap was 0.29 um wide, with its via on the rail inside the cell. A copy flipped in the row below put its via 0.04 um away (V1.b asks 0.22 um),
       and two straps on adjacent tracks would be 0.19 um apart (M2.b asks 0.21 um).
     - high
     - The strap is the narrowest Metal2 that holds a via, 0.20 um on the track, and its via is centred on the rail, so a flipped neighbour's strap on the same track coincides with it.
     - Signoff abutment passes on MAJ3_X1 beside itself, INV_X1 and FILL in every flip.
   * - B5
     - The series-parallel dual of MAJ3_X1's pull-down has a path of three PMOS in series, and its gate order matches no Euler path of the NMOS row.
     - medium
     - The pull-up is the mirror of the pull-down, which majority allows because it is self-dual. Every path holds two devices, and both rows share one gate order.
     - Signoff lvs and logic pass on MAJ3_X1 at both corners.
   * - B6
     - Under the output bar of a one-finger inverter, MAJ3_X1's PMOS narrower than 1.08 um in the stage or the inverter leaves no room for a contact in the outer VDD column.
     - medium
     - The sizing and the loop hold the stage's and the inverter's PMOS at 1.08 um or more, and the stage's NMOS at 0.36 um or more, where its n2 contact
       still fits. The generator stops with one line naming the column when sizes from elsewhere are narrower.
     - ``tests/test_maj3.py``: ``test_narrow_spec_is_held_at_the_least_widths_and_draws`` with ``maj3_narrow.yaml``, and
       ``test_fit_holds_a_group_at_its_least_width`` (below, at and past the least width).
   * - B7
     - MAJ3_X1's output inverter past 0.90 um of NMOS needs a second finger.
     - low
     - The output inverter is drawn on as many fingers as its groups ask. The sizing and the loop hold each stage group to one finger of the row's width,
       and the generator stops with one line when sizes from elsewhere give the stage a second finger.
     - ``tests/test_fingers.py``: ``test_case_passes_drc_lvs_and_lef`` with ``maj3_two_fingers.yaml``; ``tests/test_maj3.py``: ``test_stage_of_two_fingers_is_refused``
       and ``test_fit_clips_a_one_finger_group_at_the_row``.
   * - B8
     - With Cnt.c at its value outside DigiBnd (0.07 um), MAJ3_X1's diffusion is 6.05 um long and needs 14 sites.
     - low
     - The placer ends the diffusion at Cnt.c of DigiBnd (0.05 um), the rule that holds inside every cell, which gives 13 sites. INV_X1, now drawn by the placer too, stays at 4 sites.
     - Signoff drc passes on MAJ3_X1 (the kit deck runs Cnt.c.digibnd inside DigiBnd).
   * - B9
     - The kit's power grid joins the rails to each TopMetal1 strap through a via stack with a 1.84 um Metal2 pad on the rail. The placer does not see the stacks,
       and a MAJ3_X1 placed under the strap put its own rail Via1 0.03 um from the pad, so the kit's deck found M2.b and V1.b in the routed block while the router reported none.
     - high
     - The written platform blocks placement over every Metal1 to Metal2 via of the grid, widened by one site at each side, and lifts the blockages before FILL is placed.
     - Signoff routed drc passes on stage 1, whose core holds 51 such vias. The failing placement came from a run of stage 1 without the blockages,
       and no test plants it, so the pass does not show that a MAJ3_X1 would otherwise have landed under the strap.
   * - B10
     - With two arcs of one input whose side states differ, OpenSTA 3.1.0 under ``set_case_analysis`` takes the delay of the selected arc
       but carried the larger slew of the disabled one to the next stage, in a two-arc library whose tables were scaled by 1.2 and 0.8.
     - low
     - None in the library. MAJ3_X1's side states differ in output slew by less than 2%, so the path test is hardly touched. The effect
       is written down in Characterisation.
     - ``tests/test_conditional_arcs.py`` holds the delay of each conditional arc under case analysis and does not hold the slew.
       The path test's slew figures include the effect.
   * - B11
     - DFFR_X1 is a NAND master-slave flip-flop of 42 devices on 48 sites (116.1 um²), 1.86 times sky130_fd_sc_hvl__dfrtp_1 (62.5 um² at 5 V)
       and 2.2 times sg13g2_dfrbp_1 (52.6 um² at 1.2 V). sky130_fd_sc_hd__dfrtp_1 has 28 devices and sg13g2_dfrbp_1 34 in the kits' SPICE netlists.
     - medium
     - The core is now clocked inverters and a transmission gate on split-poly columns of the placer: 30 devices on 36 sites (87.09 um²).
     - The targets ``devices`` and ``sites`` of specs/dffr_x1.yaml, which ``make lib`` judges (finding F4), and the figure DFFR_X1.area_um2 of signoff lvs.
   * - B12
     - DFFR_X1's CLK to Q at slow_3p0V_125C with a 30 ps clock edge at the spec's 52 fF is 1454.9 ps rising and 1211.9 ps falling in the Liberty,
       against the spec file's 1200 ps, which the square law met. The three NAND stages before the inverter are slower than their share.
     - medium
     - ``guvora loop`` resizes on the extracted netlist, but it measures combinational arcs only. DFFR_X1 keeps no record and is sized by the square law
       from its spec until its core is replaced, whose targets are characterisation figures.
     - Pending: ``loop:DFFR_X1:record``, which ``make lib`` requires while DFFR_X1 keeps no record.
   * - B13
     - With the flip-flop's Liberty, OpenSTA's ``all_registers -data_pins`` does not list RESET_B, and the block's timer script found no recovery or removal.
     - medium
     - block/slack.tcl reads recovery and removal at ``all_registers -async_pins``, and ``guvora block`` stops when a register lacks either.
     - ``tests/test_block.py`` parser cases, and the routed stage 2 of ``make block``, which prints recovery and removal at both corners.
   * - B14
     - Once MAJ3_X1's output inverter reaches the widest finger of its row, the loop widens the majority stage only by the whole cell's measured over
       wanted delay, about 1.005, while the stage must take the whole miss. Two runs ended at 793 ps against the 790 ps target, on no progress.
     - medium
     - The misses stand as ``loop:MAJ3_X1:rise_delay_ps`` and ``loop:MAJ3_X1:fall_delay_ps`` with their measured values. A resize that gives a clipped
       group's share of the miss to the other groups of its edge is not built.
     - Pending: ``loop:MAJ3_X1:rise_delay_ps``, ``loop:MAJ3_X1:fall_delay_ps``.
   * - B15
     - Near its target a converging loop improves the worst figure by less than 1% an iteration, so the default tolerance ended INV_X1 on no progress
       at 243.5 ps against 243 ps in a run from the square law.
     - low
     - specs/inv_x1.yaml and specs/maj3.yaml set ``tolerance`` to 0.002, with the reason in the file.
     - ``tests/test_loop.py``: ``test_too_small_a_start_is_resized_until_met``.
   * - B16
     - A resize that adds a finger where the area bound has no room for it gives a cell with one miss fewer, the area, than its narrower iterations,
       and the best iteration then takes the wider cell.
     - medium
     - The loop keeps a group's number of fingers where a new finger would take the cell past its area bound, and draws it at the widest finger of the row.
     - ``tests/test_loop.py``: ``test_a_finger_past_the_area_bound_is_not_added``.
   * - B17
     - The leakage deck of the new core held each state by nodesets, and after its 100 Newton iterations ngspice fell back to gmin stepping, which
       dropped them: four of the twelve states with clocked feedback settled with Q at the other value, and ``make lib`` stopped on the check of Q.
     - medium
     - The leakage operating point gets 500 iterations (``itl1``), from which Newton converges on the nodesets. The check of Q's level in every
       state stays.
     - ``make lib``, whose leakage run checks Q in all twelve states at both corners.
   * - B18
     - Two gates in series through a shared column at different widths leave the wider diffusion ending in the middle of the shared column,
       125 nm past its gate, under Act.c. The master's clocked inverter was drawn so on one run and failed signoff's drc there.
     - medium
     - Both devices of a stack through a shared column take one sizing group in DFFR_X1's column tables.
     - The placer refuses two gates of different widths either side of a shared column, with one line.
       ``tests/test_split.py``: ``test_unequal_widths_either_side_of_a_shared_column_are_refused`` (each row, both orders).
   * - B19
     - At slow_3p0V_125C a CLK low phase of 0.8 ns is shorter than DFFR_X1's published minimum width of CLK low (894.6 ps), so the setup and
       hold searches at that phase measure a clock that the Liberty forbids, and the falling-D hold grows from -318.8 to 154.9 ps.
     - low
     - Liberty takes the larger of the two phases at the middle point, so the published hold is the pessimistic one. The master's input is wide
       enough that the searches find a capture at that phase.
     - ``make lib`` at slow_3p0V_125C and Characterisation, which gives both phases.
   * - B20
     - At the lightest load Liberty slews ran up to 8.6% long: a 20 ps step left three points on the output edge.
     - low
     - Arc decks at 10 ps, judged by the options study at the lightest load.
     - ``tests/test_light_load.py``, against 1 ps.
