==============================
ebbcurrent Release 2 datasheet
==============================

1 Design
========

Release 2 writes Liberty for the sky130_fd_sc_hd cells at tt (25 C, 1.8 V) from the project's own ngspice runs. Steps 2.1 and 2.2, described here, characterise clkinv_8, nand2_1, buf_1 and nor3_1 with their function, arc states, NLDM delay and transition tables, pin capacitance, CCS output current and receiver capacitance, and write them to ``build/lib/ebbcurrent__tt_025C_1v80.lib``. The kit's Liberty ``sky130_fd_sc_hd__tt_025C_1v80.lib`` gives the header values (units, thresholds, slew derate, driver waveform) and the first index grids, and the kit's LEF gives the areas. No table value is read from it, and the kit ships no CCS, so the output current and receiver templates are the project's own. The four remaining cells come with step 2.3, and mapping and timed paths with step 2.4. Until then they stand in ``signoff/pending``.

The figures of sections 3 to 6 come from ``python -m ebbcurrent lib --corner tt`` (its report is committed as ``reports/library_tt.txt``) with ngspice-45 on the models of ``libs.tech/combined/sky130.lib.spice``. The sign-off figures of sections 5 to 8 come from ``signoff run signoff/ebbcurrent.toml`` on that library, whose benches run under sign-off's own model header, and the kit median of section 8 from ``python -m ebbcurrent median`` on that sign-off run (``reports/kit_median_tt.txt`` and ``reports/kit_median_tt.png``).

2 Cells and arc states
======================

The function of each cell is taken from one ngspice DC run over every input vector. An output above 90% of VDD reads 1, one below 10% reads 0, and any other level stops the build with the cell, the vector and the voltage. The truth table is reduced with sympy's SOPform. For each input, output and side state of the other inputs in which the output follows the input, one arc state is formed and written as its own timing group, with ``when`` and ``sdf_cond`` naming the side state. The eight cells hold 40 arc states, listed below with their functions.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Arc states (when), sense
   * - clkinv_8
     - Y = !A
     - A to Y, negative_unate
   * - buf_1
     - X = A
     - A to X, positive_unate
   * - nand2_1
     - Y = !A | !B
     - A to Y (B), B to Y (A), negative_unate
   * - nor3_1
     - Y = !A&!B&!C
     - A to Y (!B&!C), B to Y (!A&!C), C to Y (!A&!B), negative_unate
   * - a21oi_2
     - Y = (!A1&!B1) | (!A2&!B1)
     - A1 to Y (A2&!B1), A2 to Y (A1&!B1), B1 to Y (!A1&!A2, !A1&A2, A1&!A2), negative_unate
   * - mux2i_1
     - Y = (!A0&!S) | (!A1&S)
     - A0 to Y (!A1&!S, A1&!S) and A1 to Y (!A0&S, A0&S), negative_unate; S to Y (!A0&A1) negative_unate and (A0&!A1) positive_unate
   * - xnor2_1
     - Y = (A&B) | (!A&!B)
     - A to Y (!B) and B to Y (!A) negative_unate; A to Y (B) and B to Y (A) positive_unate
   * - fa_1
     - COUT = (A&B) | (A&CIN) | (B&CIN); SUM = (A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)
     - to COUT, positive_unate in the six states where the other two inputs differ; A, B and CIN to SUM, positive_unate where the other two are equal and negative_unate where they differ (12 states)

The ``sdf_cond`` of each state names the same levels in SDF form, for example ``B == 1'b1``. The non-unate arcs (mux2i_1 S, xnor2_1 A and B, fa_1 to SUM) are written as one unate group for each state, so each group's sense holds in its ``when`` state, which a test checks from the truth tables alone.

3 Characterisation and grids
============================

One deck runs the arc states of a cell over its whole grid and the centres of its grid cells. Each point is two transients, the input rising and the input falling, each from the operating point of its starting vector, so that an internal node starts where a settled cell holds it. The input is the kit's driver waveform, a ramp from rail to rail in slew / 0.6, driven through a 0 V source whose current gives the input charge. The load is a capacitor behind a 0 V source whose current is the current into the load. Delay runs from the input's 50% crossing to the output's 50% crossing, and transition from 20% to 80% over the slew derate of 1.0.

The time step of each transient is at most one twentieth of the shorter of the input ramp and a lower estimate of the output transition, which takes the larger of the output's RC time and half the geometric mean of that time and the ramp. Every measured transition is checked against the step that was used, and a point whose step was coarser than a twentieth of it runs again with a finer step. Each transient ends after the input ramp and five output time constants (from the slowest folded channel path of the device fits). An output that has not settled within 1% of its rail by then runs again with four times the hold. Both repeats are limited to two.

The first grid is the kit's index_1 (seven slews from 0.01 to 1.5 ns) and the kit cell's own index_2 (seven loads up to its max_capacitance). After each pass the table is interpolated bilinearly at every centre and the CCS waveform is rebuilt there (section 5). A grid cell whose centre misses the simulated delay or transition by more than half of max(5%, 2 ps), by either model, gets both midpoints added to the indices, three passes at most. The grids after refinement are listed below, with the worst centre of the last pass as a share of the allowance.

.. list-table::
   :header-rows: 1

   * - Cell
     - States
     - Passes
     - Slews
     - Loads
     - Worst centre
     - Where
   * - clkinv_8
     - 1
     - 3
     - 19
     - 17
     - 0.313
     - A to Y, input falling, rebuilt transition 8.18 ps against 7.56 ps
   * - nand2_1
     - 2
     - 3
     - 14
     - 17
     - 0.413
     - A to Y, input rising, delay 188.40 ps against 192.37 ps
   * - buf_1
     - 1
     - 2
     - 9
     - 10
     - 0.449
     - A to X, input rising, delay 71.57 ps against 73.22 ps
   * - nor3_1
     - 3
     - 3
     - 13
     - 19
     - 0.433
     - C to Y, input rising, rebuilt transition 30.66 ps against 29.79 ps

Every cell met half the allowance within three passes, so ``signoff/excluded.toml`` lists no cell. The kit's 7 by 7 grid is too coarse for bilinear interpolation within 5% or 2 ps at slews of 0.1 to 1.5 ns and loads of 2 to 100 fF, where the delay bends as the output starts to switch during the input ramp.

4 Pin capacitance
=================

The capacitance of an input pin is the whole charge drawn by its edge over VDD, in the pin's first arc state, at the slowest slew and the grid's middle load. ``rise_capacitance`` and ``fall_capacitance`` are the two edges and ``capacitance`` is their mean. The pins bench compares each with the sum of Cg W of the devices whose gates the pin drives, with Cg per um from the Release 1 fits (1.2554 to 1.2590 fF/um for nfet_01v8 and 1.0029 to 1.0187 fF/um for pfet_01v8_hvt). The values are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Rise (fF)
     - Fall (fF)
     - Sum of Cg W (fF)
     - Ratio
   * - clkinv_8 A
     - 17.980
     - 17.981
     - 16.253
     - 1.106
   * - nand2_1 A
     - 2.057
     - 2.057
     - 1.821
     - 1.129
   * - nand2_1 B
     - 2.022
     - 1.996
     - 1.821
     - 1.103
   * - buf_1 A
     - 1.641
     - 1.641
     - 1.453
     - 1.129
   * - nor3_1 A
     - 2.021
     - 2.035
     - 1.821
     - 1.114
   * - nor3_1 B
     - 2.025
     - 2.037
     - 1.821
     - 1.115
   * - nor3_1 C
     - 2.056
     - 2.056
     - 1.821
     - 1.129

The pin draws 10 to 13% more than its gates at Vds = 0, which is the drain coupling of the output swing. Sign-off's arcs check found the written values inside its own ngspice range of charge over swing for every pin (for example 17.96 to 17.98 fF for clkinv_8 A).

5 Output current
================

Each grid point of each arc state carries one ``output_current_rise`` or ``output_current_fall`` vector, taken from the same transient as its delay. Its ``reference_time`` is the input's 50% crossing, and its time points lie on the output voltage from 1% to 99% of the swing, ten of them spaced as a cosine so that they crowd at the tails. Each point is the last crossing of its level, because a fast input kicks a lightly loaded output past its starting rail through the gate-drain overlap (buf_1 at 10 ps and 0.5 fF dips to -0.28 V before it rises). The value is the current into the load, in mA, positive for rise and negative for fall. Points are added at the middle of the interval whose trapezoid carries the most charge error until the current, linear between points, carries C (V_last - V_first) within 1% and the vector's own rebuild returns its run's delay and transition within half of max(1%, 0.5 ps), 20 points at most. The vectors are summarised below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Vectors
     - Points
     - Worst charge (%)
     - Worst own rebuild (of max(1%, 0.5 ps))
   * - clkinv_8
     - 646
     - 10 to 20
     - 0.999
     - 0.500
   * - nand2_1
     - 952
     - 10 to 18
     - 0.999
     - 0.500
   * - buf_1
     - 180
     - 10 to 16
     - 0.991
     - 0.499
   * - nor3_1
     - 1482
     - 10 to 20
     - 1.000
     - 1.132

One vector misses its own run: nor3_1 A to Y with B and C low, input rising at 1.5 ns into 0.5 fF, whose 20 points leave its rebuilt transition 1.13 times max(1%, 0.5 ps) away. It stands in ``signoff/pending``.

The waveform at a slew and load between the vectors is rebuilt from the four vectors around it. Each vector is integrated into its own load, which gives the time after the input's threshold at which it reaches each share of the swing, that is its time per volt C / I(V) summed from its start. These times are interpolated bilinearly in slew and load, so the current into the target load C is C over the interpolated time per volt. Delay and transition are read at the library's thresholds, and a waveform that never reaches a threshold scores 1000. Current interpolated at a fixed voltage is not used: on the vectors committed in ``tests/cases/ccs_clkinv8.json`` (clkinv_8, A rising, between 0.651 and 1.5 ns and between 0.5 and 1.873 fF), the rebuild at 1.075 ns and 1.19 fF gives 1.33 ps against 3.04 ps from a direct run, 0.85 of the allowance, while current at a fixed voltage gives -15.39 ps, 9.2 of it.

The ccs bench runs every centre of every written grid directly under sign-off's model header, for every arc state and both edges, and compares the rebuilt delay and transition with them. It also integrates every vector against C_index (V_last - V_first) with its sign. Its results are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
     - Worst point
   * - ccs.rebuilt_worst_of_bound
     - 0.433
     - at most 1
     - nor3_1 C to Y, input rising at 38.09 ps and 5.856 fF, transition 30.655 ps rebuilt against 29.789 ps direct (5696 figures at 1424 centres)
   * - ccs.charge_worst_pct
     - 0.9998
     - at most 2
     - nor3_1 C to Y, output rising
   * - ccs.opensta_ceff_worst_pct
     - 11.85
     - printed (stretch)
     - clkinv_8, input rising at 1394 ps and 3.159 fF, 3.285 ps against 3.727 ps direct (576 delays)

The last row times clkinv_8 at each of its centres with OpenSTA's ccs_ceff calculator on a lumped load and compares the delay with the direct run, over the larger of that delay and 2 ps. On a lumped load OpenSTA 3.1.0 gave the same arrivals with ccs_ceff, dmp_ceff_elmore and lumped_cap at the four points tried, so this row records its NLDM interpolation until wires give the calculators something to differ on.

6 Receiver capacitance
======================

Each input pin carries ``receiver_capacitance1_rise`` and ``_fall`` and ``receiver_capacitance2_rise`` and ``_fall`` against input_net_transition, on the cell's refined slews. C1 is the input charge of the first half of the input swing over half of VDD and C2 that of the second half, taken in the pin's first arc state at the grid's middle load. Their values at the slowest slew are listed below beside the sum of Cg W of the devices whose gates the pin drives (section 4).

.. list-table::
   :header-rows: 1

   * - Pin
     - C1 rise (fF)
     - C2 rise (fF)
     - C1 fall (fF)
     - C2 fall (fF)
     - Sum of Cg W (fF)
   * - clkinv_8 A
     - 19.716
     - 16.238
     - 13.235
     - 22.699
     - 16.253
   * - nand2_1 A
     - 2.051
     - 2.060
     - 1.655
     - 2.455
     - 1.821
   * - nand2_1 B
     - 2.102
     - 1.941
     - 1.652
     - 2.331
     - 1.821
   * - buf_1 A
     - 1.757
     - 1.523
     - 1.325
     - 1.954
     - 1.453
   * - nor3_1 A
     - 2.064
     - 1.974
     - 1.662
     - 2.405
     - 1.821
   * - nor3_1 B
     - 2.093
     - 1.951
     - 1.654
     - 2.410
     - 1.821
   * - nor3_1 C
     - 2.147
     - 1.965
     - 1.635
     - 2.461
     - 1.821

Each half lies within 0.8 to 1.4 times the gate capacitance of the devices. The halves differ because the output swings mostly during the second half of a rising input and during the first half of a falling one, and the gate-drain charge follows it. The receiver bench runs each pin directly at the middle of every slew interval and compares C1 and C2 interpolated there. The seven pins hold one of 10 fF or more (clkinv_8 A) and six under it. The worst small pin is nand2_1 A, whose receiver_capacitance2_rise at 162.4 ps is 2.0305 fF written against 2.0830 fF direct (``receiver.small_pins_worst_ff`` 0.052, at most 0.25). The worst large pin is clkinv_8 A, whose receiver_capacitance2_fall at 142.5 ps is 19.3831 fF against 19.3097 fF (``receiver.large_pins_worst_ff`` 0.073, at most 1.0).

7 Sign-off
==========

Sign-off reads the written library with OpenSTA and Yosys, runs its own ngspice decks on the kit netlists and runs the pins, ccs and receiver benches. Its results on this library are listed below.

.. list-table::
   :header-rows: 1

   * - Check or row
     - Result
     - Limit
   * - liberty
     - 16 of 16 items, no complaint from OpenSTA, Yosys read the file, no sense against the function
     - pass
   * - logic
     - 4 of 4 cells agree with their function in ngspice
     - pass
   * - arcs
     - 63 of 63 items; worst 0.26 of the allowance (nand2_1 A to Y, output rising transition between points at 374.4 ps and 5.59 fF, 122.2 ps against 123.8 ps)
     - each table within 5% or 2 ps, on, between and at the bends
   * - reference
     - kit median 11.38% over 6520 entries; clkinv_8 is furthest at 17%
     - at most 25%
   * - rebuilt
     - the committed clkinv_8 sample, with its current vectors and receiver tables, equals the fresh build
     - within 1% or 0.5 ps
   * - pins.device_ratio_min, pins.device_ratio_max
     - 1.103, 1.129
     - 0.7 to 1.43
   * - ccs.rebuilt_worst_of_bound, ccs.charge_worst_pct
     - 0.433, 0.9998%
     - at most 1, at most 2%
   * - receiver.small_pins_worst_ff, receiver.large_pins_worst_ff
     - 0.052 fF, 0.073 fF
     - at most 0.25 fF, at most 1.0 fF

The two planted faults of this step are caught on a value, each after ``make lib`` rewrites the copy's Liberty from its cache: the output currents written with the wrong sign turn ``ccs.rebuilt_worst_of_bound`` into 1000, because no rebuilt waveform reaches its thresholds, and receiver_capacitance1 and 2 exchanged on clkinv_8 A turn ``receiver.large_pins_worst_ff`` into 9.56 fF.

8 Kit median
============

The kit's tables come from extracted layouts, while the project simulates the plain kit netlists, so the project's delays and transitions are shorter. The median error per arc class, from sign-off's ``models/reference.tt.csv`` (the project's table at each of its own grid points against the kit's table interpolated there), is listed below.

.. list-table::
   :header-rows: 1

   * - Class
     - Table
     - Points
     - Median signed error (%)
     - Median absolute error (%)
   * - unate
     - cell_rise
     - 1630
     - -1.97
     - 10.10
   * - unate
     - cell_fall
     - 1630
     - -13.61
     - 13.61
   * - unate
     - rise_transition
     - 1630
     - -7.63
     - 11.77
   * - unate
     - fall_transition
     - 1630
     - -10.78
     - 10.78

The histograms are ``reports/kit_median_tt.png``. A few cell_fall points lie far below the kit at slow slews and small loads, where the project's delay turns negative (the output falls past 50% before the input rises past it) and the kit's stays positive. Every arc of this step is unate, and the non-unate class comes with step 2.3.

9 Run cost
==========

The cost of the main job, measured by ``make bench`` from an empty and from a full cache, is listed below for the device stage, the library build (function decks, the three passes and the writer) and the whole job.

.. list-table::
   :header-rows: 1

   * - Cache
     - Part
     - Decks
     - Model loads
     - Data points
     - Wall (s)
     - ngspice analysis (s)
     - Wall over ideal
     - Peak memory (MB)
   * - cold
     - device stage
     - 7
     - 7
     - 575267
     - 36.4
     - 11.2
     - 6.50
     - 994
   * - cold
     - library build
     - 26
     - 26
     - 7371134
     - 336.1
     - 363.8
     - 1.85
     - 994
   * - cold
     - main job
     - 46
     - 46
     - 8371599
     - 614.2
     - 597.4
     - 2.06
     - 994
   * - warm
     - library build
     - 26
     - 0
     - 0
     - 26.6
     - 0
     - n/a
     - 499

The ideal is the sum of ngspice's analysis times over two workers, and the peak is the resident memory of the whole process tree. The library build's ratio of 1.85 misses the target of 1.5. About 5 s of model loading falls on each of its 26 decks (four of them the function decks, which simulate almost nothing), and each refinement pass waits for its slowest deck before the next pass can start, so a worker idles at the end of every pass. The miss stands in ``signoff/pending``. The written Liberty is 2020.6 kB with its current vectors, and the committed clkinv_8 sample 394 kB. These figures were measured by ``make bench`` on a clean clone on an 8-core machine while a CI run and a library build shared it, so the wall times are long by an unknown share.

The CI run of this library (``bash .ci/run`` on a clean clone with an empty HOME) took 1130 s, of which ``make test`` took 1079 s: the unit tests 156 s, the library build 357 s and sign-off's checks, benches and five faults the rest.
