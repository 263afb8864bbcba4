=============================
ebbcurrent design review table
=============================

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
     - ``plan:mapping:yosys``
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
     - not built yet
     - One sensitising primary-input vector a path, applied with ``set_case_analysis`` in OpenSTA and as DC levels in ngspice; a false path is printed and replaced by the next, and the check fails when too few true paths remain (``plan:paths:timed``).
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
     - buf_1 is in the inventory (``tests/test_netlist.py::test_kit_inventory``: nfet 0.52 um and pfet 0.79 um) and in the written library; the mapping run comes with step 2.4 (``plan:mapping:yosys``)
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
     - step 2.4 (``plan:mapping:yosys``); the writer's exclusion list is built now (``tests/test_liberty.py::test_dropped_state_is_not_written``, ``tests/test_stages.py``)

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
