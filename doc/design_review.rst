==============================
ebbcurrent design review table
==============================

1 Method
========

The plan was reviewed once before any design work. Each later change to it was reviewed once by a reviewer who saw only the requirements and the change. The rules for the parts not built yet (the cases of section 4, reviewed with section 3) and the margin past the rails (section 6) were reviewed before they were built. The Release 1 spine (section 3) and the fits, playback, ring and taper (section 5) were reviewed after they were built, and the fixes of those reviews were made afterwards. A finding is kept here with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering part is not built yet, the row of ``signoff/pending`` that holds it is named.

2 Review of the plan
====================

The findings of the review of the plan are listed below, numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Charge tables held intrinsic charge only
     - BSIM4 qg on nfet_01v8 W 0.42 at Vds = 0 swings 0.763 fF/um while the gate draws 1.256 fF/um, and qd does not move with the gate off
     - serious
     - Terminal charge from quasi-static ramps of the gate and drain sources in the sweep deck, less the DC current of the same deck
     - ``tests/test_devices.py::test_stored_charge_swing_matches_transient_integral`` (n and p, gate swing, gate-off and gate-on drain swing); spec rows ``fits_cg_hand_ratio_n`` and ``fits_cg_hand_ratio_p`` (0.961 and 0.972)
   * - 2
     - Writer faults never reached the Liberty read by the benches
     - Sign-off plants a patch in a copy that keeps the Liberty already built
     - serious
     - Each writer fault names build = "make lib"
     - ``[[fault]] ccs_sign_flipped`` (fails ``spec:ccs_rebuilt_worst_of_bound``) and ``[[fault]] receiver_halves_exchanged`` (fails ``spec:receiver_large_pins_worst_ff``), each with build = "make lib"
   * - 3
     - The n and p swap fault crashed
     - A swapped lookup asks for tables that do not exist
     - serious
     - The patch exchanges the arrays of the two W 0.42 tables after loading and keeps their records
     - ``[[fault]] np_tables_swapped``, caught by ``spec:playback_ids_worst_pct`` at 1671.22%; ``tests/test_faults.py`` keeps the patch applicable
   * - 4
     - Release 1 named a Liberty that does not exist
     - Sign-off's model checks stop with no lib in any corner
     - serious
     - ``models.no_liberty`` with its reason, and no lib named
     - ``signoff run signoff/ebbcurrent.toml`` in ``make test``
   * - 5
     - The cache key took no ngspice version
     - The first line of ``ngspice --version`` is the same for every build
     - serious
     - The key takes the ``ngspice-NN`` match and raises when there is none
     - ``tests/test_spice.py`` (real banner, stubbed banner of another version, banner with no version)
   * - 6
     - Own runs ran at 27 C
     - A deck with only the .lib line runs at 27 C
     - minor
     - The own header carries ``.temp`` of the corner
     - ``tests/test_spice.py`` (rendered header holds ``.temp 25``)
   * - 7
     - Yosys could not map with the release cells
     - ABC finds no NAND2 or AND2 in the six cells
     - serious
     - nand2_1 joins the library; fa_1 is instantiated and marked dont_use
     - the synth bench of ``signoff run signoff/ebbcurrent.toml`` in ``bash .ci/run`` on a clean clone of commit 1a70cd0 (four designs mapped onto the CI sample with nand2_1 in use) and of ``make full`` at commit 765012c (all five, adder8_fa to eight fa_1, ``synth.mapped_designs`` 5); ``tests/test_synth.py::test_abc_never_chooses_the_hand_cell`` and ``::test_every_design_maps``
   * - 8
     - First-order limits could not be met on a clean build
     - The 11-stage ring has tau_p 29.2 ps against an estimate of 8.3 to 13 ps
     - serious
     - Full terminal charge; ring error printed as a stretch row; ring checked against one loaded stage; step rows at 25% and 35% per edge
     - spec rows ``ring_tau_error_pct`` (stretch), ``ring_stage_check_pct``, ``fits_de_step_worst_pct`` and ``fits_avg_step_worst_pct``
   * - 9
     - CI budget was short by half
     - 39 arc states with a midpoint pass and about 70 sign-off decks
     - serious
     - Centre midpoints only and a budget from measured costs
     - CI time printed by ``.ci/run`` for each step; the Release 3 share stays open in ``plan:release3:budget``
   * - 10
     - A fixed 20 ps time step missed the arc bound
     - fa_1 A to SUM at 10 ps and 0.5 fF gives 26.1 ps of slew at 20 ps against 18.0 ps
     - serious
     - The maximum step is one twentieth of the shorter of the input ramp and the expected output transition
     - ``tests/test_step.py::test_step_rule_matches_a_quarter_step`` on that point (rule 17.97 ps, quarter step 17.95 ps, fixed 20 ps 26.12 ps)
   * - 11
     - The committed Liberty was the whole library
     - 39 arc states with current vectors come to 2 to 5 MB
     - serious
     - Only a clkinv_8 sample is committed and held by ``[[rebuilt]]``
     - ``plan:liberty:writer``
   * - 12
     - The receiver pin count was wrong
     - The six cells have 15 input pins
     - minor
     - With nand2_1 the count is 17
     - none needed

3 Review of the Release 1 spine and the second set of cases
===========================================================

The changes reviewed were the charge extraction, the pfet orientation, the DC playback, the playback bench, the pending-list rule and the rules proposed for the cases of the second review of the plan. The reviewer ran ngspice and sign-off on cases of its own. Its findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pending-list check could be passed by a wildcard row
     - A row ``ebbcurrent:spec:*`` left a failing gate row open, and sign-off ended OPEN with exit 0, because the check read only the keys of ``signoff/pending``
     - serious
     - ``make test`` also reads sign-off's ``report.json`` and fails on any open item that is a spec row with a gate figure or an item of the arcs or reference checks; a gate name inside a longer key field is caught too
     - ``tests/test_pending.py`` (gate row named unlike its figure, arcs and reference items, a missing or garbled report)
   * - 2
     - ss and ff rows added now would break Release 1
     - With ss and ff corners the playback bench runs at corners with no tables and the gate fails
     - serious
     - No corner is added before its tables; the Release 3 corners stand under own keys
     - ``plan:release3:corners``
   * - 3
     - The table check fails on extracted netlists
     - With ``parasitics = "c"`` the bench netlist holds 63 distinct parameter texts, and the gate-off drain charge with ``ad``/``as`` given is 0.717 fF/um against 0.396 fF/um
     - serious (Release 3)
     - Tables for extracted netlists will be keyed by model and the full parameter text, one deck for each distinct text
     - ``plan:release3:extracted``
   * - 4
     - The proposed ss and ff budget does not fit 60 minutes
     - 17 minutes remain after Release 2; cells, sweeps and benches at two corners need at least 23
     - serious
     - Left open: the sample of cells will be cut until the total fits, and rows that do not vary with the corner get ``corners = ["tt"]``
     - ``plan:release3:budget``
   * - 5
     - One state per pair would leave fa_1 incomplete at ss and ff
     - A to SUM kept as positive_unate with ``!B&!CIN`` has no arc from a rising A to a falling SUM
     - serious
     - Dropped: every state of a cell is kept at every corner, and the sample shrinks by cells instead
     - ``plan:release3:budget``
   * - 6
     - The proposed wire bounds cannot be met as the lecture defines them
     - A ladder estimate of 0.69 tau_DN misses ngspice by 7 to 9%; 0.69 Elmore on a near sink of a skewed tree is 108% high
     - minor (Release 4)
     - No limit is set for the wire estimates until the estimates and the trees are defined; the bound will come from the known error, as for the step rows
     - ``plan:release4:wire-estimates``
   * - 7
     - Nothing checked the DC subtraction of the charge
     - An off-by-one Vgs row gives a Qd error of 0.266 fC at Vgs = VDD, which the gate-off swing and the DC playback do not see
     - minor
     - A gate-on drain swing from a separate transient, ramped down and up so that the DC current cancels, and a bound of 2% on ``charge_path_error``
     - ``tests/test_devices.py::test_stored_charge_swing_matches_transient_integral`` (gate-on swing 0.40406 fC stored against 0.40385 fC on nfet W 0.42)
   * - 8
     - The grid was fixed to 1.8 V in the text
     - 73 points hold only at 1.8 V; at 1.95 V a 25 mV grid needs 79
     - minor
     - The grid runs from 0 to the corner's VDD, and the bench refuses a ``SIGNOFF_VDD`` or ``SIGNOFF_TEMP`` that differs from the corner's
     - ``tests/test_devices.py::test_grid_follows_the_corner_supply``

4 Cases of the second review of the plan
========================================

The four cases were read from the plan and the specification. Each is entered below with its outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 30 20 46

   * - No
     - Case
     - Outcome
     - Rule and place
   * - 1
     - Releases 3 and 4 have no rows
     - not built yet
     - Rows for extracted netlists (kit median at most 10%), ss and ff corners, ECSM playback (at most 1 of max(5%, 2 ps)), SPEF read-back, wire estimates and timed paths with wires (at most 10%) stand in ``signoff/pending``. ECSM playback and timed paths with wires are accuracy gates, so their figures are in the gate rule of ``make test``.
   * - 2
     - A CCS waveform that never crosses its threshold can pass
     - built
     - A missing crossing gets a ratio of 1000 whatever the sign or size of the simulated delay (``tests/test_ccs.py::test_never_crossing_scores_1000`` at 1.5 ps and -30 ps). The reviewer's reasoning agrees that the old rule passes the 1.5 ps case at 0.75.
   * - 3
     - Timed paths compare OpenSTA's worst state with an arbitrary state
     - built
     - One sensitising primary-input vector a path, applied with ``set_case_analysis`` in OpenSTA and as DC levels in ngspice; a false path is printed and replaced by the next, and the check fails when too few true paths remain (``ebbcurrent.paths``; ``tests/test_paths.py::test_case_without_its_side_inputs_fails``, ``::test_false_path_has_no_vector``, ``::test_reconvergent_edge_is_not_the_path``; the paths bench and its gate row ``paths_worst_pct``).
   * - 4
     - The ss and ff sample takes CI past 60 minutes
     - still open (and listed)
     - The arithmetic holds: 46 states at two corners add about 19 minutes to 43. A first fix (fewer fa_1 states) was found to leave fa_1 incomplete, so it was dropped; the sample will shrink by cells and the total will be stated with the repeated grid passes, sweeps and benches (``plan:release3:budget``).

5 Review of the fits, playback, ring and taper as built
=======================================================

The choices made where the plan is silent (pairings of test inverters, the charge sources of the table inverter, the ring and chain set-ups, the fault builds and the cost figures) were reviewed once more after they were built. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The published R_eff, Cg and Cd reached no gate
     - Doubling R_eff left the scaling spread, the step figures and the hand ratios unchanged; the step estimate was its own integral over the tables
     - serious
     - The step estimate is 0.69 R_eff (Cload + Cd W of both devices) from the published values; the published Cg and Cd per um are held to a separate transient
     - ``[[fault]] r_eff_doubled`` (fails ``spec:fits_de_step_worst_pct``); ``tests/test_devices.py::test_stored_charge_swing_matches_transient_integral``
   * - 2
     - Gate charge never reached the transient playback
     - With an ideal input ramp, adding 1.7 fF at the gate moved a delay by 0.001 ps; behind a clkinv_1 it moved by 17.9 ps
     - serious
     - Each table and transistor inverter is driven through its own kit clkinv_1, delays are taken from the ramp, and the charge drawn by each gate edge is compared as well (``playback.gate_charge_worst_of_bound``, 5% of the transistor's charge)
     - ``tests/test_playback.py``: the gate charge doubled fails both bounds; the gate charge without its Vds offsets fails the charge bound, while the delay bound alone stayed at 0.15 for it
   * - 3
     - The cache key could leave out the table files
     - A swapped table with unchanged deck text would be a cache hit
     - serious
     - Already handled: every file placed beside a deck is a job input whose digest enters the key
     - ``tests/test_spice.py`` (a changed input file changes the key); the swap fault was caught at 1671.22%
   * - 4
     - ``rusage time`` restarts at ``reset``
     - A deck that resets between points stores only the time since the last reset
     - minor
     - No deck resets; each ends with ``rusage time`` and alters sources between transients instead
     - none; a deck that resets would need a time printed before each reset
   * - 5
     - The peak memory was that of one process
     - RUSAGE_CHILDREN gave 80 MB where the process tree peaked at 329 MB
     - minor
     - ``make bench`` samples the resident memory of the whole process tree every 0.1 s
     - the cold row of ``make bench``
   * - 6
     - The ratio of a warm run had no meaning
     - No deck is simulated, so the ideal time is zero
     - minor
     - The ratio is taken over the decks simulated in that run and printed as n/a when there are none
     - the warm row of ``make bench``

6 Review of the measured margin past the rails
==============================================

With the clkinv_1 drivers in place, ngspice stopped with a time step too small at the first input edge after a settled state, because a settled output sat exactly on the edge of the table grid, where table2D holds its edge value. The change proposed to sweep every device 0.2 V past each rail, drop the source-drain-exchanged current source, cover the margin in the DC playback and print any excursion past the grid. It was reviewed before it was built. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A margin of 0.2 V is smaller than the playback's own excursions
     - At a 10 ps input the transistor reference's gate node reached 2.33 V and -0.43 V, and a table run with a 0.2 V margin ran away and stopped
     - serious
     - The margin was set to 0.4 V from the excursions measured in the playback's own set-up (the fastest slew is 17 ps; the transistor gate nodes stayed within -0.19 V and 2.074 V), with headroom; it is to be derived again at each new corner
     - finding 2, which fails any point that leaves the grid; ``plan:release3:corners``
   * - 2
     - An excursion past the grid was only printed
     - At 10 ps and 2 fF a node 0.205 V past the edge moved a delay by 2% and the figure still passed
     - serious
     - The maximum and minimum of every table gate and output node are measured at every point, and a point that leaves the grid gets a ratio of 1000 with the node, its extreme and the grid limits
     - ``tests/test_verify.py::test_node_off_the_grid_in_either_direction``
   * - 3
     - The rail-to-rail part was not exactly the old grid
     - ``np.arange`` from -0.2 V gives -5.55e-17 for zero and loses the Vgs = 0 row when selected by value
     - minor
     - Both axes are k x step for whole k, the rails are chosen by index and stored in the record
     - ``tests/test_devices.py::test_rail_to_rail_part_follows_the_corner_supply`` at 25 and 12.5 mV for 1.60, 1.80 and 1.95 V

The reviewer also measured that the DC half-step error in the margin band is about one point above the error inside the rails. With the 0.4 V margin the worst DC point moved into the band (4.25% on nfet_01v8 W 0.42 at Vgs 0.3375 V, Vds -0.3375 V), against 3.01% inside the rails.

7 Review of the Release 2 plan
==============================

The Release 2 part of the plan was reviewed once before its design work, by a reviewer who was given only the requirements, the plan and sign-off's manual. The findings, numbered as in that review, and the test or run that covers each are listed below. Steps 2.1 and 2.2 build the NLDM and CCS paths. Mapping comes with step 2.4, so findings 14 and 17 are covered there, and until then the row of ``signoff/pending`` that holds them is named.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The CCS rebuild interpolated current at a fixed voltage
     - clkinv_8, A rising, slew 1.075 ns and 1.19 fF: direct 3.00 ps, rebuild -17.75 ps
     - serious
     - Time per volt and the start time are interpolated, the current into the target load is C over that, and a rebuild miss also triggers refinement
     - ``spec:ccs_rebuilt_worst_of_bound`` (the ccs bench at every centre of every arc state and both edges, 0.433 of the bound); ``tests/test_ccs.py::test_time_per_volt_passes_between_the_slowest_slews`` and ``::test_current_at_fixed_voltage_fails_the_same_point`` on vectors committed in ``tests/cases/ccs_clkinv8.json`` (rebuild 1.33 ps against 3.04 ps direct, 0.85 of the bound; current at a fixed voltage -15.39 ps, 9.2 of it); ``::test_never_crossing_scores_1000``; ``::test_rebuild_at_each_index_point_returns_its_run``; the rebuild at each centre also enters refinement (``characterise.centre_misses``)
   * - 14
     - Yosys could not map with the eight planned cells
     - ABC's genlib reader cannot detect the buffer gate, and the default script warns that the network is combinational
     - serious
     - buf_1 joins the library and the tables; ABC runs an explicit combinational script
     - buf_1 is in the inventory (``tests/test_netlist.py::test_kit_inventory``: nfet 0.52 um and pfet 0.79 um) and in the written library; the synth bench in ``bash .ci/run`` on a clean clone of commit 1a70cd0 and the synth and paths benches of ``make full`` at commit 765012c, with no warning or error line in any Yosys or ABC log (``synth.check_log``; ``tests/test_synth.py::test_warning_or_error_line_fails`` holds the buffer and combinational warnings); ``::test_missing_buffer_fails_before_yosys`` on a copy of a Liberty without fa_1 and buf_1
   * - 15
     - The CI budget left out model loading and repeat passes
     - 39 decks a pass at 5.2 s of loading, benches of 56 decks and a repeat pass on fa_1 came to 56 to 62 minutes
     - serious
     - Centres run in the grid's own deck, a cell's states share one deck split only by the quarter rule, and each step prints its time
     - ``tests/test_characterise.py::test_split_by_quarter`` and ``::test_dispatch_longest_first``; the centres are points of the same batch in ``characterise.run_pass``; CI's step times printed by ``.ci/run``
   * - 16
     - The CCS charge reference differed between sections, and the receiver rows were not gates
     - Ten points spaced evenly in voltage integrate to +3.7% against the spanned swing
     - moderate
     - One reference, C_index (V_last - V_first) with its sign; both receiver rows are gates in the gate rule of ``make test``
     - ``spec:ccs_charge_worst_pct`` (0.9998% against 2%) and ``tests/test_ccs.py::test_vector_charge`` (a factor of 2 and a flipped sign give 100% and 200%); vector points placed by ``characterise.ccs_vector``; ``spec:receiver_small_pins_worst_ff`` and ``spec:receiver_large_pins_worst_ff`` in the gate rule (``tests/test_pending.py::test_report_open_receiver_and_rebuild_rows_are_found``)
   * - 17
     - Excluding a cell broke mapping and timed paths
     - With fa_1 excluded Yosys stops on the designs that instantiate it; with clkinv_8 excluded ABC fails
     - serious
     - Designs and paths use only the cells that the written Liberty holds; an excluded inverter, NAND2 or buffer fails the mapping check with that reason
     - no cell is left out today, so the synth and paths benches of ``make full`` at commit 765012c map and time all five designs, and the CI sample names adder8_fa as outside its cells; ``tests/test_synth.py::test_missing_buffer_fails_before_yosys``, ``::test_excluded_cell_is_never_used``, ``::test_design_of_a_listed_cell_is_left_out``, ``::test_design_of_an_unlisted_missing_cell_fails``, ``::test_design_of_a_cell_outside_the_configuration_is_named`` and ``::test_left_out_design_needs_its_pending_row``; the writer's exclusion list (``tests/test_liberty.py::test_dropped_state_is_not_written``, ``tests/test_stages.py``)

8 Review of the cells left out of CI
====================================

With all eight cells the library took about 73 minutes from an empty cache on two workers, and fa_1 alone about 5300 s of ngspice analysis, while fa_1 still missed half the allowance after three passes (0.516) and so is excluded by the rule of refinement. The change proposed that ``make run`` measure every cell, that CI leave unsimulated the cells that ``signoff/excluded.toml`` leaves out, and that nothing else move out of CI. It was reviewed before it was built, by a reviewer who saw only the requirements, the measured facts and the change. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A seven-cell ``[library]`` list fails on fa_1's pending row
     - Sign-off reports ``CELL/tt/present`` only for the cells that ``[library]`` lists, so with seven it ends FAIL on a row under which nothing fails, and without the row fa_1 stands on no list
     - serious
     - ``[library]`` keeps all eight cells and only the written Liberty leaves fa_1 out, so sign-off ends OPEN on fa_1's row
     - CI's sign-off log (``OPEN liberty`` with ``ebbcurrent:liberty:sky130_fd_sc_hd__fa_1/tt/present``)
   * - 2
     - The writer faults would rebuild fa_1 from nothing
     - ``make lib`` in sign-off's copy, whose cache holds seven cells, would characterise all eight and pass the build time-out
     - serious
     - ``make lib`` and CI's ``make test`` pass ``--skip-excluded``, so a fault build writes CI's cells from the copied cache
     - the faults check in CI, whose two writer faults rebuild in minutes
   * - 3
     - CI stopped checking the exclusion list
     - fa_1 misses by 0.04 ps, so an edit to the CCS placement can make it pass or break it unseen, and a wrong entry would let CI skip any cell
     - serious
     - Each entry holds the digest of the measuring sources, simulator, models and kit files that ``python -m ebbcurrent lib`` over every cell prints; a run that skips listed cells fails before it simulates when the digest differs, and the run over every cell fails until the entries are renewed
     - ``tests/test_stages.py::test_stale_entry_fails_and_a_current_one_passes`` and ``::test_digest_follows_the_measuring_sources``
   * - 4
     - The seven-cell budget was not shown on two cores
     - Sign-off runs its benches as many at a time as the machine has cores, so a time measured on eight cores says little of CI's two
     - moderate
     - The CI time is measured with ``taskset -c 0,1 bash .ci/run`` and stated step by step in the datasheet
     - the datasheet's run cost section
   * - 5
     - Arc exclusions did not work
     - A cell whose only miss was a listed arc still counted as failed, and an arc entry on a passing state was dropped unchecked
     - moderate
     - Misses are judged by state, a listed state must miss, and a cell whose misses all lie in listed states is written without them
     - ``tests/test_stages.py::test_a_missing_arc_is_dropped_and_the_cell_written`` and ``::test_a_listed_arc_that_passes_or_does_not_exist_fails``
   * - 6
     - Some records were stale
     - ``plan:ccs:index-points`` named nor3_1 alone, ``plan:mapping:yosys`` still marked fa_1 dont_use, and the two copies of fa_1's error were unrelated
     - minor
     - Both rows renewed, and a test holds each excluded cell to a pending row with the same error
     - ``tests/test_stages.py::test_each_left_out_cell_stands_in_pending_with_its_error``

The reviewer also found these cases sound: mapping keeps its inverter, NAND2 and buffer; the clkinv_8 sample is the same with seven or eight cells; fa_1's row passes the gate rule; the ccs and receiver gates still cover every written cell; and fa_1's 0.516 is a refinement miss under the accuracy bound of 1, so excluding it hides no gate failure.

9 Review of the pin capacitance for delay
=========================================

The paths bench missed its bound of 10% at 11.16% (compare4, a[1] rising to eq, OpenSTA 255.3 ps against ngspice 229.67 ps, from ``signoff sim signoff/ebbcurrent.toml paths --corner tt`` on the build of ``python -m ebbcurrent run --corner tt --skip-excluded``). A direct ngspice run of the first stage placed the error in the load. xnor2_1 into a linear 19.98 fF (the written pin capacitance of clkinv_8 A and nand2_1 B) gives 162.69 ps, as its table does, but into the real pins it gives 134.5 ps, because clkinv_8 A draws 12.7 to 13.2 fF over the first half of a falling swing and 16.5 to 22.7 fF over the second. OpenSTA 3.1.0 reads the receiver_capacitance groups, but none of its delay calculators uses them without parasitics, and all five gave 255.3 ps on that path.

The change proposed to write rise_capacitance and fall_capacitance as receiver_capacitance1 of the edge at the slowest slew, to keep capacitance as the whole charge, to set sign-off's ``[models] differs`` for capacitance (clkinv_8 A fall, 13.24 fF against 17.96 fF, is past its factor of 1.35) and to add a bench of a driver into the real pin against a capacitor. With it the paths bench measured 6.83%, and 6.49% with the middle slew. Four variants had then been timed on the same paths (11.16%, 16.15% with inv_1 added, 6.49% and 6.83%). The change was reviewed before any of it was built, by a reviewer who saw only the requirements, the measured facts and the change, and who ran ngspice and OpenSTA on cases of its own. Those runs are not kept in the project. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The error moves from the driver's delay to its transition and the next stage
     - On compare4 a[1] to eq with C1, the xnor2_1 delay is within 0.5% but its transition is 29% fast (121.0 ps against 171.5 ps), so clkinv_8 and nor3_1 come out 11% and 12% optimistic; OpenSTA is faster than ngspice on 9 of 24 arrivals against 5 with the whole charge
     - serious
     - Not built, because one scalar pin capacitance cannot hold both the 50% delay and the transition into a nonlinear receiver
     - nothing, as it was not built
   * - 2
     - The slowest slew is a new choice for C1
     - The whole charge is the same at every slew and load (clkinv_8 A 17.98 fF), but C1 rise at the slowest slew is 1.07 to 1.18 times its value near 100 ps, so the written rise values were 6% to 24% above the capacitor that gives the same delay (buf_1 A worst)
     - serious
     - Not built
     - nothing, as it was not built
   * - 3
     - The definition was chosen on the gate's own paths
     - Four variants were timed on the same 24 arrivals and the passing one proposed, and the two libraries report different path sets
     - serious
     - Not built; the paths gate keeps its designs, vectors and bound
     - this section
   * - 4
     - The stand-in bench is either tuned or too loose
     - With clkinv_1 driving, a writer with the edges exchanged errs less than the proposed writer on three of four rising pins, and the worst error that C1 can meet (24.4% in capacitance) is wider than the smallest gap between rise and fall on one pin (21.7%)
     - serious
     - Not built
     - nothing, as it was not built
   * - 5
     - ``differs`` drops more than the one miss
     - The key stops sign-off comparing every pin's capacitance, the unchanged whole charge included, to clear clkinv_8 A fall at 1.357 against 1.35
     - moderate
     - Not built; sign-off keeps comparing every pin
     - sign-off's arcs check in CI
   * - 6
     - The writer's capacitance is the mean of rise and fall
     - Built on ``InputPin.capacitance``, capacitance would have become 16.48 fF for clkinv_8 A instead of 17.98 fF
     - moderate
     - Not built
     - nothing, as it was not built
   * - 7
     - Power and limit checks would read a third value
     - OpenSTA takes the larger edge, so switching power on compare4 rose 4.6% (16.785 to 17.556 uW), and clkinv_8 A would read 17.98, 19.72 or 13.24 fF by tool
     - moderate
     - Not built
     - nothing, as it was not built
   * - 8
     - A bench and a writer that both exchange edges pass together
     - The planted writer fault alone does not show that the bench maps edges correctly
     - moderate
     - Not built
     - nothing, as it was not built
   * - 9
     - The facts given misstated the rise change
     - Rise C1 runs from 0.9% below to 13.4% above the whole charge, larger on 13 of 15 pins, where the facts said 12% below to 1% above
     - minor
     - Corrected here
     - this section

The reviewer found these cases sound: its own runs reproduce the diagnosis (134.43 ps into the real pins, 229.54 ps for the sub-circuit against 229.67 ps in the design), C1 is the right delay equivalent for falling pins (within 1.3% to 3.9% on four pins and two drivers), the written C1 values match direct runs, and OpenSTA uses the value of the edge. The change was withdrawn, and rise_capacitance, fall_capacitance and capacitance stay the whole input charge of the edge as the plan defines them. The paths bench stays missed at 11.16%, which fails CI, until the timing of a nonlinear receiver is solved. A delay calculator that uses the receiver_capacitance groups would be the usual route, and OpenSTA 3.1.0 has none.

10 Review of the held side inputs of the timed paths
====================================================

The vector search of the paths bench is static. Each side input of a cell on the path must end where it started, but on 6 of the 12 compared paths a side net lies in the start's fan-out and could move in ngspice while OpenSTA holds it by its case analysis. A scratch run on the last paths bench, not kept in the project, saved every side input of every cell on the compared paths in the same transients. No side input crossed 50% of VDD, none ended at another level, and the largest move from its level was 129.2 mV (7.18% of VDD). Driving every side pin from an ideal source at its level changed the arrivals by at most 3.58 ps (0.76%) and left compare4 a[1] rise to eq unchanged.

The change proposed that the paths deck save every side input of every cell on each compared path that a cell drives, measure its extreme over the transient, fail the bench when one passes 50% of VDD away from its level, and print the largest move. It was reviewed before it was built, by a reviewer who saw only the requirements, the measured facts and the change, and who reran the adder8 and mux4x4 decks with the extra measurements. The findings and what was done with each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A two-sided excursion counts the overshoot past the rail
     - mux4x4 net _04_, held at 0 V on sel[0] rise to y[0], went to -50.1 mV and only up to +9.0 mV, and on adder8 the overshoot reached 99.5 mV against a move toward the other rail of at most 69.1 mV
     - moderate
     - A net held at 0 is measured by its maximum and one held at 1 by VDD less its minimum, and exactly 50% fails
     - ``tests/test_paths.py::test_overshoot_past_the_rail_is_no_move`` and ``::test_side_move_just_under_and_at_half_of_vdd``
   * - 2
     - A window of the whole run fails on late glitches, and a window past the run passes silently
     - Two thirds of each transient lie after the end's crossing, and ``meas tran ... max ... from=1 to=2`` on a run that stops at 0.817 ns returned 0 with no error
     - moderate
     - The extreme is measured from the start's 50% crossing to the end's, both measured in the same transient, and an empty window fails
     - ``::test_side_input_measured_between_the_crossings`` (the window equals the arrival on a kit clkinv_8 and nand2_1) and ``::test_missing_side_measurement_or_empty_window_fails``
   * - 3
     - The 50% line proves only that the case analysis held as logic
     - A side input at 40% of VDD can slow a gate without crossing, and the check passes it
     - moderate
     - The check is named for what it proves. The comparison with the side pins driven by ideal sources, which bounds the effect on the arrival, is not built, because it would about double the paths bench in CI
     - this section
   * - 4
     - Replacing a path after its run would let the simulator choose the compared paths
     - Dropping compare4 a[1] rise to eq (11.16%) would pass the gate
     - moderate
     - The bench fails and says that no path is put in its place. Only a path with no static vector is replaced by the next
     - ``::test_side_move_just_under_and_at_half_of_vdd``
   * - 5
     - A missing measurement is caught only through the project's reader
     - A measurement of a net that is not saved writes its name with no value
     - minor
     - The side values are written to ``sides.dat``, a listed output of the run, and read by ``verify.read_named_values``. Each net's level comes from the vector through ``paths.evaluate``, and side inputs on primary inputs, which ideal sources hold, are left out
     - ``::test_missing_side_measurement_or_empty_window_fails`` and ``::test_watched_sides_are_the_driven_side_nets_at_their_levels``
   * - 6
     - The cost in CI is small
     - adder8 took 197.48 s against 196.85 s and 624 MB against 623 MB with its side inputs saved and measured
     - minor
     - None needed
     - the paths bench of ``signoff run signoff/ebbcurrent.toml``

11 Review of the Release 2 repair
=================================

Step 2.4 could not land, because the timed-path gate missed at 11.16% through the pin capacitance of clkinv_8, and CI took 3482 s and 4131 s on two cores. The revision wrote the charge up to the delay threshold as the pin capacitance, moved CI to a fixed sample of four cells with a record of the whole library outside CI, and refined each arc state on its own grid. It was reviewed once before its design work, by one reviewer who was given only the requirements, the plan, sign-off's manual and the measured facts. The findings, numbered as in that review, and the test or run that covers each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - Per-state indices crash ABC
     - clkinv_8 with its own 8-point index_1 under the 7 x 7 template stops Yosys's abc on the assertion in Scl_LibertyScanTable ("ABC failed with status 6"), while OpenSTA reads it
     - serious
     - One lu_table_template for each distinct grid, and every table names the template of its own size
     - ``tests/test_synth.py::test_a_state_on_its_own_template_maps`` and ``::test_a_state_larger_than_its_template_stops_abc`` (the failing form, which stops ABC on that assertion); ``tests/test_liberty.py::test_a_refined_state_names_the_template_of_its_own_size``; the synth bench of ``signoff run signoff/ebbcurrent.toml`` in CI
   * - 19
     - One pin capacitance cannot hold both side states of xnor2_1 B
     - Charge to 50% at 0.1225 ns and 5.9 fF: 3.69 and 2.74 fF (rise, fall) with A low, 3.00 and 3.23 fF with A high; the A-low value misses the driver check in the A-high state
     - serious
     - The larger charge over every state of the other inputs is written for each edge; the driver check runs in every state, two-sided in the state that sets the value and one-sided in the others, and prints the spread
     - ``tests/test_characterise.py::test_pin_capacitance_takes_the_larger_state_in_both_orders`` (states 20% apart); ``spec:pins_slew_match_worst_of_bound`` in both configurations, from step 2.6 under a constant current (the resistor check of this finding went with the charge to the delay threshold); ``tests/test_pins.py::test_slew_window_just_past_the_bound`` and ``::test_correct_values_pass_and_exchanged_or_doubled_fail`` (clkinv_8)
   * - 20
     - Exclusion rows did not fit two configurations
     - With ``[library]`` naming only the written cells, fa_1's present item never fails, so its row would have to go while the cell must stay listed
     - moderate
     - ``signoff/ebbcurrent-full.toml`` lists all eight cells, and left-out parts stand under the ebbcurrent-full name
     - ``tests/test_stages.py::test_each_left_out_cell_stands_in_pending_with_its_error`` and ``::test_the_ci_configuration_judges_the_sample``; ``tests/test_record.py`` for an OPEN record on a present item under its row and on a gate item; ``signoff run signoff/ebbcurrent.toml --only lock,liberty,rebuilt`` with the ebbcurrent-full row of fa_1 in ``signoff/pending`` passed with no row left over
   * - 21
     - Release 3 in CI broke the budget and the corner rule
     - Each extra corner of the three mapping cells costs about 15 minutes, so two give about 66 minutes, and sign-off judges each ``[library]`` cell at every corner
     - moderate
     - Release 3's share of CI is planned from a measured ss run, in a configuration of its own
     - ``plan:release3:budget`` in ``signoff/pending`` until a timed CI run of the first Release 3 step
   * - 22
     - The cache key left out the files beside a deck
     - A table2D file with new values and the same deck text would be a cache hit
     - moderate
     - The plan names the digest of every input file, which the runner already added to the key
     - ``tests/test_spice.py::test_cache_key`` (a changed input file changes the key)

The minor points of that review are built as it gave them: the receiver and pin capacitance load is the fourth load of the kit cell's own index_2 (``characterise.pin_point``), Yosys runs ``synth -noabc`` before the explicit script (``synth/map.ys``), mapping names each design that it leaves out and why (``tests/test_synth.py::test_design_of_a_cell_outside_the_configuration_is_named``), and the digest of the measuring sources covers the Liberty writer (``tests/test_stages.py::test_digest_follows_the_measuring_sources``).

12 Review of step 2.6 and Release 3
===================================

Step 2.5 landed with the timed-path gate of the CI sample in ``signoff/pending``, which the rules forbid for an accuracy gate. The revision writes the charge between the slew thresholds as the pin capacitance, proves it with a constant-current check, puts the timed paths in the CI configuration, judges the pending list by key and configuration, and plans Release 3 (extracted netlists, the ss and ff corners and ECSM). It was reviewed once before its design work, by one reviewer who was given the requirements, the plan, sign-off's manual and the measured facts, and who ran sign-off and ngspice on cases of its own. The findings, numbered as in that review, and the test or run that covers each are listed below. The Release 3 parts are not built yet, and each is held open by its row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 30 8 24 24

   * - No
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Corners in the locked limits file break the lock, unlike_kit and the CI fallback
     - The lock holds tt alone and must equal the project's copy; sign-off refuses unlike_kit on a corner of an included file, and a tt-only configuration that includes a two-corner file fails with "corner ss has no lib"
     - serious
     - The locked file keeps tt, and ss and ff are the project's own ``[[corner]]`` entries in the configuration of every cell, and in CI as far as the measured budget allows
     - Not built yet: step 3.2, held open by ``plan:release3:corners`` and ``plan:release3:budget``
   * - 24
     - unlike_kit alone drops the kit median at ss and ff
     - With unlike_kit sign-off writes no reference table for the corner, so nothing bounds the median at two of three corners
     - serious
     - A corners bench compares the written tables with the kit's at the kit's index points and gates ``kit.median_ss_pct`` and ``kit.median_ff_pct`` at 20%, with the measured reason in the configuration
     - Not built yet: step 3.2, held open by ``plan:release3:corners``, which defers both figures
   * - 25
     - The pending gate rule judged rows by their words
     - The rows of unbuilt parts named paths, playback and the kit median and would fail although they are gates of nothing built, while a miss written in other words would pass, as ``plan:paths:ci-sample`` did
     - serious
     - Rows are judged by key and configuration (``ebbcurrent.pending.Rule``): a ``plan:`` row names the figures that it defers and fails once either configuration holds one, or when it names none; a row under sign-off's keys fails on a gate check or a gate figure of either configuration, except a left-out part that ``signoff/excluded.toml`` lists with the current digest
     - ``tests/test_pending.py::test_plan_row_fails_once_a_configuration_holds_its_figure``, ``::test_plan_row_passes_while_no_configuration_holds_its_figure``, ``::test_plan_row_deferring_nothing_fails``, ``::test_left_out_cell_and_arc_stand_with_the_current_digest_alone`` (a stale digest fails), ``::test_signoff_row_on_a_gate_spec_row_fails``; ``python -m ebbcurrent pending`` with both configurations in ``make test``
   * - 26
     - The plain-netlist and corner-supply faults could not fail the CCS rebuild
     - The ccs bench's direct runs come from the deck code of the library, so a patch in the netlist include or the supply moves both sides, and a patch of the corner table trips the bench's supply guard, an error exit that is no catch
     - serious
     - Both faults patch the main job's choice of netlist file and corner supply, each for one cell at one corner, and must fail sign-off's own arcs check
     - Not built yet: the plain-netlist fault at step 3.1 (``plan:release3:extracted``) and the corner-supply fault at step 3.2 (``plan:release3:corners``)
   * - 27
     - Release 3's CI cost left out its faults and the stretch rows
     - Two simulation faults re-simulate what they touch from an empty cache, the ss grid runs to 5.0 ns and 2.83 pF, and a paths stretch row without corners runs the paths bench at every corner
     - serious
     - Faults are scoped to one cell at one corner and timed, every paths row names corners = ["tt"] in CI, and the CI corners are chosen from a measured run, with a second CI configuration of two cells as the fallback
     - Not built yet: step 3.2, held open by ``plan:release3:budget``

The minor point of that review, the constant-current check at the fourth slew of the corner's own index_1, is built for tt (``characterise.pin_point`` gives the slew that ``verify.current_runs`` uses), and waits for the ss and ff corners to be exercised.
