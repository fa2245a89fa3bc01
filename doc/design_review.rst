GRIPE design review table
=========================

Every finding of the design reviews, with its failing case, its severity, the
fix or the reason there is none, and the test or run that covers it. Where a
part is not built yet, the row names its open item in ``signoff/pending``; a
status says only what has been run. Severity: *high* means a signed figure or
a gate could pass wrongly, or the main command would not sign off; *medium*
means lost margin or a weakness that a later check would still catch; *low*
means wording, documentation or upkeep.

Tests are named ``file::test`` under ``tests/``. "The whole sign-off" is
``signoff run signoff/gripe.toml`` as ``make`` runs it; its figures are in
``build/signoff/gripe/spec/table.md``.

Review of the plan (operation O, limits and errors L, budgets B)
-----------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - O1
     - The latch's cross-coupled storage pair drawn as a plain mirror shorts on
       its axis; drawn with a real crossover, its plain mirror XOR is never zero.
     - high
     - The storage pair sits on the centre line and its bases cross over
       above it: Q on Metal2, Q_N on Metal3, each Via2 off the axis, so no
       shape on the axis belongs to both nets. The table declares the box
       with the pair (``crossover``, ``swap: [Metal2, Metal3]``), and SYM.a
       compares the box against its mirror image with the two layers
       swapped. The clean latch gives zero XOR on every pair and layer, and
       the kit's LVS passes.
     - ``test_qa_cases.py::test_damaged_copy`` (``xo_via2_moved``: Via2
       1900 dbu²; ``xo_plain_mirror``: Metal2 764000 dbu², which the kit's
       LVS also reports as a short of Q and Q_N, seen once with
       ``signoff run --only lvs`` on the copy); faults
       ``crossover_via2_moved`` and ``crossover_plain_mirror`` of the whole
       sign-off; ``test_qa.py::test_crossover_is_its_own_image``,
       ``::test_crossover_against_a_plain_mirror``,
       ``::test_crossover_via_one_step_off``,
       ``::test_crossover_box_one_step_either_side``;
       ``test_crosscheck.py::test_drawn_cell_agrees_with_the_deck``
       (gripe_dlatch_1); lvs of the whole sign-off.
   * - O2 / L1
     - A grid-step sliver allowance hides a one-step nudge; float µm
       arithmetic splits a step.
     - high
     - Every length is an integer in dbu on the 5 dbu grid, and the table's
       reader rejects anything else. SYM.a works in integer dbu with a limit
       of zero XOR area and no sliver filter; a one-step nudge of R2P gives
       exactly 2 × 5 × 1760 dbu² on GatPoly, the value the test derives from
       the table's sizes.
     - ``test_table.py::test_off_grid_length``,
       ``::test_length_not_integer_dbu``, ``::test_resistor_off_grid``;
       ``test_qa_cases.py::test_damaged_copy`` (``sym_nudge_left``,
       ``sym_nudge_right`` caught, ``sym_nudge_both`` passes);
       ``test_qa.py::test_sym_one_step``; fault ``resistor_nudged`` of the
       whole sign-off; gdstk agreement in
       ``test_crosscheck.py::test_damaged_copy_agrees_with_the_deck``.
   * - O3
     - Counting EmWind per TRANS never differs, so an Nx rule never fires.
     - high
     - NX.a sums emitters over every npn13G2 wired as a device's units are
       (the same C, B and E nets), named through the comparison with the
       schematic; a unit added or taken away is a fixed kit instance.
     - ``test_qa_cases.py::test_damaged_copy`` (``nx_unit_added``,
       ``nx_unit_removed``, ``nx_unit_removed_a_side`` caught,
       ``nx_units_added_both`` passes); ``test_qa.py::test_nx_compare``;
       fault ``nx_changed`` of the whole sign-off.
   * - O4 / L3
     - On the kit's libraries every rule errors for a missing layer or passes
       without looking.
     - medium
     - The table's ``libraries`` entries give each rule's subject in a kit
       library (the whole cell, resistors by type and W, the supply rails,
       every HBT) or ``no subject``; a rule whose subject is absent from a
       cell (no HBT, no resistor) says ``no subject``, never pass. Report
       mode exits 0 unless a rule could not run (exit 2). The reports
       ``reports/kit/sg13g2_stdcell.md`` and ``reports/kit/sg13g2_io.md``
       are held equal to fresh ones by the whole sign-off.
     - ``test_qa.py::test_stdcell_report``, ``::test_io_cells_are_enumerated``,
       ``::test_io_rails_and_subjects``, ``::test_library_of_our_own_making``,
       ``::test_library_rule_that_cannot_run_fails``,
       ``::test_library_missing_gds_and_unknown_library``,
       ``::test_library_subject_must_be_known``; ``rebuilt`` of the whole
       sign-off.
   * - O5 / L4
     - The CHEF's input pair under the VCE floor; an off device under any
       floor; a held latch's operating point on the balanced point.
     - high
     - The floor applies to conducting devices (IC ≥ 10 µA) only; each state
       is confirmed in the operating point before its values are read; the
       CHEF's input level is shifted by its bypass resistor. Each of the
       latch's six states is written by a clock edge in a transient, held
       80 ns and confirmed settled before its values are read.
     - ``test_vce.py::test_floating_emitter_off_device_not_flagged_for_floor``,
       ``::test_conducting_threshold``, ``::test_latch_state_not_written_detected``,
       ``::test_latch_write_edge_that_never_comes_detected``,
       ``::test_every_latch_state_written_by_a_clock_edge``;
       rows ``*_vce_*`` and ``slice_vce_*`` of the whole sign-off.
   * - L2
     - A damaged copy caught by the wrong check; a rule that cannot run looks
       like a catch.
     - high
     - Each ``[[fault]]`` runs one rule on one cell (``--rule``, ``--cell``)
       and ``says`` that rule's own finding line. The deck exits 1 on a
       finding and 2 when a rule could not run.
     - Faults ``resistor_nudged``, ``nx_changed``, ``pair_device_rotated``
       of the whole sign-off; ``test_qa_cases.py::test_damaged_copy`` checks
       the rule's own line; ``test_qa.py::test_unreadable_gds``,
       ``::test_cell_not_in_table``,
       ``::test_declared_device_the_schematic_lacks_cannot_run``,
       ``::test_a_comparison_that_names_no_device_cannot_run``,
       ``::test_table_without_layer`` (exit 2).
   * - L5
     - Pickers of a worst value take NaN; a case-sensitive reader finds no
       ``npn13g2``; VCE between labelled nets reads high; a bisection that
       never flips reports the top of its range.
     - high
     - The operating-point and netlist readers are strict; device names are
       read in any case; VCE is read at each device's own nodes. The upset
       bisection is not built.
     - ``test_vce.py::test_nan_fails``, ``::test_model_name_in_either_case``,
       ``::test_zero_devices_fails``, ``::test_extracted_vce_against_hand``;
       ``todo:study:upset``.
   * - B1
     - Characterisation and the upset study can overrun CI's time.
     - medium
     - Run counts are in the table's ``runs``: a 3 by 3 delay grid, 15
       ngspice runs a corner, one thread a run, the pool sized to the cores
       the process may use. The latch's toggle bench is 13 runs a corner
       (the bracket, ``runs.bisection_steps`` and the swing's clock, each of
       ``runs.toggle``'s 48 clock periods), and its VCE bench six transients
       a corner and supply. The upset study is not built yet.
     - CI's time on two cores in each closing note.
   * - B2
     - A fault that patches the table re-characterises everything.
     - medium
     - Every fault patches one generator under ``gripe/draw/``, never the
       table, and builds its one cell (``make build/gds/CELL.gds``).
     - ``test_qa_cases.py::test_every_patch_is_listed_and_says_what_it_damages``;
       ``faults`` of the whole sign-off.
   * - B3
     - Drawing and characterising a cell in one step cannot fit the time.
     - low
     - Per-cell make targets; characterisation of one cell at a time.
     - Closing notes' timings.
   * - B4
     - The CHEF needs 221 GHz of gain × bandwidth at ss after layout.
     - high
     - Sized at ss on the schematic first, measured extracted early, then
       re-placed and re-sized on its extracted netlist (The CHEF stage,
       Final values).
     - Rows chef_gain, chef_bw, chef_q of the whole sign-off.
   * - B5
     - At ss the divider toggles fast only with too little swing.
     - high
     - The toggle bench takes fmax as the highest clock at which the divider
       divides and keeps the dlatch_swing row's 0.5 Vppd, and the latch was
       sized for it at ss: a 3 mA tail and 121 ohm loads. On the schematic
       fmax at ss is set by the swing, not by the division (The CML
       D-latch, Sizing).
     - Rows dlatch_toggle and dlatch_swing of the whole sign-off (tt and
       ss, extracted); ``test_toggle.py::test_fmax_against_meas_deck``
       (0.98 and 1.02 times fmax with ngspice's own measures).

Review of the plan, round 3 (device naming, levels, Liberty, upset)
--------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R3-1
     - Sign-off reads an output's levels as "0 at most low, 1 at least high";
       the table's ``cml`` asks a CHEF output to reach VCC exactly and ``ef``
       fails the EF buffer at both corners.
     - high
     - Each level is restated in vdd only, as the pair that every driver of
       that level meets at tt and ss: ``cml`` [vdd - 0.33, vdd - 0.04] (a CHEF
       output), ``ef`` [vdd - 1.13, vdd - 0.93] (an EF buffer driven with the
       ``cml`` pair). Inputs are driven with exactly that pair in the
       characterisation, sign-off's ``levels``, the VCE fixtures and the
       benches. The characterisation stops when a settled output misses its
       level. The EF level keeps 11 mV (a 1 at tt) and 13 mV (a 0 at ss),
       because the follower's VBE moves 0.06 V between the corners.
     - ``test_liberty_sim.py::test_each_output_meets_its_level_at_both_corners``
       (both buffers, both corners, on freshly extracted cells),
       ``::test_the_configuration_drives_the_table_levels``,
       ``::test_the_benches_drive_the_table_levels``;
       ``test_characterise.py`` (``check_levels`` just inside and just past
       each bound); ``logic`` of the whole sign-off at tt and ss.
   * - R3-2
     - Naming devices through the kit's LVS merges parallel units, and
       interchangeable units get arbitrary names.
     - high
     - The decks compare their own extraction with the schematic through
       klayout.db's NetlistComparer, with no merging and the ports pinned by
       their labels. Parallel units, interchangeable tail units and split
       halves are declared as groups; a group is judged as one and its units
       are paired by mirror position. A Mismatch is accepted only where the
       named body has the declared size.
     - ``test_qa.py::test_clean_cell`` (no missing or mismatched device),
       ``::test_permuted_tail_units``; ``test_qa_cases.py::test_damaged_copy``
       (``pair_device_rotated``).
   * - R3-3
     - gdstk cannot name 22 identical npn13G2 placements.
     - medium
     - The deck writes every pair's unit windows (dbu) into its findings
       JSON, and ``crosscheck/symmetry.py`` reads only those. It checks on
       its own that the windows mirror about the table's axis and that each
       holds exactly one device, and it recomputes every area with gdstk.
     - ``test_crosscheck.py::test_drawn_cell_agrees_with_the_deck``,
       ``::test_damaged_copy_agrees_with_the_deck`` (every copy of ``tests/cases/qa``),
       ``::test_hand_values`` and the tests of its own checks.
   * - R3-4
     - An upset study that keeps D reports the sense pair's emitter node as
       "no upset".
     - medium
     - Not built.
     - ``todo:study:upset``.
   * - R3-5
     - On the kit's libraries, grouping resistors by W, L and orientation
       makes their differences zero by construction.
     - medium
     - In a kit library MAT.a groups bodies by type and W only and reports
       the spread of L, the segment counts (series chains through nets that
       meet two body heads and carry no label, diffusion contact or gate)
       and the orientations, with each group's size. On sg13g2_io the two
       clamp resistors of the analog pad give L 3540..12900 dbu, and the RC
       clamp's 26 bodies form one device, as in the kit's netlist.
     - ``test_qa.py::test_io_clamps_grouped_by_w_show_their_lengths``,
       ``::test_io_rc_clamp_is_one_series_device``.

Findings of the project's own runs
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - G1
     - The kit's npn13G2 places its base cell mirrored: its collector bar is
       the upper one, and its emitter plate spans y −0.785 … 0.770 µm.
     - high
     - ``NPN_R0`` in ``gripe/draw/primitives.py`` holds the kit's boxes.
     - ``test_primitives.py::test_npn_pins_are_the_kits``.
   * - G2
     - With RCT drawn as two 1.5 µm bodies the EF buffer's extracted
       bandwidth at ss was 78.96 GHz, under the 80 GHz row.
     - high
     - RCT redrawn as one 1 µm body of the same resistance.
     - Row efbuf_bw of the whole sign-off.
   * - G3
     - Metal1 carries 1 mA per µm of width (SG13G2 Process Specification,
       Section 2.15); 0.6 µm rails carried less than one EF buffer draws.
     - high
     - Rails 1.0 µm; the block straps VCC and VEE on Metal4 every 14.4 µm. The
       drop is a hand estimate (The row template, Rails), not a simulation of
       the block's grid.
     - The routed block passes ``routed`` in the whole sign-off.
   * - G4
     - The CHEF's extracted bandwidth at ss fell from 41.5 GHz (schematic) to
       27.5 GHz with the first placement.
     - high
     - Placement for short fast nets, a via-free load tap, the second pair
       flipped, loads and feedback re-sized on the extracted netlist.
     - Rows chef_* of the whole sign-off; The CHEF stage, Final values.
   * - G5
     - The router's own Metal2 spacing check let two nets 0.209 µm apart pass.
     - medium
     - Boxes grown by the full 0.21 µm.
     - ``test_route.py::test_metal2_of_two_nets_too_close_fails``.
   * - G6
     - After the tail units were drawn alike, the CHEF's tail current still
       reads −1.15 % where the bias cell's one load reads −0.34 % (tt): its 12
       units' emitter resistors stand 4.1 … 4.4 mV above the cell's one VEE
       port on the extracted VEE rail, against 1.55 mV in the bias cell.
     - low
     - None in the cell: 2.7 mV is about 1 % of tail current, inside the
       ±7 % row, and the routed block straps VEE every 14.4 µm, which
       shortens the path. The template's rail was not widened for it.
     - Row chef_tail of the whole sign-off (tt and ss).
   * - R2-1
     - Pins joined across a VBE of level (CHEF to CHEF, EF output to latch
       data) saturate or break down devices that each cell's own bench
       never sees.
     - high
     - A level for every signal and bias pin in the table;
       ``python -m gripe levels`` fails on a connection of two levels, a net
       with other than one driver and an unconnected input. The slice's chain
       has VCE rows of its own. The latch's data inputs and outputs are at
       ``cml`` and its clock at ``ef``, so the divide-by-two in the routed
       block feeds Q straight back to D and the EF buffer drives the clock.
       Driven straight with the ``ef`` pair the off clock devices leak
       24 µA at ss, so the latch's benches clock it through a gripe_efbuf_1
       as the block does.
     - ``test_levels.py`` (every case, and
       ``::test_a_latch_clocked_at_cml_is_caught``); ``make levels`` in every
       ``make``; rows slice_vce_* and dlatch_vce_* of the whole sign-off.
   * - R2-2
     - The VEE drop between the bias cell and a tail had no budget: 10 mV
       moves a tail by about 3.6 %.
     - high
     - Budget 10 mV (``limits.vee_drop_mv``); ``bias_mirror`` runs eight loads
       with their VEE 10 mV above and below the bias cell's, judged by
       bias_tail_error; rails 1.0 µm.
     - ``test_benches.py::test_bias_mirror_tail_current_against_hand``; row
       bias_tail_error of the whole sign-off.

Review of the first cells (R4), rebuilt on a clean clone and measured a second way
-----------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R4-1
     - Bare ``make`` ran only the block and no sign-off; an edited schematic
       left the CHEF's GDS "up to date"; the README left out OpenROAD,
       FLOW_HOME, Python 3.11, the run time and where results land; a missing
       PDK_ROOT fell back to one machine's folder.
     - high
     - ``all`` is the first goal and ends in ``signoff run``; a cell's GDS
       depends on its schematic; the README lists what the commands need and
       which open groups come only from parts not built; PDK_ROOT and
       FLOW_HOME are one-line errors in make, CI, the tests and the VCE check.
     - ``test_make.py`` (every case); ``test_vce.py::test_missing_pdk_root_fails``;
       ``.ci/run`` on a clean clone.
   * - R4-2
     - ``python -m gripe build`` ended in a traceback on a broken schematic or
       a route that fails.
     - medium
     - Both are one line naming the file and the cause.
     - ``test_cli.py::test_broken_schematic``, ``::test_route_that_fails``.
   * - R4-3
     - Checks that could not fail: the router's check saw only its own Metal2;
       the LEF guard was given only the OBS layers; a VCE test compared the
       table with itself; bench tests asserted the hand formula's sign and
       ``bw_ghz > 0``; a ``raises`` without ``match``.
     - high
     - The router's check sees emitter plates and every Via1's landing; the
       LEF command gives the guard every kit metal; the VCE window is held to
       the specification's rows; the bench tests compare figures with hand
       values and a second simulation; the ``raises`` names its message.
     - ``test_route.py::test_metal2_near_an_emitter_plate_of_another_net_fails``,
       ``::test_via1_on_metal1_of_another_net_fails``,
       ``::test_via1_off_its_own_metal1_fails``;
       ``test_lef.py::test_the_command_sees_metal_on_a_layer_without_pins``;
       ``test_vce.py::test_limits_held_to_the_specification``;
       ``test_benches.py`` (R4-5); ``test_primitives.py::test_rppd_under_minimum_width_fails``.
   * - R4-4
     - chef_tran's swing was an absolute value, so an inverted output read as
       a good swing; efbuf_ac took its reference from the DC slope (which
       carries self-heating) where chef_ac uses AC at 1 GHz; decks ran
       ngspice with several threads; chef_tran's power leaves out the EF
       buffer every CHEF needs.
     - high
     - The swing is signed (A high less A low); both AC benches take the
       plateau at 1 GHz and print the DC slope for information; every deck
       sets one thread; chef_tran prints ``stage_power_mw`` (CHEF and the EF
       buffer it drives) for information beside ``power_mw`` (The CHEF stage).
     - ``test_benches.py::test_chef_tran_inverted_output_fails_swing_row``;
       rows efbuf_bw and chef_swing of the whole sign-off.
   * - R4-5
     - Hand checks missing for chef_ac (Q/f0 fit, gain), chef_tran (swing,
       tail, power) and the VCE check (conducting threshold, high-supply
       ceiling, the chain's worst over members).
     - high
     - Each compared once, tightly enough to catch a factor of 2 or a
       swapped sense.
     - ``test_benches.py::test_chef_ac_fit_on_known_network``,
       ``::test_chef_ac_gain_against_hand``, ``::test_chef_tran_against_hand``,
       ``::test_efbuf_bandwidth_against_own_ac_run``;
       ``test_vce.py::test_conducting_threshold``,
       ``::test_just_inside_the_high_supply_ceiling``,
       ``::test_chain_worst_in_every_order_of_members``.
   * - R4-6
     - The level check skipped a pin with no connection, so a floating input
       passed; a net with no driver had no case.
     - medium
     - An input left out or left empty is finding LVL.c; a net with no driver
       is LVL.b.
     - ``test_levels.py::test_floating_inputs_are_caught``,
       ``::test_net_with_no_driver_is_caught``.
   * - R4-7
     - The review table was a Markdown file outside ``doc/`` with stale rows.
     - low
     - This table; ``docs/`` moved to ``doc/``.
     - Read through against the tests named here.
   * - R4-8
     - Each CHEF tail had 32.4 Ω of extracted emitter strap where the bias
       cell's reference and the EF buffer's tails had 13.6 Ω: chef_tail read
       −4.1 % of its ±7 %.
     - high
     - One tail-unit primitive (``Row.tail_unit``) draws every tail and the
       bias cell's reference alike; every strap now extracts to 13.56 Ω.
       chef_tail −1.15 % at tt and ss; the rest is G6.
     - ``test_route.py::test_every_tail_unit_is_drawn_alike``; row chef_tail
       of the whole sign-off.
   * - R4-9
     - The ptap1 strip's contacts were placed from the left edge, so mirrored
       cells differed from their reflection; the EF buffer's resistor pairs
       were not declared.
     - low
     - The contact row is centred; the EF buffer's four resistor pairs are
       declared in the table.
     - ``test_primitives.py::test_row_cell_equals_its_reflection``.
   * - R4-10
     - Rule numbers written out in the generators (grid, HBT pitch, ring and
       resistor spacing, track pitch and first track); the merge compared
       cells by its own code while its README said LayoutDiff; two SPICE
       readers; the CHEF chain written twice.
     - low
     - Each number read from the table (``kit.grid``, ``template.hbt_pitch``,
       ``template.signal_tracks``, the ``drawing`` rules); the merge uses
       ``db.LayoutDiff``; one strict reader (``gripe/spice/netlist.py``); the
       chain deck built from its members.
     - ``test_cli.py::test_route_that_fails`` (the tracks follow the table);
       ``test_merge.py``; ``test_schematic.py``;
       ``test_vce.py::test_chain_deck_places_every_member_once``.
   * - R4-11
     - Files that spoke of the work rather than the design, cited documents by
       file name or named uncommitted files; stale figures in the notes and
       the block's README; test operating points that claimed an ngspice
       command; the locked specification's header changed.
     - low
     - Wording mended; notes cite by title and section; the test operating
       points say they were written for the test; the lock copied again.
     - ``signoff lock`` (lock check of the whole sign-off); a search of the
       tracked files for the words and for ``docs/`` paths.

Faults of the decks, found by their own tests and runs (R5)
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R5-1
     - A resistor's symmetry window was its GatPoly alone, so a moved pSD,
       EXTBlock or the SalBlock beyond the GatPoly was never compared.
     - high
     - A resistor's footprint is its GatPoly with the SalBlock, EXTBlock, pSD
       and RES that touch its body.
     - ``test_qa.py::test_sym_other_shapes``.
   * - R5-2
     - A declared device that LVS could not find passed a cell whose rules
       had no subject (the bias cell without RE exited 0); a table device
       missing from the schematic was skipped.
     - high
     - Every table device must be in the schematic before a rule that needs
       names runs; otherwise exit 2 with its name. A declared device that
       the layout lacks first stopped the named rules with exit 2 too; since
       R6-1 it is a finding (the bias cell without RE fails MAT.a, exit 1).
     - ``test_qa.py::test_declared_device_the_schematic_lacks_cannot_run``,
       ``::test_declared_device_the_layout_lacks_is_a_finding``.
   * - R5-3
     - With extra units the comparer gave names across the axis (QF2 on a
       unit of the A side), so NX.a counted 1 / 1 for 2 / 2, and judged
       resistors named from bodies of another size.
     - high
     - The ports are pinned by their labels before the comparison; a
       resistor paired with a Mismatch must have its declared size, or the
       named rules exit 2.
     - ``test_qa_cases.py::test_damaged_copy`` (``nx_units_added_both``);
       ``test_qa.py::test_group_member_missing_is_reported``.
   * - R5-4
     - HBT.a without prBoundary in the table took the cell boundary for a
       foreign shape in every TRANS; a magnified placement was also reported
       in its neighbour's TRANS.
     - medium
     - HBT.a needs prBoundary in the table (exit 2 without it); a magnified
       placement is marked by its own TRANS.
     - ``test_qa.py::test_table_without_layer``, ``::test_hbt``.

   * - R5-5
     - The extraction joined each metal layer of the table to the next one
       present, so with no Via3 in the table, Metal3 and Metal4 that overlap
       became one net.
     - medium
     - A metal joins the next only through the via layer between them.
     - ``test_qa.py::test_metals_join_only_through_their_via``.
   * - R5-6
     - Nets were extracted hierarchically, and a subcell's circuit names its
       nets apart from the top's, so equal names of different nets met: the
       RC clamp of sg13g2_io (26 bodies in series in the kit's netlist) came
       out as 3 devices.
     - high
     - The cell is flattened for the extraction.
     - ``test_qa.py::test_io_rc_clamp_is_one_series_device``.
   * - R5-7
     - PTAP.a took a Cont on p+ Activ inside NWell for a substrate tie.
     - medium
     - NWell is in the table, and a tie lies outside it, as the kit's LVS
       takes a ptap.
     - ``test_qa_rail_ptap.py::test_ptap_p_diffusion_in_nwell_is_no_tie``.
   * - R5-8
     - A resistor body was GatPoly under SalBlock and pSD, so the kit's
       clamp resistors, drawn on PolyRes with GatPoly only in the heads,
       were not seen.
     - medium
     - The body's poly is GatPoly, or PolyRes where no GatPoly lies under
       it. A body records whether PolyRes marks it (the kit's LVS deck
       derives rppd and rsil from PolyRes), and MAT.a on a kit library
       reports unmarked bodies: on sg13g2_io the RC clamp's 26 bodies and the
       secondary protection's body have none.
     - ``test_qa.py::test_body_on_polyres_alone``,
       ``::test_body_without_polyres_is_found_unmarked``,
       ``::test_io_rc_clamp_is_one_series_device``.
   * - R5-9
     - HBT.a passed a cell without any HBT, having judged nothing.
     - medium
     - HBT.a and PTAP.a say ``no subject`` when a cell has no HBT.
     - ``test_qa.py::test_io_rails_and_subjects``.

Round 6: a declared device missing from the layout (R6)
-------------------------------------------------------

Found by scoring the decks on 80 damaged copies of gripe_chef_1 and
gripe_efbuf_1 made outside the project at commit 40a21df; three of the 70
copies that break a rule were this fault. The other rows of round 6 (pairs in
the routed block, the latch's setup and hold, the upset budget) belong to parts
not built yet and come with them.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R6-1
     - gripe_efbuf_1 with the follower QF1's npn13G2 deleted: SYM.a, MAT.a
       and NX.a stopped with "declared device QF1 is not found in the
       layout" (exit 2), so no pair of the cell was judged and no window was
       written for the gdstk recomputation. The same for a single-device
       side of gripe_chef_1. With both devices of a pair deleted, NX.a would
       have seen 0 emitters against 0 and SYM.a no device to build a window
       from, so the empty pair would have passed.
     - high
     - A declared device, group member or resistor body that the layout
       lacks is a finding line of its pair on SYM.a and NX.a, and of its
       matched group on MAT.a: the count of missing devices against a limit
       of 0, with the names the comparison left (of parallel members wired
       alike, the comparer chooses the name). SYM.a builds the window from
       the devices present and their mirror images, so the XOR shows where
       the device is missing; a pair with none left has only the missing
       line. A device in no pair and no matched group is reported by NX.a
       (an HBT) or MAT.a (a resistor). Every other pair and group is judged;
       the exit code is 1. Exit 2 stays for a table device that the
       schematic lacks and for a comparison that names none of the layout's
       devices. The deck's windows list the missing names; the gdstk
       recomputation judges a pair from the windows written and says in one
       line that a pair with no device left has no window to judge.
     - ``test_qa_cases.py::test_missing_device_is_a_finding_and_the_rest_is_judged``
       and ``::test_damaged_copy`` (copies ``device_missing_qf1``,
       ``device_missing_chef_unit``, ``pair_missing_both``,
       ``resistor_missing``); ``test_crosscheck.py::test_damaged_copy_agrees_with_the_deck``
       on the same copies; ``test_qa.py::test_declared_device_the_layout_lacks_is_a_finding``,
       ``::test_group_member_missing_is_reported``,
       ``::test_a_comparison_that_names_no_device_cannot_run``,
       ``::test_missing_count_and_names``, ``::test_loose_devices``; fault
       ``pair_device_missing`` in the whole sign-off.

Round 7: a miswired unit and wiring outside the pair windows (R7)
------------------------------------------------------------------

Found by scoring the decks again on damaged copies made outside the project
(R7-1) and from the latch's closing note (R7-2); R7-6 is the plan's mirror
spans for the divide-by-two. The other rows of round 7 belong to the
divide-by-two and come with it.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R7-1
     - gripe_chef_1 with the npn13G2 at x = 144.08 µm turned by 180 degrees
       about its centre, or the one at x = 115.18 µm mirrored about its
       horizontal centre line: the comparer paired RFN with a 600 x 2315
       body instead of the declared 2000 x 900, and SYM.a, MAT.a, NX.a and
       SPC.a stopped with exit 2, judging nothing. The review called them
       tail units; in the layout they are the follower Q6 and the input-pair
       unit Q1B, and the copies turn those.
     - high
     - A declared body that the comparison pairs with a layout device of
       another type, or with a body of another W and L, loses that name and
       is reported like a missing device: a line on its pair (SYM.a, NX.a)
       and group (MAT.a) that names it and what it got, the count against a
       limit of 0. Every other pair and group is judged and the exit is 1.
       The SYM.a windows list such names under ``wrong``, and the gdstk
       recomputation checks that they belong to the pair.
     - ``test_qa_cases.py::test_a_wrongly_paired_body_is_a_finding_and_the_rest_is_judged``
       and ``::test_damaged_copy`` (copies ``unit_rotated``,
       ``unit_mirrored``); ``test_crosscheck.py::test_damaged_copy_agrees_with_the_deck``
       (agreement on ``unit_rotated``; on ``unit_mirrored`` the areas agree
       and the script's mirror check fails on RCT1 and RET1);
       ``test_qa.py::test_a_body_paired_with_a_wrong_size_is_a_finding``,
       ``::test_a_body_paired_with_a_device_of_another_type_is_a_finding``;
       fault ``tail_unit_rotated`` in the whole sign-off.
   * - R7-2
     - A pair window holds only its devices, so a collector riser between
       two columns, a load's riser or the latch's Via2 exit pads (8.01 to
       8.21 µm, above the footprints and the crossover box) could move on
       one side and no rule fired. The whole-cell XOR, for information only,
       read 164000 dbu² on Metal2 and Metal3 of the clean latch, because it
       left out the crossover.
     - high
     - SYM.b judges each mirror span of a cell (``mirror``; ``whole`` is the
       boundary about its centre line) on every layer of the table, with
       the crossovers of the pairs on the span's axis swapped, limit 0.
       gripe_efbuf_1, gripe_chef_1, gripe_dlatch_1 and the fillers are
       ``whole``; the bias cell has no span. The whole-cell figure swaps the
       crossovers too and reads 0 on the latch.
     - ``test_qa_cases.py::test_damaged_copy`` (``track_nudge_left``: Metal2
       44400 dbu²; ``track_nudge_both`` passes; ``xo_exit_pad_up``: Metal2
       4000 dbu²) and ``::test_wiring_outside_the_windows_is_judged_by_the_spans``
       (SYM.a silent on the riser, 2000 dbu² on the pad's lower edge);
       ``test_qa.py::test_span_judges_wiring_outside_the_pair_windows``,
       ``::test_span_swaps_the_pairs_crossovers``,
       ``::test_whole_cell_figure_swaps_the_crossover``;
       ``test_crosscheck.py::test_drawn_cell_agrees_with_the_deck`` (the
       latch included) and ``::test_damaged_copy_agrees_with_the_deck``;
       fault ``track_outside_window`` in the whole sign-off.
   * - R7-6
     - Two latches side by side have two axes: one span about the cell's
       centre would compare master with slave, and a cell left out would
       leave its tracks unjudged.
     - medium
     - ``mirror`` is a list of spans, each with its x range, axis and
       crossovers. The spans must cover the cell's width (the width in no
       span is a result, limit 0), and a span whose range or crossover is
       not symmetric about its axis, or whose crossovers overlap, stops the
       rule. The divide-by-two and its axes 7.2 µm apart come with the cell
       (``todo:cell:divide_by_two``).
     - ``test_qa.py::test_spans_cover_the_cell``,
       ``::test_a_span_it_cannot_judge_stops_the_rule``,
       ``::test_span_crossover_of_its_own``;
       ``test_crosscheck.py::test_hand_values_of_the_spans`` (two spans),
       ``::test_a_span_it_cannot_judge_exits_2``;
       ``test_table.py::test_bad_mirror_span``.

Found while building the latch (R8)
-----------------------------------

Cases met while sizing, drawing and extracting gripe_dlatch_1 (The CML
D-latch, Sizing and Extracted). They were first numbered R7; the plan's
round 7 took that number, so they are R8 here.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R8-1
     - Driven straight with the ``ef`` level pair (0.2 V apart), the off
       clock devices leak 24 µA each at ss, and a storage or data device
       then conducts about 48 µA at a VCE near 0.3 V, under the floor.
     - high
     - None that holds: see R9-2.
     - Rows dlatch_vce_* of the whole sign-off;
       ``test_vce.py::test_latch_on_the_schematic_against_hand``.
   * - R8-2
     - The router's 0.2 µm tracks, Metal2 risers and single vias put 37 ohm
       between each load and the collectors that take the 3 mA tail: 110 mV
       off the storage device's VCE, 0.459 V at ss after extraction.
     - high
     - The data and storage devices are flipped, so their collector bars
       face a Metal1 band that joins them to their load with no via (12 ohm
       left), and the loads were shortened to share the margin between the
       ``cml`` level and the VCE floor.
     - Rows dlatch_vce_min (tt and ss) of the whole sign-off; lvs and drc of
       the whole sign-off.
   * - R8-3
     - The last point of a latch state's transient, reached by a short step
       (18.5 ps after 50 ps steps), moved Q by 26 µV on the extracted cell
       at ss, so the 50 µV settle check failed a state that was settled.
       Gear integration made a tt state abort on a step too small.
     - medium
     - The state is read at the point before such a step; the settle limit
       is unchanged, and the integration stays trapezoidal.
     - ``test_vce.py::test_short_last_step_dropped``,
       ``::test_short_last_step_needs_three_points``; rows dlatch_vce_* of
       the whole sign-off.

Found in the cells' real uses (R9)
----------------------------------

Rows that the built cells met on their earlier benches and miss when loaded
or driven as their real use allows.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - R9-1
     - efbuf_bw, loaded as in the slice: 45.4 GHz into a CHEF, 19.2 GHz into
       the latches' clock pairs (ss).
     - high
     - None yet: stronger followers take the CHEF past chef_q (two a side)
       and chef_bw (five). Listed in signoff/pending.
     - Row efbuf_bw (efbuf_ac) of the whole sign-off.
   * - R9-2
     - dlatch_vce_min with the clock at the ``ef`` pair: QS1 0.281 V at
       47.9 µA (ss).
     - high
     - None yet: the leak stays over 10 µA with more clock units or a
       2 mA tail. Listed in signoff/pending.
     - Row dlatch_vce_min (dlatch_vce) of the whole sign-off.
