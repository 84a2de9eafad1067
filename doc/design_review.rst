Design review findings
======================

Each row is a fault that a reading of the plan, or a run of the landed code, could show with a failing case.
The plan was read twice before any code (R1 to R10 and S1 to S4, by reading alone), and once more after the
first landing (P1 to P5). E1 to E13 come from running, profiling and reading the first landing, and the
figures in their failing cases are from those runs of commit 36304c9 and its parent, as the plan's review
record gives them. K1 to K13 come from the speed work and the rest of the mapping set: the runs made while
building them, and one reading of the proposed changes against the specification and the plan alone, with
ngspice runs of its own (K6 to K10). X1 to X12 come from the registers' extraction: the runs made while
building it, and one reading of the change by a fresh reviewer with failing cases of its own (X1 to X6). Q0 to
Q5 come from the second review of the plan (the review record, section "Review after the extracted registers",
with its failing cases), and W1 to W11 from the closing notes of the two landings before it and from the runs
of the corner move. V1 to V10 come from the timed path correlation, its review and its runs. Y1 to Y9 come from
the shipped Liberty's path evidence. A row whose part is not built yet is covered by nothing yet, and names its
row in signoff/pending.

Severity is high where a wrong number could reach a written library or a sign-off verdict, medium where a
check could pass that should fail, and low where a document or message says more than was done.

Plan, first reading
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1. fa_1 A to SUM or xnor2_1 A to Y with B high, written as one non_unate group, times every
       edge with the slower sense.
     - high
     - A pin pair whose side states give both senses is written as a positive_unate and a
       negative_unate group, each from its own side states.
     - tests/test_arcs.py::test_xnor2, and the sign-off command's liberty check of xnor2_1 in CI. A path stage
       takes a side state of the sense OpenSTA reports (tests/test_sensitise.py::test_xnor2_side_value, each
       sense and launch edge), and ixcor's timing runs through the same edges (``-rise_through`` and
       ``-fall_through``, tests/test_sta.py::test_compare_pins and test_select_and_retime).
   * - R2. A CI library of the current-source cells and two registers cannot map the datapath.
     - high
     - A fixed mapping set in configs/cells.toml.
     - tests/test_mapping.py::test_every_lib_maps_the_design on every committed library, and
       tests/test_path_mapping.py::test_datapath_maps_to_the_path_set_alone on the datapath. ``make paths`` in
       CI times the one netlist with both libraries.
   * - R3. A side input that the launch register also reaches is held on an ideal source.
     - high
     - Two-frame sensitisation, fan-in cones kept, side inputs checked in the full deck.
     - tests/test_sensitise.py::test_reconvergent_side_input_held, test_side_input_that_follows_the_launch and
       test_check_refuses_a_moving_side_input. The reduced deck keeps the cone of every side input that the
       launch register reaches (doc/paths.rst). The full deck checks every side input of the path:
       tests/test_full_deck.py::test_glitch_full_deck_fails_on_its_side_input and
       test_full_deck_side_input_just_inside_and_past_ten_percent, and ``make paths`` in CI.
   * - R4. xnor2_1, mux2i_2 and fa_1 stages with two inputs that move on one edge.
     - high
     - Stage tables span every moving input.
     - Not built (``unbuilt:csm:tables``).
   * - R5. buf_8's Miller capacitance counted twice at the output and missing at the input.
     - high
     - C_m as a two-terminal capacitor, C_o and C_i stored net of it.
     - Not built (``unbuilt:csm:tables``, ``unbuilt:faults:dropped-miller``).
   * - R6. A cache keyed on netlist and grid hides the swapped-bounds fault.
     - high
     - The cache holds raw ngspice output only. The capture window closes at a push-out limit.
     - tests/test_engine.py::test_cache_hit_and_changed_deck and test_cache_keeps_raw_output_only. The capture
       window is not built (``unbuilt:constraints:dfrtp_2``, ``unbuilt:faults:swapped-bounds``).
   * - R7. Constraint runs with one ngspice process a step take hours.
     - medium
     - Persistent sessions and parallel copies in one transient.
     - Sessions are built. Constraints are not (``unbuilt:constraints:dfrtp_2``).
   * - R8. The Liberty stage is three to nine times over its CI budget.
     - medium
     - Persistent sessions, screening of side states, a row of loads in one transient.
     - Built. With the speed work and the fixed sample (E6, P3) the stage took 316 s on two cores at
       e4f54fb, within its 6 minutes (reports/benchmark.md).
   * - R9. Sign-off and the planted faults do not fit in CI.
     - medium
     - Sign-off booked at its measured rate, faults scoped to one arc.
     - Sign-off time in reports/benchmark.md. Faults are not built (``unbuilt:faults:*``).
   * - R10. A 5-point constraint axis misses between points by up to 2.7 times the bound.
     - medium
     - Centre checks and index insertion on constraint tables.
     - Built for delay and slew tables only. Constraint tables are ``unbuilt:constraints:dfrtp_2``.

Plan, second reading
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - S1. A clock-to-Q measured at a late pass bound stretches the capture window and hides a setup error.
     - high
     - Nominal clock-to-Q in a run of its own.
     - Not built (``unbuilt:constraints:nominal-clock-to-q``).
   * - S2. A hold test passes when Q shows the old value briefly and then takes the new one.
     - high
     - Q must keep the expected value to the end of the cycle.
     - Not built (``unbuilt:constraints:stored-value``).
   * - S3. Falling-launch multiplier paths are called unsensitisable when every register is clocked.
     - medium
     - Only the launch register is clocked.
     - tests/test_sensitise.py::test_product_bit_into_accumulator (a falling product bit into an accumulator
       register, sensitised with the accumulator held while its D moves), and
       tests/test_path_deck.py::test_deck_holds_the_cone_and_the_loads (held registers' CLK tied low).
   * - S4. Plain-netlist dfxtp_1 lies 40.0% from the shipped tables at ss_100C_1v60.
     - medium
     - dfxtp_1 and dfrtp_2 are re-extracted with Magic and characterised from those netlists everywhere.
     - tests/test_extract.py (devices and ports against the kit's, two extractions byte for byte) and
       tests/test_cli_extracted.py (the benches include the extracted file, the sign-off configurations
       name it). The registers' medians, plain and extracted side by side at the five flight corners, are in
       reports/flight.md (``make flight``), and at the two sample corners in reports/extraction.md
       (``make study``). Where an extracted register still misses 10% it is left out and listed (X1).

Plan, third reading
-------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - P1. Extracted registers miss 10% at ff_n40C_1v95, leave that library, and the datapath cannot link.
     - high
     - The extraction study runs at both sample corners first, and a missing register moves the sample corners.
     - ``make study`` and reports/extraction.md: C only, R and C, the kit's ngspice mode, its older model
       library and the neighbouring sections at both sample corners. Both extracted registers miss 10% at
       both sample corners, so the sample corners are to be chosen again at the next review
       (``ixcor:review:sample-corners`` in signoff/pending). The other flight corners' sections are
       ``unbuilt:corners:neighbour-sections``.
   * - P2. Five setup and five hold paths at every corner, while CI runs one kind a corner.
     - medium
     - Five paths of each kind that runs at a corner.
     - tests/test_paths_report.py::test_gate_a_corner_with_four_correlated_paths_fails,
       test_gate_four_hold_paths_fail_beside_five_setup_paths_and_five_pass,
       test_gate_a_path_just_past_the_bound_fails_and_just_inside_passes and
       test_gate_a_hold_path_just_past_the_bound_fails_and_just_inside_passes, and ``make paths`` in CI with
       setup and hold paths at both sample corners.
   * - P3. The whole mapping set at two corners is about 30 minutes of CI.
     - high
     - CI characterises a fixed sample, and the mapping-set libraries are committed and signed off whole.
     - Built. ``make lib`` commits the mapping set in lib/, CI rebuilds the fixed sample and the sign-off
       command's rebuilt check compares it with lib/sample/. The stage took 316 s on two cores at e4f54fb
       (reports/benchmark.md).
   * - P4. The registers named twice in the sample configuration, once plain and once extracted.
     - medium
     - Each register once, with its extracted netlist.
     - tests/test_cli_extracted.py::test_signoff_configurations_name_the_extracted_cells and
       test_committed_libraries_name_their_extracted_cells, and the sign-off command's own check of each
       ``extracted`` netlist against the kit's layout in every CI run.
   * - P5. Integration settings held to 0.5% on delays are coarser than the 2 ps constraint check.
     - medium
     - One point of each constraint case bisected with production and reference settings in CI.
     - Not built (``unbuilt:constraints:dfrtp_2``).

Review of the first landing
---------------------------

The landed engine was run on a clean clone on two cores, profiled, read, and checked against a second bench
at 528 random off-grid points (seed 20261220, none outside 5% or 2 ps, worst 4.43%).

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - E1. A table curved only along load ends the rounds after round 0 with centres still missing, and the
       arc is written as converged.
     - high
     - A round ends only when neither axis asks for a value (``refine`` in src/ixcor/nldm/characterise.py).
     - tests/test_characterise.py::test_rounds_go_on_until_the_centres_meet (curved along load, along slew
       and along both) and test_step_still_misses_after_the_last_round. The load case and the last-round test
       fail on the old loop.
   * - E2. ff_n40C_1v95 inv_1 rise_transition at 0.294 ns and 9.42 fF is 0.13324 ns without the kit's
       ``ngbehavior=hsa`` and 0.13068 ns with it.
     - high
     - Every session sends the kit's init commands, read from libs.tech/combined/spinit, before the deck,
       and fails if ngspice still notes no compatibility mode. ngspice's version and the init lines are in
       the cache key. The committed libraries are rebuilt.
     - tests/test_engine.py::test_session_reports_the_kits_mode, test_ignored_mode_fails,
       test_init_text_changes_the_key and test_version_changes_the_key. With the mode, the library that
       ``make lib`` wrote at e3603be gives 0.130659 ns at the failing point (bilinear between its grid
       values), against 0.133296 ns in lib/ at 36304c9.
   * - E3. a21oi_1 A1 cell_rise at ss_100C_1v60 (A2=1, B1=0) is 1.1% slower from a DC start than after a
       preceding edge, and the table held the faster.
     - high
     - Every side state runs with either input edge first, so each edge is met once from the DC operating
       point and once right after the opposite edge. The slowest cases at the screening points are carried
       into the grid. Register arcs keep one history (a stored value a clock cycle before the measured edge).
     - tests/test_second_simulation.py::test_slowest_history_against_a_dc_start in CI, and
       tests/test_characterise.py::test_tables_take_the_slower_history_for_each_edge. On the library that
       ``make lib`` wrote at e3603be, that test's decks give 0.372236 ns from a DC start and 0.368050 ns after
       a preceding edge at 212.08 ps and 9.960 fF, where the table holds 0.372216 ns. Register arcs keep one
       history (``ixcor:history:sky130_fd_sc_hd__dfxtp_1``).
   * - E4. Windows cut to half let a 57 ps (9.3%) delay error through a 10%-of-rail clean-edge check.
     - medium
     - An output counts as settled within 1% of its rail.
     - tests/test_bench.py::test_just_inside_one_percent_passes and test_just_past_one_percent_fails, on both
       sides and both edges.
   * - E5. rise_capacitance equals fall_capacitance by charge conservation, so a swapped edge cannot show.
     - medium
     - Charge over swing between the slew thresholds of the input ramp.
     - tests/test_second_simulation.py::test_pin_capacitance_of_each_edge (each edge within 3% of a deck of
       its own, the edges more than 6% apart). inv_1 A at ss_100C_1v60 is written as 2.1677 and 1.7969 fF
       by ``make lib`` at e3603be, and that deck gives 2.1679 and 1.7968 fF. Also
       tests/test_characterise.py::test_pin_capacitance_is_charge_over_the_threshold_swing.
   * - E6. The CI Liberty stage took 751 s on two cores for five of fifteen cells.
     - medium
     - A trimmed model library, trapezoidal integration, benches of 1 to 8 copies, narrower
       max_capacitance ladders and a screening margin (K1, K2) take 3.10 times less ngspice CPU on the
       first five cells at both sample corners, measured side by side in one run.
     - reports/benchmark.md, and the CI stage times there.
   * - E7. The default-ABC mapping test is a strict xfail that passes on any failure, and ``ixcor cpu``
       takes a named corner whose folder is empty.
     - medium
     - The test asserts ABC's abort in &nf, and ``cpu_report`` needs a summary for every named corner.
     - tests/test_mapping.py::test_default_abc_script_aborts_in_nf_without_a_buffer and
       tests/test_report.py::test_cpu_report_refuses_a_named_corner_with_an_empty_folder.
   * - E8. C-only re-extraction put the registers about 10% from the shipped tables at ss_100C_1v60 and
       14% to 18% slow at one ff_n40C_1v95 point.
     - high
     - A study of C against R and C and of the neighbouring model sections fixes the extraction first.
     - ``make study`` and reports/extraction.md, as for P1.
   * - E9. The pickers (least load over cases, greatest slew over edges, greatest charge over side states,
       the greater of rise and fall, the worst centre) and the header and writer limits had no test. A change
       deep in a model file's include tree left the cache key unchanged within one process.
     - medium
     - Each file's own hash is cached, and the tree is hashed again on every call. Three header and writer
       limits that did not hold were repaired (a time or load unit of zero or less, a load unit that rounds
       to 1000).
     - tests/test_characterise.py (both orders of each picker), tests/test_header.py, tests/test_writer.py,
       tests/test_tables.py::test_insert_too_close and tests/test_engine.py::test_included_model_file_changes_the_key.
   * - E10. The README called every number ixcor's own while input max_transition came from the kit, the
       review table called R8 built, and two reports said more than their runs showed.
     - low
     - The README names every scalar taken from the kit, this table gives R8's state, and reports/flight.md,
       reports/benchmark.md and the CPU reports are written again from fresh runs.
     - The runs named in each report.
   * - E11. dfxtp_1 misses 25% against the shipped tables at three corners, and only one stood in
       signoff/pending.
     - medium
     - One row a corner, with its figure, until the extracted registers replace the cell.
     - The ``ixcor:plain-register:`` rows of signoff/pending, from the flight run named in reports/flight.md.
   * - E12. The review table was docs/design-review.md, not the doc/design_review.rst that the
       specification names.
     - low
     - This file.
     - None needed.
   * - E13. ``ixcor char`` printed nothing for twelve minutes, a bad cell name gave a traceback, and
       ``--jobs 0`` was taken.
     - low
     - One progress line a finished job, one clear line and a non-zero exit for each kit, config and
       argument error, and a job count of at least one.
     - tests/test_cli.py.

Speed work and the mapping set
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - K1. A second max_capacitance ladder from half to twice the guess, settling 2 ns plus 4 times the
       limit, left inv_1's Y at 1.58 V of 1.60 V at the end of its window at ss_100C_1v60 (the copy at
       twice the guess), so the 1% settling rule failed the run.
     - medium
     - The second ladder spans the guess divided and multiplied by 1.25, settles for 2 ns plus 6 times the
       limit, and is moved along the slope of its own ends for up to three tries.
     - tests/test_characterise.py::test_max_load_moves_the_second_ladder_until_it_brackets_the_limit and
       the two tests after it. ``make lib`` of the fifteen cells at both sample corners.
   * - K2. dfrtp_2's clear arc has four side states (CLK and D low or high). D moves cell_fall by 0.02 ps
       at most, and each of the four was strictly slowest somewhere at the five screening points, so all
       four ran the whole grid (169 transients and 201 CPU s at ss_100C_1v60).
     - low
     - A case is dropped where a carried case comes within the larger of 0.1% and 0.05 ps of it at every
       screening point. dfrtp_2 fell to 109 transients, with two clear cases (one of each CLK level).
     - tests/test_tables.py::test_slowest_states_within_the_margin and the two tests after it. The table
       shifts are K8.
   * - K3. The stored-state lever: a DC operating point cannot choose a register's stored value. With
       ``.nodeset`` v(q)=1.6 V on one copy of dfrtp_2 and 0 on the other, both came out at 1.6 V with CLK low
       and at 0 with CLK high (ss_100C_1v60).
     - low
     - Not built. Register arcs keep the clock cycle that stores the opposite value.
     - None. reports/benchmark.md names the lever as not built.
   * - K4. A relative ``--out`` put a relative model library path into decks that ngspice sources from
       their run folders, and all thirty jobs of the first ``make lib`` failed.
     - low
     - The trimmed library's folder is made absolute.
     - tests/test_cli.py::test_relative_out_gives_an_absolute_model_library.
   * - K5. ABC's classic mapper cannot map the design with inv_1, a21oi_1, ha_1 and dfrtp_2 alone ("Could
       not match both phases of AIG node", no AND2 or NAND2 among its single-output cells).
     - medium
     - The fixed sample takes nand2_1 in place of a21oi_1. ha_1's SUM comes from an OAI21 stage, which
       stands for the complex gate, and the a21oi_1 history test reads the committed mapping set.
     - tests/test_mapping.py::test_every_sample_lib_maps_the_design.
   * - K6. The proposed integration settings as the reading understood them (trapezoidal, reltol 5e-4,
       trtol 0.15, 200 ps step, ngspice's default chgtol of 1e-14 C) put dfrtp_2's Q rise slew at 5 ps and
       0.5 fF at ss_100C_1v60 at 33.90 ps against 32.41 ps, over 0.5% or 0.2 ps, and the CI test had no
       point at the slowest input into the least load.
     - medium
     - The decks set chgtol to 1e-16 C and abstol to 1e-13 A, which the reading did not know. With them the
       same point gives 32.545 ps against 32.421 ps. The test gained the point at 1.5 ns and 0.5 fF.
     - tests/test_accuracy.py, worst 0.84 of the bound on xnor2_1 (1.5 ns, 0.5 fF, rise_transition,
       161.020 against 160.347 ps) and 0.62 on dfrtp_2 at 91c4681. To hold the test stage near its
       budget the register is now dfxtp_1 at three points (worst 0.60), and signoff's arcs check judges
       dfrtp_2's clear arc.
   * - K7. The first max_capacitance ladder settles for a fixed 2 ns plus 4 times the limit, but its top load
       is a fixed 50 fF. nor4_1 A fall at ss_n40C_1v60 has a 4.36 ns slew there and needs 9.53 ns to settle
       against 8 ns, so the run fails although its limit lies inside the ladder. o21ai_0 A1 settles with 5%
       to spare at that corner, and leaves 0.68% of VDD at the end of that window against the 1% rule.
     - medium
     - Repaired when ss_n40C_1v60 became a sample corner. A ladder bench whose output has not settled before
       an edge or at the end of its window runs again with the window doubled, at most twice, and fails with
       the last window named. A bench that settles the first time is simulated as before, so o21ai_0 keeps
       its first window. nor4_1's limit is now found at 16.10 fF, against 13.74 fF in the kit's table
       (``pytest -s -p no:xdist tests/test_ladder.py -k limit_lies``).
     - tests/test_ladder.py: test_nor4_fails_in_one_fixed_window (the run fails with the repair switched
       off by ``settle_tries=0``), test_nor4_limit_lies_inside_the_ladder (inside the ladder and within a
       factor of two of the kit's max_capacitance), and the window's doubling and last try on a stub bench.
   * - K8. The screening margin bounds the shortfall only at the five screening points. On a21oi_1, ha_1,
       xnor2_1 and dfrtp_2 at ss_100C_1v60 the tables moved by up to 0.20% at the shared grid points
       (ha_1 A to SUM negative_unate rise_transition at 25.5 ps and 2.3 fF, 51.30 against 51.40 ps), twice
       the margin, and only a21oi_1's B1 arcs there have more than one side state.
     - low
     - Kept, with the rule called greedy, since the shortfall is a fifth of a percent. fa_1 and maj3_1, whose
       arcs have several side states, were measured the same way (K10).
     - The comparison runs named in reports/benchmark.md.
   * - K10. On fa_1 at ss_100C_1v60 the margin cut transients from 788 to 631 and moved B to SUM
       positive_unate fall_transition at 1.08 ns and 2.29 fF from 77.64 to 77.31 ps (0.43%), four times the
       margin. maj3_1 kept every case and did not move.
     - low
     - None. The shortfall stays within the 0.5% that the integration settings are held to, and under a
       tenth of the 5% bound on delays and slews.
     - The comparison runs named in reports/benchmark.md.
   * - K9. The output that a run does not measure carries 0.5 fF. Loading it with 100 fF made fa_1's SUM up
       to 4.3% faster and ha_1's 1.5% to 3.1% faster at ss_100C_1v60, and COUT's slew up to 0.3% slower.
     - low
     - None. The least load is the slower choice for delay, and the slew shift is a third of a percent.
     - The review's runs.
   * - K11. The flight run of the mapping set at 91c4681 put seven cells above the 25% plain bound at
       ss_100C_1v60 (dfxtp_1 39.91%, dfrtp_2 35.03%, fa_1 33.37%, maj3_1 30.51%, ha_1 30.21%, and2_1
       28.04%, or2_1 27.19%), six at ss_n40C_1v60 and dfxtp_1 at tt_025C_1v80 (25.76%), each by its own
       median against the shipped tables, while every corner's median passed (24.11% at ss_100C_1v60).
       The written libraries still held them, and dfxtp_1 had stood in the library with a pending row since
       the first landing.
     - high
     - ``ixcor corners --left-out`` writes configs/left_out.toml from the flight run's candidate libraries,
       which hold every cell, and ``ixcor char --left-out`` leaves those cells out where they miss. Each
       stands in signoff/pending under the sign-off command's ``liberty:CELL/CORNER/present`` key with its
       error. The sign-off verdict of the sample and the flight is OPEN until they pass. Those at
       ss_100C_1v60 leave a sample corner without registers, so the sample corners are to be chosen again
       at the next review, and the multi-stage combinational cells need a study of their own.
     - reports/flight.md (``make flight``), tests/test_report.py::test_left_out_lists_only_cells_past_the_bound,
       tests/test_cli.py::test_left_out_cells_are_neither_run_nor_written and the tests after it.
   * - K12. ABC's classic mapper aborts on a library of inv_1 and nand2_1 alone ("The current library is
       not available"), which is what the sample held at ss_100C_1v60 once ha_1 and dfrtp_2 were left out.
       Libraries with no register cannot map the registered design at all.
     - medium
     - The sample takes buf_1, so every written library holds a buffer and Yosys's default script maps
       it. A library with no register maps the design's adder and parity alone (tests/cases/add_parity.v).
     - tests/test_mapping.py::test_every_sample_lib_maps_the_design and
       test_every_committed_lib_maps_the_design.
   * - K13. ha_1 and fa_1 ran the same pin capacitance transient twice where the side state of a COUT arc
       and of a SUM arc agree, which also made ``ixcor cpu`` refuse their summaries as cached.
     - low
     - A side state shared by two arcs of one pin runs once.
     - tests/test_characterise.py::test_pin_capacitance_runs_a_state_shared_by_two_outputs_once.

Registers from extracted netlists
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - X1. configs/left_out.toml held the plain-netlist decision at 25%, and every run applied it to the
       extracted registers, so ``make lib`` would have written both registers at ff_n40C_1v95, where the
       extracted dfxtp_1 lies 16.77% and dfrtp_2 10.27% from the kit's tables.
     - high
     - ``ixcor corners`` judges each cell against its group's bound (25% plain, 10% extracted) and writes a
       ``[bounds]`` table naming the bounds and the extracted cells. ``ixcor char`` refuses a list made for
       other extracted cells. ``make flight`` writes the list before it writes the libraries.
     - tests/test_report.py::test_each_group_against_its_own_bound,
       tests/test_cli.py::test_left_out_list_made_for_other_groups_stops,
       tests/test_pending.py::test_left_out_cells_and_their_rows_agree, and ``make flight`` at 532201d.
   * - X2. The committed libraries held registers from the kit's plain netlists, while signoff/sample.toml now
       names the extracted netlists, so the sign-off command would re-simulate other netlists than the
       tables came from.
     - high
     - ``make lib`` at 6ba95ca, whose headers name ``--extracted`` and ``--netlists``.
     - tests/test_cli_extracted.py::test_committed_libraries_name_their_extracted_cells and
       test_signoff_configurations_name_the_extracted_cells.
   * - X3. ``ixcor corners`` took its groups from configs/cells.toml, and a cell in the other group than the
       sign-off command's showed only as a disagreement sentence.
     - medium
     - The sign-off entry count of every group at every corner must equal ixcor's, with or without the
       entries whose kit value is zero or less.
     - tests/test_report.py::test_a_cell_in_the_other_group_than_the_signoffs_fails and
       test_another_count_than_either_fails.
   * - X4. ``ixcor char`` took the kit's plain subcircuit saved as build/extracted/CELL.spice, and the device
       comparison took an ``m=2`` device for one.
     - medium
     - The netlist must open with the lines ``ixcor extract`` writes, name the SHA-256 of the kit's .mag and
       of tcl/extract.tcl as they are now, and hold capacitance. Multipliers (``m``, ``mult``, ``nf``) are
       compared.
     - tests/test_cli_extracted.py::test_plain_netlist_saved_as_extracted_stops,
       test_netlist_of_another_layout_stops, test_netlist_without_capacitance_stops and
       tests/test_extract.py::test_a_multiplied_device_is_found.
   * - X5. ``--extracted dfxtp1`` ran the kit's plain netlist without a word, and the Liberty header did not
       name the netlist folder, so the study's C and RC libraries named one command.
     - medium
     - Extracted names must be kit cells. The header names ``--extracted`` and ``--netlists``.
     - tests/test_cli_extracted.py::test_misspelt_extracted_name_stops, and the commands in
       reports/extraction.md.
   * - X6. The second ``ixcor char`` pass of ``make flight`` would have written cached summaries over the
       first pass's CPU figures.
     - low
     - The second pass writes to build/flight/written/. Its run of 6ba95ca came after a full run in the same
       clone, so reports/cpu.flight.md was not written again and still gives the plain registers of
       d007212.
     - ``make flight`` at 532201d and 6ba95ca.
   * - X7. Magic ends some capacitor lines with ``$ **FLOATING``, which the netlist reader refused as a
       five-word element.
     - low
     - The inline comment is dropped with the line's other comments.
     - tests/test_extract.py::test_drain_and_source_may_be_exchanged (its netlist holds such a line) and
       every extraction.
   * - X8. With extracted registers the candidates' reference check fails where a register misses, and
       ``make flight`` stopped there before any report, and again at the written libraries' verdict when the
       left-out list had changed.
     - medium
     - The candidates are judged for their figures only. The written libraries' verdict sets make's status
       after reports/flight.md is written.
     - ``make flight`` at 532201d (FAIL, with dfxtp_1 at ff_100C_1v95 not yet listed) and at 6ba95ca
       (OPEN).
   * - X9. Magic's resistance extraction writes some capacitors with another last digit on each run
       (0.03958f against 0.03959f), so an RC netlist misses the cache each time.
     - low
     - None, since RC is a study variant only. ``make study`` extracts it once.
     - Two runs of ``ixcor extract --resistance`` whose dfxtp_1 netlists ``diff`` compared; no test.
   * - X10. With the kit's libs.tech/ngspice models, dfrtp_2's DC start at ff_n40C_1v95 needs gmin stepping,
       which the study's run was taken to refuse (Y8 found that a stepping that converged passes).
     - low
     - The study's libs.tech/ngspice variant holds dfxtp_1 only, and says so.
     - reports/extraction.md.
   * - X11. The extracted registers still miss 10% at ss_100C_1v60 (11.95%) and ff_n40C_1v95 (13.16%), and
       dfxtp_1 at ff_100C_1v95 (15.08%). The same dfxtp_1 netlist with the kit's older libs.tech/ngspice
       models lies 4.07% and 5.81% from the kit's tables at the sample corners.
     - high
     - The cells are left out and listed, and the sample corners are to be chosen again at the next review.
       The model library is not changed, because the plan and the sign-off command both use
       libs.tech/combined. Whether the kit's tables should be met with the models they appear to come from is
       a question for the plan.
     - reports/extraction.md (``make study``), reports/flight.md (``make flight``), and
       ``ixcor:review:sample-corners`` in signoff/pending.
   * - X12. ``make study`` re-ran every finished variant, because its targets depended on the phony
       ``extract`` target.
     - low
     - ``extract`` is an order-only prerequisite.
     - ``make -n study`` after a finished study lists no ``ixcor char``.


Second review and the corner move
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Q0. With the kit's combined models the extracted registers lie 11.30% and 12.39% from the shipped
       tables at ss_100C_1v60 and 16.77% and 10.27% at ff_n40C_1v95 (``make flight`` at 532201d), so neither
       sample library held a register. The same dfxtp_1 netlist with the kit's original libs.tech/ngspice
       models lies 4.07% and 5.81% (``make study``). A sign-off configuration that includes the original
       models' ss section beside the command's own combined models stops ngspice with undefined parameters,
       so a Liberty made from them could never pass the arcs check.
     - high
     - The Liberty stays on libs.tech/combined. The sample corners moved to tt_025C_1v80 and ss_n40C_1v60,
       where the flight run's written libraries hold both registers. signoff/sample.limits.toml is the
       locked copy. lib/ holds the mapping set at the new corners, and the ss_100C_1v60 and ff_n40C_1v95
       libraries are written by ``make flight`` into build/ only. The row ``ixcor:review:sample-corners``
       ended.
     - ``signoff lock``, ``signoff run signoff/sample.toml`` in CI, and ``make flight`` of this landing
       (reports/flight.md). The original models serve the path decks alone: the extracted-original decks of
       ``make flight-paths`` at 4d5ef79 (reports/paths.md) put the shipped Liberty within 8.72% of every path at
       all five flight corners, and tests/test_path_deck.py::test_extracted_original_deck_holds_magic_netlists_and_the_original_models
       builds such a deck.
   * - Q3. ha_1 is left out at ss_n40C_1v60, so a sample without xor2_1 rebuilds no pin pair with both senses
       and no two-output cell at that corner.
     - medium
     - xor2_1 joined the sample. Its A and B pins carry a positive_unate and a negative_unate group at both
       sample corners, and two-output arcs are rebuilt at tt_025C_1v80 only, as the README says.
     - tests/test_cli.py::test_sample_lies_in_the_mapping_set, and the sign-off command's rebuilt check on
       lib/sample/ at both corners in CI.
   * - Q1. ixcor's dfrtp_2 has no setup or hold yet, so OpenSTA calls every register-to-register path
       unconstrained with ixcor's Liberty, and the worst endpoints with the shipped Liberty are reset removal
       checks, port-fed inputs and output ports.
     - high
     - Paths are chosen with the shipped Liberty by ``-from [all_registers -clock_pins] -to [all_registers
       -data_pins]``, timed pin for pin with ixcor's, and the gate compares whole-path arrival.
     - tests/test_sta.py::test_select_and_retime and test_select_and_retime_hold_paths (the retimed setup and
       hold paths are unconstrained and run through the same pins), test_hold_paths_parse,
       test_worst_hold_paths_by_slack and test_worst_hold_paths_tie_goes_to_earlier_arrival, and ``make paths``
       in CI with setup and hold paths. Slack with ixcor's own setup and hold is ``unbuilt:paths:own-slack``.
   * - Q2. The flight run correlated paths only where the written library holds every netlist cell, so no hot
       or fast corner had path evidence.
     - high
     - The shipped Liberty's path evidence runs at all five flight corners (``--shipped-corners``), on each
       corner's own worst paths of the one netlist, independent of ixcor's library. Path decks accept ngspice's
       own gmin and source stepping from a closed list of its notes, record it, and fail when no operating point
       is found or a register is away from its state.
     - ``make flight-paths`` at 4d5ef79 (reports/paths.md, eight setup and eight hold paths at each of
       ss_100C_1v60, ff_n40C_1v95 and ff_100C_1v95, dynamic gmin stepping named where used);
       tests/test_stepping.py, tests/test_path_deck.py::test_extracted_original_deck_names_its_gmin_stepping,
       test_held_register_that_flips_fails_in_the_extracted_original_deck,
       test_launch_register_at_the_wrong_state_fails and test_failed_operating_point_is_not_judged_by_its_registers;
       ``make paths`` in CI at the sample corners.
   * - Q4. 41 dfrtp_2 registers in one transient cost 0.47 s a register against 0.07 s alone.
     - high
     - One register a transient, a 3 by 3 table in CI.
     - Not built (``unbuilt:constraints:dfrtp_2``).
   * - Q5. dfrtp_2 lies 8.67% from the shipped tables at ss_n40C_1v60, and over 10% it would leave the path set
       and Yosys would stop with "dffs with async set or reset are not supported".
     - medium
     - ``ixcor path`` stops with one line naming the register, corner and error before Yosys runs.
     - tests/test_path_mapping.py::test_left_out_register_stops_in_one_line and
       test_command_stops_before_yosys.
   * - W1. ``insert`` merged a NaN into an index axis.
     - medium
     - A value that is not finite, in either argument, raises ValueError.
     - tests/test_tables.py::test_insert_refuses_a_value_that_is_not_finite.
   * - W2. The header reader lowercased unit prefixes, so ``1Ms`` read as milliseconds and an upper-case
       capacitance prefix as another unit.
     - high
     - Prefixes are read as Liberty writes them, case and all.
     - tests/test_header.py::test_time_unit_prefix_in_upper_case and
       test_capacitive_load_unit_prefix_in_upper_case.
   * - W3. The reader accepted time and capacitance units that the writer cannot write, which failed only
       when a library was written, after every run.
     - medium
     - The reader and the writer share one table of units, and any other unit fails in one line when the
       header is read.
     - tests/test_header.py::test_time_unit_the_writer_cannot_write, test_capacitance_unit_the_writer_cannot_write,
       test_capacitive_load_unit_the_writer_cannot_write and the two cases the writer can write.
   * - W4. ``run_all`` could not run on a process pool. Its job closure could not be pickled, and each
       process counted its worker folders from w0, so two processes would share one.
     - medium
     - The task is a module function bound with functools.partial, ``ixcor char``'s work is a picklable
       object, and a worker claims the lowest folder whose lock file no live worker holds (an exclusive
       flock, held for the worker's life).
     - tests/test_pool.py::test_run_all_on_processes, test_live_workers_never_share_a_folder,
       test_forked_process_claims_a_folder_of_its_own, and tests/test_cli.py::test_work_pickles_for_a_process_pool.
   * - W5. An OSError while making ``ixcor char``'s output folders gave a traceback.
     - low
     - Every folder is made before the first job, and an OSError there, or while writing a Liberty or
       summary, stops with one line naming the path.
     - tests/test_cli.py::test_place_under_a_regular_file_stops_before_any_job, test_lib_dir_that_is_a_regular_file
       and test_liberty_that_cannot_be_written.
   * - W6. An exception in ``run_all``'s progress callback surfaced only after every job had run.
     - low
     - The jobs not yet started are cancelled and the exception is raised at once.
     - tests/test_pool.py::test_failing_progress_stops_a_given_executor and
       test_failing_progress_stops_an_executor_of_its_own (counted jobs, not wall time).
   * - W7. ``trimmed_library`` skipped a section that lacks a device, so a corner whose section lacked one
       failed later as ngspice's "section not found".
     - medium
     - ``ixcor char`` names the sections its corners use, and a named section that is missing or lacks a
       device fails in one line. The trimmed files for the kit's tt, ss and ff sections are byte for byte
       as before, so the cache keys did not move.
     - tests/test_trim.py::test_used_section_without_a_device, test_used_section_that_is_missing,
       test_used_sections_leave_the_library_as_it_was, and
       tests/test_cli.py::test_corner_section_without_a_device_stops_before_any_job.
   * - W8. ``ixcor corners`` took its groups from configs/cells.toml only, so a register extracted there
       and not in the sign-off configuration (or the other way round) showed only as a count mismatch.
     - medium
     - ``--signoff`` names the sign-off configuration, whose ``[[cell]] extracted`` entries (through its
       includes) must name the same cells, or the command stops before it writes anything.
     - tests/test_report.py::test_a_register_extracted_in_one_and_not_the_other_fails,
       test_every_cell_in_one_and_not_the_other_is_named, test_a_garbled_signoff_configuration_fails,
       test_a_missing_include_fails and test_the_projects_signoff_configurations_agree_with_cells_toml.
   * - W9. With dfrtp_2 written at both new sample corners, the sample stage took 742 s on two cores
       against its 6 minutes. A bench of eight copies steps every copy at the pace of its fastest output:
       per load it cost 1.4 to 2.1 times a bench of two in ha_1 and xor2_1, and 1.6 to 1.9 times one copy in
       dfrtp_2.
     - medium
     - A bench now holds at most 30 of the cell's transistors (eight copies of inv_1, two of ha_1, one of a
       register), which cut the stage to 434 s and 410 s in the CI runs of 6fc71dd and 80c7fb3
       (reports/benchmark.md). That is still over 6 minutes,
       and the row ``ixcor:budget:sample-stage`` in signoff/pending holds the miss.
     - tests/test_ladder.py::test_a_bench_holds_at_most_thirty_transistors, the runs in reports/benchmark.md
       and the CI run's printed stage times.
   * - W10. tests/test_accuracy.py holds the integration settings to 0.5% or 0.2 ps on benches of one
       copy, but inv_1 runs on eight. Its values on one and two copies move by 1.26 and 1.10 of that
       bound from its values on eight (3.4 and 1.4 ps), while xor2_1, ha_1 and dfrtp_2 move by at most 0.87.
     - low
     - None yet. The accuracy test does not bound the share of inv_1's error that comes from the bench
       width, and a tight reference of a full eight-copy row is the case to add.
     - tools/bench_width.py runs in reports/benchmark.md; no test.
   * - W11. The tests' own ngspice batch runs (tests/test_second_simulation.py, tests/test_trim.py) left
       ngspice's ``num_threads`` at its default, so each loaded BSIM4 devices on OpenMP threads on every
       core. With the tests on two workers, test_slowest_history_against_a_dc_start took 188 s and
       test_pin_capacitance_of_each_edge 107 s on two cores, against 21 s and 8 s on one thread each
       (``taskset -c 0,1 pytest -n 2 --durations=8 tests/test_second_simulation.py tests/test_trim.py``, before
       and after).
       ``ixcor char``'s sessions already set one thread.
     - medium
     - Both tests' .spiceinit ends with ``set num_threads=1``.
     - The test stage's time on two cores in the CI run of this landing.

Timed path correlation
----------------------

V1 to V4 come from one reading of the built path correlation by a fresh reviewer, given the specification,
the plan and doc/paths.rst, with runs of its own on commit 2f5e958. V5 to V10 come from the runs made while
building it and from a reading of the change before it was closed. V11 to V15 come from building hold paths and
the full-netlist deck, and from the tests written for them. V16 to V18 come from one reading of that change by a
fresh reviewer, given the specification's and the plan's sections on path correlation and doc/paths.rst, with
runs of its own on commit 4bc1b99.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - V1. The report's shipped-Liberty errors and ngspice slack come from decks of the kit's plain netlists,
       while the shipped tables were made from extracted ones. On ``_508_/CLK -> _525_/D`` the report gave
       the shipped Liberty +21.59% at tt_025C_1v80 and +39.81% at ss_n40C_1v60. The same decks with the six
       combinational cells extracted by ``ixcor extract`` gave -6.44% and +5.10%, and an ngspice slack of
       3.826 ns against OpenSTA's 4.004 ns at tt_025C_1v80, where the report gave 4.465 ns.
     - high
     - The report, the README and doc/paths.rst say which netlists the decks use and that the shipped
       errors and the slack hold the netlist difference. Decks of extracted cells with both model libraries
       now measure the shipped Liberty on the same paths (Y1 to Y9). The ngspice slack still comes from the
       plain deck.
     - tests/test_paths_report.py::test_render_holds_every_section checks the report's statement, and
       ``make flight-paths`` at 4d5ef79 gives the shipped Liberty against all three decks (reports/paths.md).
   * - V2. A side input that two-frame sensitisation holds can still glitch. In a review netlist with a
       NAND-NAND mux on a side input, the side input moved 50% to 107% of the supply, every deck check
       passed, and the last stage was timed from the glitch (35 ps with ixcor's Liberty against 57 ps to
       118 ps in ngspice). The whole path still passed the gate at -3.73% and -8.31%.
     - high
     - A side input driven in the deck that moves more than 10% of the supply after the launch edge, or a
       path net that crosses its threshold a second time, marks the deck as glitched. The path is listed
       with the glitch and another path is chosen in a further round.
     - tests/test_path_deck.py::test_side_input_that_glitches_fails (the mux case, in ngspice),
       test_side_input_move_just_inside_and_past_ten_percent, the two second-crossing cases of
       test_evaluate_refuses_a_run_that_is_not_the_assignment and
       test_evaluate_passes_a_net_whose_last_crossing_is_its_first, and
       tests/test_paths_report.py::test_a_glitched_deck_is_listed_and_not_gated.
   * - V3. Every correlated path at both corners started at acc[0] and climbed one carry chain, and no path
       crossed dfxtp_1, inv_1 or or2_1. A copy of both libraries with every delay of those three cells
       doubled passed the gate with the same lines as the clean run.
     - medium
     - The choice takes new launch registers first, each histogram counts a shared stage once, and for each
       cell of the netlist that no chosen path crosses, the worst sensitisable path through one of its
       instances is correlated too (inv_1 and or2_1 at both corners). The report names every cell of the
       netlist that still lies on no correlated path. With the same doubled libraries and the new launch
       registers alone, the gate failed on six paths launched by dfxtp_1 (+16.02% to +47.03%, ``ixcor path
       --lib-dir`` on the review's copies, on the tree committed as 2d0c849). The gate does not fail on a cell it does not cross.
     - tests/test_path_choice.py::test_new_launch_registers_first_then_the_rest and
       test_first_sensitisable_path_through_a_cell, tests/test_sta.py::test_select_through_one_cell,
       tests/test_paths_report.py::test_a_stage_that_two_paths_share_is_counted_once,
       test_a_path_chosen_for_a_cell_is_named_and_counted_apart and
       test_a_cell_of_the_netlist_that_no_path_crosses_is_named.
   * - V4. doc/paths.rst and the README named reports/paths.md, which did not exist.
     - low
     - reports/paths.md is committed from a named ``make paths`` run.
     - reports/paths.md.
   * - V5. Without a product register, the multiplier reconverges on every adder bit. Of the 387 setup
       paths that OpenSTA listed at tt_025C_1v80 (25 an endpoint), 35 could be sensitised, all into acc[0] to
       acc[3], so no correlated path could be longer than nine stages.
     - high
     - designs/mac.v registers the product. The worst paths run through the multiplier and are listed as
       unsensitisable, and the adder's paths are correlated.
     - tests/test_sensitise.py::test_side_input_that_follows_the_launch, and the unsensitisable paths in
       reports/paths.md.
   * - V6. With only the held registers set by ``.ic``, the launch register's first clock edge could move the
       path, and at ss_n40C_1v60 three decks were still settling at the launch edge (net ``_6_`` at 1.41 V, in
       an ``ixcor path`` run on the tree before 2f5e958).
     - medium
     - The launch register also starts at its value before the launch by ``.ic``, so the first edge stored
       that value again and moved no path net. That first edge was then dropped, and the launch register is
       clocked once (doc/paths.rst).
     - tests/test_path_deck.py::test_deck_holds_the_cone_and_the_loads, and the rail check on every path net
       at the launch edge (test_evaluate_refuses_a_run_that_is_not_the_assignment).
   * - V7. OpenSTA 3.1.0's JSON report marks no rise or fall and prints four significant digits, and prints
       a slew of 0 at the launch register's CLK where the text report prints the clock transition.
     - medium
     - Every figure is taken from the text report with six decimals, and each is checked against the JSON
       to the digits each prints.
     - tests/test_sta.py::test_arrival_agrees_to_the_printed_digits, test_slack_agrees_to_the_printed_digits,
       test_pin_mismatch_fails and test_load_mismatch_fails.
   * - V8. The whole-path error and the ngspice slack took OpenSTA's absolute times, which equal the deck's
       times from the launch clock's crossing at CLK only while the clock reaches CLK at 0 s.
     - medium
     - OpenSTA's arrivals are taken from the launch clock's arrival at CLK.
     - tests/test_paths_report.py::test_render_fails_on_missing_or_garbled_input (a path with the clock at
       30 ps has the error of the same path at 0 ps).
   * - V9. A register's D pin in a deck loads less than its Liberty capacitance. In the one-stage deck the
       inverter driving two register D pins was 12% (falling output) and 14% (rising output) faster than
       with a capacitor of their Liberty capacitance (doc/paths.rst gives the probe). With the capacitor it
       took 36.23 ps falling and 55.18 ps rising against 33.79 ps and 53.72 ps in ixcor's table (+7.2% and
       +2.7%, ``pytest -s -p no:xdist tests/test_path_deck.py`` at 16a62e6).
     - low
     - None. The one-stage test compares the table with a capacitor of the Liberty capacitance, and the
       effect stays in the whole-path figures.
     - tests/test_path_deck.py::test_one_stage_deck_against_ixcor_table.
   * - V10. The second-crossing check took the largest (or least) value of a path net from its first crossing
       on, and that value starts at the threshold itself. In the CI run of 1a6591c it called
       ``_519_/CLK -> _494_/D`` glitched at tt_025C_1v80 (net ``_215_`` "back to 0.9 V"), and with a 5 ps
       first time step in place of 4.17 ps the same deck passed. The deck at gear, reltol 1e-6 and a 0.2 ps
       step falls once, with 0.897 V after the crossing at the crossing itself (an ngspice run of the deck
       kept outside the repository).
     - medium
     - The check compares the last crossing of the edge after the launch with the first, and a later one
       marks the deck as glitched. The first time step now comes from the deck's own shortest ramp.
     - tests/test_path_deck.py::test_evaluate_refuses_a_run_that_is_not_the_assignment (a last crossing
       0.0011 ps and 20 ps after the first), test_evaluate_passes_a_net_whose_last_crossing_is_its_first, and
       the ngspice runs of the one-stage and glitch decks.
   * - V11. A path that ends at its own launch register's D (an accumulator bit through one gate back to itself,
       most of the hold paths and the setup cover path ``_497_/CLK -> _497_/D``) had no D-pin load on its last
       net, because the deck drives that pin from the launch source and counted no capacitor for it.
     - medium
     - In both decks the launch register's D net carries the pin's Liberty capacitance.
     - tests/test_full_deck.py::test_launch_register_d_net_carries_the_pin_capacitance_in_both_decks.
   * - V12. ``Correlated.spice_slack`` took the required time less the arrival for hold paths too, whose slack
       is the arrival less the required time, so every hold path's ngspice slack would have had its sign
       turned.
     - medium
     - The slack follows the path's kind.
     - tests/test_paths_report.py::test_correlated_gives_a_hold_path_its_ngspice_slack and
       test_ngspice_slack_against_a_hand_calculation.
   * - V13. 27 assertions on times in seconds used ``pytest.approx(..., rel=1e-12)``, whose absolute tolerance
       stays at its default of 1e-12, so any figure within 1 ps passed. A hold path's required time of
       -0.024817 ns passed against -0.024816 ns.
     - medium
     - Every such assertion gives ``abs=0``, and new ones give an absolute tolerance of their own.
     - tests/test_sta.py, test_path_inputs.py and test_characterise.py.
   * - V14. ``replaced_cells`` named a cell once, in the first role met, so a register outside the reduced deck
       that loads one side input and drives another that the deck ties was called a capacitor alone.
       ``deck_differences`` compared results of two paths, or of a full deck given as the reduced one.
     - low
     - A cell is named with both roles, and the differences need one path and the two kinds in order.
     - tests/test_full_deck.py::test_replaced_cells_name_both_roles_of_one_cell,
       test_deck_differences_refuse_results_given_in_the_wrong_kinds and
       test_deck_differences_refuse_results_of_two_paths.
   * - V15. A hold path through an arc with more than one side state of its sense (a21oi_1 and o21ai_0 at B1)
       is timed by OpenSTA with ixcor's one table for the arc, made from the slowest side state, and its deck
       takes the slowest side state as well. The fastest side state, which would be the hold case, is not
       measured.
     - medium
     - None yet. The deck matches what the Liberty claims, and the report states the rule. Tables for each
       side state with ``when`` would let OpenSTA take the fastest in a min analysis.
     - doc/paths.rst, Known limits.
   * - V16. The reduced deck kept every cell that loads a path net but only the cones of the path's own side
       inputs. A load cell's other input that follows the launch through a cell outside the deck was tied to a
       rail, moved, and the deck raised an error that nothing caught, which stopped ``ixcor path`` for every
       corner. On the MAC this is the hold path ``_489_/CLK -> _510_/D`` at ss_n40C_1v60 (net ``_181_`` at
       ``_403_/B1``), which ``--count 30`` reaches, 1 of the 106 sensitisable hold paths listed there.
     - medium
     - The reduced deck keeps the cone of every input of a kept load cell that the launch register reaches. A
       deck that still cannot be built stops the run, and is not replaced as a glitched deck is.
     - tests/test_full_deck.py::test_a_load_cell_whose_other_input_follows_the_launch_keeps_its_cone (setup and
       hold).
   * - V17. The report said the unsensitisable paths were in order of slack, but they were listed in the order
       the choice met them, and its first pass skips a path whose launch register is taken.
     - low
     - They are sorted by slack, worst first, with OpenSTA's order of ties.
     - tests/test_path_choice.py::test_unsensitisable_paths_are_listed_in_order_of_slack (both orders, setup
       and hold) and test_unsensitisable_paths_of_the_other_kind_are_not_listed.
   * - V18. The cover pass stopped the run where a cell of the netlist lies on no register-to-register path
       (``ixcor path`` on tests/cases/sta/add3.v, through dfrtp_2), and the progress line said that a glitched
       full deck was replaced by another path.
     - low
     - Such a cell is named in the report as found without a path. A glitched full deck is said to fail its
       path in the gate.
     - tests/test_sta.py::test_select_through_a_cell_on_no_register_path and
       tests/test_path_choice.py::test_progress_of_a_glitched_deck.

The shipped Liberty's path evidence
-----------------------------------

Y1, Y3 and Y7 come from the runs and tests made while building the evidence decks and the SDF round trip. Y2,
Y4, Y5 and Y6 come from one reading of the design by a fresh reviewer, given the specification, the plan and
the design of the change, with ngspice, OpenSTA and Magic runs of its own, and Y8 and Y9 from the helpers'
probes. Y10 to Y13 come from one reading of the built change (27bf040 to c8cb78d) by another fresh reviewer,
with runs of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - Y1. ixcor's xor2_1 and xnor2_1 gave a positive_unate and a negative_unate group between one pin pair
       with no condition, so ``write_sdf`` wrote two IOPATHs for the pair and OpenSTA's reader gave both groups
       the values of the last, with no warning and every arc annotated. The worst setup path of the datapath
       moved by -64.9 ps at tt_025C_1v80 and -124.0 ps at ss_n40C_1v60 (lib/ of cd79c01), and in a review
       design four of the eight arcs of every xor2_1 and xnor2_1 changed.
     - high
     - The two groups of such a pin pair carry ``when`` and ``sdf_cond`` from their side states
       (``arcs.conditions``). ``make lib`` at b5d7059 wrote lib/ again with the same tables and the conditions.
     - tests/test_sdf.py::test_round_trip_through_both_senses_of_an_xor2 (four edge pairs) and
       test_round_trip_fails_without_the_conditions (a copy of the Liberty without them);
       tests/test_arcs.py and tests/test_writer.py::test_conditions_are_written_together; the SDF rows of
       ``make paths`` in CI.
   * - Y2. The SDF check judged one path's arrival and the annotation count, so an SDF that read cleanly with one
       digit changed on an off-path inv_1 IOPATH (73.6 to 13.6 ps) passed, and ``(TIMESCALE 1ps)`` was read
       silently.
     - medium
     - OpenSTA writes the SDF again from the annotated design, and every value must equal the SDF written from
       the Liberty alone within 1 fs. An entry that ``write_sdf`` does not write fails to parse.
     - tests/test_sdf.py (the off-path change on tests/cases/sdf/spur.v, the time scale, a missing and an extra
       key, values 2 fs apart in both orders).
   * - Y3. The cover pass for a register that no correlated setup path launched stopped the run with "OpenSTA
       gave _520_/CLK -> _526_/D, which runs through no sky130_fd_sc_hd__dfxtp_1" (``ixcor path --count 2`` at
       ss_n40C_1v60), because a path through a register's Q has that register as its launch stage only.
     - low
     - The check takes the launch stage as one the path runs through.
     - tests/test_sta.py::test_select_through_a_launch_register.
   * - Y4. ngspice's operating point takes routes that the plan did not name: a failed dynamic gmin stepping
       followed by a converged source stepping, and a transient operating point after every stepping failed,
       which left every register away from its ``.ic`` state in a deck with a floating node.
     - medium
     - A closed list of ngspice's own notes, each copied from a run. A failed stepping followed by a converged
       one is accepted, and the transient operating point is not.
     - tests/test_stepping.py, with the captured batches of tests/cases/stepping.
   * - Y5. A hold path is judged at the slowest side state of each arc, though its hold case is the fastest.
       a21oi_1 B1 to Y rising, extracted with the original models at 60 ps and 5 fF, took 102.9, 127.2 and
       147.8 ps in its three side states at tt_025C_1v80 against the shipped table's 146.4 ps, and 76.7, 92.0
       and 105.7 ps at ff_n40C_1v95 against 77.6 ps.
     - medium
     - None yet. The report says that a hold path's stage is judged at its slowest side state and that no
       deck measures the fastest. Writing such arcs once per side state and building hold decks at the
       fastest is the plan's later step (V15), ``unbuilt:paths:hold-side-state``.
     - Not covered. In ``make flight-paths`` at 4d5ef79 no correlated hold path crosses such an arc.
   * - Y6. A cell outside an extracted deck becomes a capacitor of the shipped Liberty's pin capacitance. At
       review the extracted nand2_1 A, xnor2_1 B, a21oi_1 B1 and dfrtp_2 D drew -10.0% to +9.5% of that value at
       three corners, and the two model libraries differ from each other by up to 9%.
     - low
     - None yet. The report and doc/paths.rst name the source of the capacitors. These capacitors load only
       the nets of cells beside the path, and their effect on a path's delay was not measured.
     - Not covered.
   * - Y7. The launch register's wrong starting state failed as a net that "does not rise from rail to rail",
       and a register that flipped stopped the measurements before any check named it.
     - low
     - The launch register is checked at the launch edge and named. Where the measurements fail after a clean
       transient, the printed register values are read first.
     - tests/test_path_deck.py::test_launch_register_at_the_wrong_state_fails,
       test_evaluate_passes_a_launch_register_just_inside_its_state,
       test_launch_register_of_a_falling_q_starts_high and
       test_failed_measurements_after_a_clean_transient_name_the_launch_register.
   * - Y8. In the characterisation a dynamic gmin stepping that completed passes unseen, and 23 of the 86 path
       batches of a ``make paths`` cache used one, while the README, the Makefile and reports/extraction.md say
       that a run refuses gmin stepping.
     - low
     - None in the characterisation, whose reading of ngspice's output is unchanged. The path decks name their
       stepping. The README now says that a run refuses a stepping that failed and passes one that converged,
       and that which of the two the study's dfrtp_2 run met was not recorded. reports/extraction.md, a
       generated report, keeps its sentence until ``make study`` runs again.
     - tests/test_stepping.py::test_stepping_that_converged_after_one_that_failed_is_accepted_only_with_stepping.
   * - Y9. A deck of the original models loads its trimmed library in about 7 s of CPU, against 0.1 s for the
       combined models, because the original library's parameter files (parameters/typical.spice alone holds
       about 9000 capacitor parameters) stay whole in the trimmed copy.
     - low
     - None. It costs about 6 s a deck, 36 decks in CI.
     - ``ngspice -b`` on a deck with the trimmed library alone, 7.3 s (a probe kept outside the repository).
   * - Y10. The shipped Liberty's errors hold OpenSTA's graph-based slew merge as well as the kit's tables. On
       ``_508_/CLK -> _525_/D`` at tt_025C_1v80 the arrival with the shipped Liberty went from 2.5948 ns to
       2.5519 ns (-1.65%) when each path pin took the slew of the arc the path uses
       (``set_assigned_transition``), since o21ai_0 Y falling carries 0.0950 ns of merged slew where its own
       arc gives 0.0712 ns.
     - medium
     - The report says that these errors hold the graph-based timing too. Path-based timing is
       ``unbuilt:paths:path-based``, the plan's next step.
     - Not covered until that is built.
   * - Y11. ``ixcor path`` took netlists extracted with resistance (``ixcor extract --resistance``), and the
       report still said "capacitance only". With RC netlists of nand2_1 and xor2_1 the extracted-original
       error of ``_413_/CLK -> _443_/D`` moved from -0.21% to -2.91%.
     - medium
     - ``ixcor path`` refuses a netlist with resistors or not written as capacitance only. The characterisation
       still takes RC netlists, which the extraction study needs.
     - tests/test_extract.py::test_a_path_cell_extracted_with_resistance_fails_for_the_path_decks.
   * - Y12. The progress line of an extracted deck that gave no figure said "glitched, another path takes its
       place", with no reason, and numbered the late decks by their place in the batch ("path 10" at a corner
       of two paths).
     - low
     - Such a line says that the deck gave no figure, which fails the command, with the reason, and the late
       decks are numbered by the path's place among its corner's paths of its kind.
     - tests/test_path_choice.py::test_progress_of_an_extracted_deck_that_gave_no_figure.
   * - Y13. doc/paths.rst said that the original models need gmin stepping in some decks, while the report
       shows dynamic gmin stepping in 12 of the 36 reduced decks of the gate at the sample corners too.
     - low
     - doc/paths.rst gives the counts of each deck kind from reports/paths.md and says that the gate's decks
       now accept a failed stepping followed by one that converged.
     - reports/paths.md (the stepping column).

