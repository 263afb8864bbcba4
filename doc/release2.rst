==============================
ebbcurrent Release 2 datasheet
==============================

1 Design
========

Release 2 writes Liberty for the sky130_fd_sc_hd cells at tt (25 C, 1.8 V) from the project's own ngspice runs. Eight cells are characterised and written to ``build/lib/ebbcurrent__tt_025C_1v80.lib`` with their function, arc states, NLDM delay and transition tables, pin capacitance, CCS output current and receiver capacitance: clkinv_8, nand2_1, buf_1, nor3_1, a21oi_2, mux2i_1, xnor2_1 and fa_1. Each arc state is refined on its own grid, and every state meets the refinement rule, so ``signoff/excluded.toml`` lists no cell or arc (section 3). Yosys maps small designs onto the written cells, OpenSTA times them and writes their SDF, and the timed paths are compared with ngspice runs of the same netlists (sections 9 and 10).

The kit's Liberty ``sky130_fd_sc_hd__tt_025C_1v80.lib`` gives the header values (units, thresholds, slew derate, driver waveform) and the first index grids, and the kit's LEF gives the areas. No table value is read from it, and the kit ships no CCS, so the output current and receiver templates are the project's own.

CI builds and signs off a fixed sample of four cells, and ``make full`` builds and signs off every cell outside CI and writes a record of that run (section 7). The figures are taken from the runs below, all with ngspice-45 on the models of ``libs.tech/combined/sky130.lib.spice``, and each figure names its run by the command or the commit.

* the library, ``python -m ebbcurrent run --corner tt`` over every cell, as the first step of ``make full`` at commit 9fd2b2e (measuring digest f86e85e14a57cd65). Its grids, current vectors, receiver values and first-order estimates are the same as in the earlier runs with the measuring code of commits aa44046 and 765012c, and the pin capacitance of section 4 is new at 9fd2b2e. ``make report`` at 9fd2b2e, from the cache of that run, wrote ``reports/library_tt.txt`` and ``reports/first_order_arcs_tt.txt`` with the same figures.
* the whole library, ``make full`` at commit 9fd2b2e, which runs the library above, signs off with ``signoff/ebbcurrent-full.toml`` and writes ``reports/signoff_full_tt.txt``, committed as 6bd1352
* the CI sample, ``bash .ci/run`` on a clean clone of main at commit 6bd1352, whose ``make test`` builds the sample with ``python -m ebbcurrent lib --corner tt --cells ci`` from an empty cache and runs ``signoff run signoff/ebbcurrent.toml``
* the three definitions of pin capacitance on the CI sample's mapping, ``signoff sim signoff/ebbcurrent.toml paths`` at commit 9fd2b2e on three Liberty files of the sample that differ in their pin capacitance alone, written at commits a65bb60 and 9fd2b2e (section 10.1)
* the kit median by arc class, ``python -m ebbcurrent median`` on the sign-off run of ``make full`` at commit 765012c, whose table and histograms are ``reports/kit_median_tt.txt`` and ``reports/kit_median_tt.png``
* the run cost, ``make bench`` at commit 783ed9d, ``bash .ci/run`` on clean clones of main at commits 1a70cd0 and 6bd1352, and ``make full`` at commits 765012c and 9fd2b2e (section 12)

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

One deck runs the arc states of a cell, each over its own grid and the centres of its grid cells. Each point is two transients, the input rising and the input falling, each from the operating point of its starting vector, so that an internal node starts where a settled cell holds it. The input is the kit's driver waveform, a ramp from rail to rail in slew / 0.6, driven through a 0 V source whose current gives the input charge. The load is a capacitor behind a 0 V source whose current is the current into the load. Delay runs from the input's 50% crossing to the output's 50% crossing, and transition from 20% to 80% over the slew derate of 1.0.

The time step of each transient is at most one twentieth of the shorter of the input ramp and a lower estimate of the output transition, which takes the larger of the output's RC time and half the geometric mean of that time and the ramp. Every measured transition is checked against the step that was used, and a point whose step was coarser than a twentieth of it runs again with a finer step. Each transient ends after the input ramp and five output time constants (from the slowest folded channel path of the device fits). An output that has not settled within 1% of its rail by then runs again with four times the hold. Both repeats are limited to two.

Each arc state starts on the kit's index_1 (seven slews from 0.01 to 1.5 ns) and the kit cell's own index_2 (seven loads up to its max_capacitance, and for fa_1 the index_2 of the output that reaches furthest). After each pass the state's tables are interpolated bilinearly at the centre of every grid cell and the CCS waveform is rebuilt there (section 5), and both are compared with the run at that centre. A state whose centre misses the simulated delay or transition by more than half of max(5%, 2 ps), by either model, gets both midpoints of each missed grid cell added to its own indices. Only the states that missed run again, three passes at most. The writer declares one lu_table_template for each distinct grid size (``delay_template_SxL`` for S slews by L loads), and every table names the template of its own size, because Yosys's ABC stops on an assertion when a table's index differs in length from its template (``tests/test_synth.py::test_a_state_larger_than_its_template_stops_abc``). The grids after refinement, from ``python -m ebbcurrent run --corner tt``, are listed below with the smallest and the largest state grid of each cell in slews by loads, and the worst centre of the last pass as a share of the allowance.

.. list-table::
   :header-rows: 1

   * - Cell
     - States
     - Passes
     - Grids
     - Worst centre
     - Where
   * - clkinv_8
     - 1
     - 3
     - 18 x 17
     - 0.355
     - A to Y, input rising, rebuilt delay 42.87 ps against 43.65 ps
   * - nand2_1
     - 2
     - 3
     - 13 x 17 to 14 x 17
     - 0.453
     - B to Y (A), input falling, rebuilt transition 22.81 ps against 21.90 ps
   * - buf_1
     - 1
     - 2
     - 9 x 10
     - 0.449
     - A to X, input rising, delay 71.57 ps against 73.22 ps
   * - nor3_1
     - 3
     - 3
     - 12 x 15 to 13 x 18
     - 0.425
     - C to Y (!A&!B), input rising, rebuilt transition 33.59 ps against 32.75 ps
   * - a21oi_2
     - 5
     - 3
     - 10 x 13 to 15 x 20
     - 0.492
     - A2 to Y (A1&!B1), input rising, rebuilt delay 72.09 ps against 73.91 ps
   * - mux2i_1
     - 6
     - 3
     - 8 x 9 to 13 x 16
     - 0.482
     - A1 to Y (!A0&S), input rising, rebuilt delay 74.89 ps against 76.74 ps
   * - xnor2_1
     - 4
     - 3
     - 9 x 10 to 13 x 16
     - 0.467
     - A to Y (!B), input rising, rebuilt delay 80.71 ps against 82.64 ps
   * - fa_1
     - 18
     - 3
     - 7 x 7 to 10 x 13
     - 0.481
     - CIN to SUM (!A&!B), input falling, rebuilt transition 43.22 ps against 42.21 ps

Every state of the eight cells meets half of the allowance within three passes. The worst is a21oi_2 at 0.492, and fa_1 ends at 0.481 and is written. The kit's 7 by 7 grid is too coarse for bilinear interpolation within 5% or 2 ps at slews of 0.1 to 1.5 ns and loads of 2 to 100 fF, where the delay bends as the output starts to switch during the input ramp.

Before this release the refined indices of a cell were shared by all of its arc states, and fa_1 ended at 0.516 after three passes and about 5300 s of ngspice analysis. Its worst state, CIN to SUM (!A&!B), was therefore measured alone on its own grid, to find whether the grid or the CCS rebuild limits it. Its passes are listed below.

.. list-table::
   :header-rows: 1

   * - Pass
     - Grid
     - Worst centre
     - Where
   * - 1
     - 7 x 7
     - 0.834
     - input rising, table delay at 1075 ps and 0.90 fF, 159.10 ps against 166.02 ps
   * - 2
     - 9 x 10
     - 0.481
     - input falling, rebuilt transition at 558.6 ps and 0.70 fF, 43.22 ps against 42.21 ps
   * - 3, split past the rule
     - 14 x 16
     - 0.225
     -

The first two passes took 164 s of ngspice analysis. At the worst centre of the second pass the interpolated table reads 43.000 ps (0.375 of the allowance), the rebuild from the four vectors around it 43.223 ps (0.481) and a rebuild from the centre run's own vector 42.426 ps (0.103). The grid therefore limits this state, and the vector representation adds a floor of about 0.1 of the allowance. The same state ends at 0.481 in the library run.

A state that still misses half of the allowance after the last pass is left out of the written Liberty by ``signoff/excluded.toml``, and a cell whose misses all lie in listed states is written without them. Each entry names its error and the digest of the measuring sources (the Liberty writer among them), simulator, models and kit files that measured it, and stands in ``signoff/pending`` until it passes. A build that skips listed parts fails before it simulates when that digest differs, and a run of every cell measures each entry again and renews its error and digest in place. No cell or arc is listed at this release.

4 Pin capacitance
=================

The ``rise_capacitance`` and ``fall_capacitance`` of an input pin are its input charge between the 20% and 80% crossings of that edge, over 0.6 VDD. They are taken at the fourth slew of the kit's index_1 (0.1225 ns, a ramp of slew / 0.6) with every output at the fourth load of the kit cell's own index_2, so that a refined index never moves them. Each pin is run in every state of the other inputs, all 2^(n-1) of them whether the pin's arc is sensitised or not, and the largest charge over those states is written for each edge. ``capacitance`` is the mean of the two. One deck a cell measures them (``ebbcurrent/decks/cell_pins.sp``), with one transient for each pin, state and edge.

OpenSTA 3.1.0 loads a driver with the Liberty pin capacitance of each receiver alone, in every delay calculator, and reads ``receiver_capacitance`` without using it. It passes the driver's transition on to the next stage as that stage's input transition. Up to commit a65bb60 the written value was the charge from the start of the edge to the delay threshold, over half of VDD. That value gave a driver into a Miller receiver a transition that was too fast. In the delay-threshold run of section 10.1, on the CI sample's mapping, nand2_1 falling into clkinv_8 A has a transition of 100.2 ps in OpenSTA against 151.0 ps in ngspice, and the stages after it are timed fast. The charge between the slew thresholds is the mean capacitance that the pin presents while its input crosses the slew window, which is the window in which the driver's transition is measured. Liberty has no state on a pin capacitance, so the largest over the states is written. That errs toward a slow driver only at the slew of the measurement. A Miller receiver draws more between the slew thresholds under a slower edge, because its output then switches while its input is still inside the window, so the written value is less than what clkinv_8 A draws from a weak, slow driver, and the path from nor3_1 C falling into two clkinv_8 named at the end of this section is timed fast.

The written values of the 18 input pins, from ``python -m ebbcurrent run --corner tt`` at commit 9fd2b2e, are listed below. Beside them stand the pins bench's whole charge over the swing, the sum of Cg W of the devices whose gates the pin drives and the ratio of the two, from ``make full`` at the same commit.

.. list-table::
   :header-rows: 1

   * - Pin
     - Rise (fF)
     - Fall (fF)
     - Whole swing (fF)
     - Sum of Cg W (fF)
     - Ratio
   * - clkinv_8 A
     - 17.865
     - 16.137
     - 17.973
     - 16.253
     - 1.106
   * - nand2_1 A
     - 1.792
     - 1.793
     - 2.055
     - 1.821
     - 1.129
   * - nand2_1 B
     - 1.997
     - 1.834
     - 2.007
     - 1.821
     - 1.102
   * - buf_1 A
     - 1.812
     - 1.503
     - 1.640
     - 1.453
     - 1.129
   * - nor3_1 A
     - 1.924
     - 1.854
     - 2.026
     - 1.821
     - 1.112
   * - nor3_1 B
     - 1.974
     - 1.787
     - 2.026
     - 1.821
     - 1.112
   * - nor3_1 C
     - 2.035
     - 1.613
     - 2.050
     - 1.821
     - 1.126
   * - a21oi_2 A1
     - 3.777
     - 3.709
     - 4.057
     - 3.642
     - 1.114
   * - a21oi_2 A2
     - 4.006
     - 3.703
     - 3.959
     - 3.642
     - 1.087
   * - a21oi_2 B1
     - 4.168
     - 3.447
     - 4.110
     - 3.642
     - 1.128
   * - mux2i_1 A0
     - 1.852
     - 1.662
     - 2.053
     - 1.821
     - 1.127
   * - mux2i_1 A1
     - 1.852
     - 1.662
     - 2.053
     - 1.821
     - 1.127
   * - mux2i_1 S
     - 4.262
     - 3.735
     - 4.035
     - 3.642
     - 1.108
   * - xnor2_1 A
     - 3.940
     - 3.685
     - 3.792
     - 3.642
     - 1.041
   * - xnor2_1 B
     - 3.542
     - 3.711
     - 3.447
     - 3.642
     - 0.946
   * - fa_1 A
     - 4.053
     - 3.895
     - 3.897
     - 3.820
     - 1.020
   * - fa_1 B
     - 3.877
     - 3.640
     - 3.704
     - 3.820
     - 0.970
   * - fa_1 CIN
     - 2.723
     - 2.569
     - 2.404
     - 2.865
     - 0.839

The rising edge draws more than the falling one on 16 of the 18 pins, up to 26% more on nor3_1 C, while nand2_1 A and xnor2_1 B draw slightly more on the falling edge. Against the charge to the delay threshold, the fall value of clkinv_8 A grows from 13.047 fF to 16.137 fF and its rise value drops from 18.552 fF to 17.865 fF. The whole charge over the swing is read at the slowest slew from the written receiver tables, as (C1 + C2) / 2 averaged over both edges, and Cg per um comes from the Release 1 fits. The ratio runs from 0.839 on fa_1 CIN (``pins.device_ratio_min``) to 1.129 on buf_1 A and nand2_1 A (``pins.device_ratio_max``), inside the band of 0.7 to 1.43. In the CI run of commit 6bd1352 the two figures are 0.946 (xnor2_1 B) and 1.129.

Sign-off's own capacitance comparison takes the charge over the whole swing within a factor of 1.35, which is not what the Liberty holds. Both configurations therefore set ``[models] differs`` for capacitance with the project's definition, and sign-off prints that capacitance was not compared. The pins bench's constant-current check and its device ratios stand in its place.

The constant-current check drives every input pin, on both edges and in every state of the other inputs, from the operating point of its starting vector. The source is an ideal current, clamped within 1 mV of each rail. Its value I = C 0.6 VDD / 0.1225 ns, with C the written value of that edge, takes a capacitor of the written value from 20% to 80% in exactly 0.1225 ns. A second source of the same current drives such a capacitor in the same transient, and this reference crosses its window in 122.47 ps in every run. The pin's 20% to 80% time is compared with the capacitor's over max(5%, 2 ps). The comparison is two-sided in the state that sets the written value, which the bench finds from its own ramp runs under sign-off's header, and one-sided in every other state, where the pin may not be slower than the capacitor by more than the allowance (``pins.slew_match_worst_of_bound``, at most 1). ``tests/test_pins.py::test_capacitor_crosses_the_window_in_the_slew`` holds the capacitor's time to the hand value C 0.6 VDD / I within 1%. ``tests/test_pins.py::test_correct_values_pass_and_exchanged_or_doubled_fail`` runs clkinv_8 A in ngspice with the correct values, with the edges exchanged and with the values doubled. As shares of the allowance, signed positive where the pin is the slower, the correct values give -0.176 (rise) and +0.292 (fall), the exchanged ones +2.144 and -1.823, and the doubled ones -10.46 and -10.28. The results of ``make full`` at commit 9fd2b2e are listed below, with the state that sets each value and the share of the allowance in that state.

.. list-table::
   :header-rows: 1

   * - Pin
     - Rise, setting state
     - Rise, of bound
     - Fall, setting state
     - Fall, of bound
   * - clkinv_8 A
     - (none)
     - 0.176
     - (none)
     - 0.292
   * - nand2_1 A
     - B
     - 0.122
     - B
     - 0.029
   * - nand2_1 B
     - A
     - 0.039
     - !A
     - 0.017
   * - buf_1 A
     - (none)
     - 0.160
     - (none)
     - 0.260
   * - nor3_1 A
     - !B&!C
     - 0.044
     - B&!C
     - 0.045
   * - nor3_1 B
     - !A&!C
     - 0.013
     - !A&C
     - 0.125
   * - nor3_1 C
     - !A&!B
     - 0.075
     - !A&!B
     - 0.005
   * - a21oi_2 A1
     - !A2&B1
     - 0.026
     - A2&B1
     - 0.054
   * - a21oi_2 A2
     - A1&!B1
     - 0.038
     - A1&B1
     - 0.047
   * - a21oi_2 B1
     - !A1&A2
     - 0.163
     - !A1&!A2
     - 0.008
   * - mux2i_1 A0
     - A1&!S
     - 0.117
     - !A1&!S
     - 0.006
   * - mux2i_1 A1
     - A0&S
     - 0.118
     - !A0&S
     - 0.006
   * - mux2i_1 S
     - !A0&A1
     - 0.032
     - A0&A1
     - 0.148
   * - xnor2_1 A
     - B
     - 0.030
     - B
     - 0.082
   * - xnor2_1 B
     - !A
     - 0.033
     - A
     - 0.196
   * - fa_1 A
     - !B&!CIN
     - 0.001
     - B&!CIN
     - 0.006
   * - fa_1 B
     - !A&CIN
     - 0.013
     - A&!CIN
     - 0.007
   * - fa_1 CIN
     - !A&B
     - 0.050
     - !A&!B
     - 0.033

The worst of the 116 runs is clkinv_8 A falling, a pin with no other input, which crosses its window in 124.26 ps against 122.47 ps for 16.137 fF under 142.30 uA, at 0.292 of the bound. In the other states a pin draws less charge between its thresholds and crosses its window sooner, by up to 46.25 ps between its slowest and fastest state (a21oi_2 B1 rising, a factor of 1.599). xnor2_1 B takes its rising value with A low and its falling value with A high, and the spread between its two states is 5.75 ps rising and 20.75 ps falling. The CI run of commit 6bd1352 judges the 20 runs of its sample and finds the same worst, at 0.292.

The 50% time of the same runs is printed as ``pins.delay_match_worst_of_bound``, a stretch row with no bound. In the setting states 22 of the 36 edges reach their 50% crossing more than the allowance away from the capacitor's, 21 of them sooner. The worst is clkinv_8 A falling, 82.74 ps against 102.27 ps, at 3.819 of the allowance. The pin draws less charge in the first half of its swing than in the second, so it reaches its 50% crossing sooner than the capacitor, which the receiver values of section 6 show as well (C1 fall 13.257 fF against C2 fall 22.679 fF at the slowest slew). The CI run of commit 6bd1352 gives the same 3.819.

One capacitance cannot hold both the delay and the transition of every driver into a Miller receiver. Two cases of ``tests/test_paths.py`` show this on one stage, the first stage of compare4's a[1] to eq, in which xnor2_1 with B low and A rising drives clkinv_8 A, whose output carries 5 fF. The stage runs once into the pin and once into a capacitor of the written fall capacitance of clkinv_8 A (16.14 fF in the committed sample). Both cases fail and are kept as strict xfail cases, each with its row in ``signoff/pending``. Their figures are listed below.

.. list-table::
   :header-rows: 1

   * - Case
     - Figure
     - Into the pin (ps)
     - Into 16.14 fF (ps)
     - Error
     - Bound
   * - ``test_written_pin_capacitance_holds_the_drivers_delay``
     - delay
     - 125.5
     - 141.9
     - +13.1%
     - 10%
   * - ``test_written_pin_capacitance_holds_the_drivers_transition``
     - falling output between its slew thresholds
     - 159.0
     - 129.6
     - -18.5%
     - max(5%, 2 ps)

Into the written capacitance this weak driver is slower to its delay threshold and faster across its slew window than into the pin, so one capacitance holds neither its delay nor its transition into the Miller receiver. Whole paths through such a stage can miss the bound of section 10, and a path from nor3_1 C falling into the A pins of two clkinv_8 fails it.

5 Output current
================

Each grid point of each arc state carries one ``output_current_rise`` or ``output_current_fall`` vector, taken from the same transient as its delay. Its ``reference_time`` is the input's 50% crossing, and its time points lie on the output voltage from 1% to 99% of the swing, ten of them spaced as a cosine so that they crowd at the tails. Each point is the last crossing of its level, because a fast input kicks a lightly loaded output past its starting rail through the gate-drain overlap (buf_1 at 10 ps and 0.5 fF dips to -0.28 V before it rises). The value is the current into the load, in mA, positive for rise and negative for fall. Points are added in the interval whose trapezoid carries the most charge error, at the level where the current strays furthest from the straight line between the interval's ends, until the current, linear between points, carries C (V_last - V_first) within 1% and the vector's own rebuild returns its run's delay and transition within half of max(1%, 0.5 ps), 20 points at most. Where the closest vector tried still misses by more than half, each inner point is then slid to eight evenly spaced places between its neighbours, for up to three rounds, and a place is kept where the vector still carries its charge within 1% and its own rebuild comes closer. The point count and the end points do not change. On a current that bends one way over much of the swing every trapezoid errs with the same sign, so further splits shrink the error too slowly, and the moves let the interval errors offset one another at the thresholds. The vectors, from ``python -m ebbcurrent run --corner tt`` over every cell, are summarised below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Vectors
     - Points
     - Worst charge (%)
     - Worst own rebuild (of max(1%, 0.5 ps))
   * - clkinv_8
     - 612
     - 10 to 20
     - 0.998
     - 0.499
   * - nand2_1
     - 918
     - 10 to 17
     - 0.999
     - 0.499
   * - buf_1
     - 180
     - 10 to 16
     - 0.998
     - 0.500
   * - nor3_1
     - 1296
     - 10 to 20
     - 1.000
     - 0.680
   * - a21oi_2
     - 2298
     - 10 to 20
     - 0.999
     - 0.583
   * - mux2i_1
     - 1808
     - 10 to 20
     - 1.000
     - 0.500
   * - xnor2_1
     - 1036
     - 10 to 20
     - 0.999
     - 0.810
   * - fa_1
     - 2788
     - 10 to 17
     - 0.997
     - 0.500

Every vector returns its own run within max(1%, 0.5 ps). The worst is xnor2_1 B to Y (A high), input falling at 10 ps into 13.43 fF, at 0.810 of the allowance. nor3_1 reaches 0.680 (A to Y (!B&!C), input rising at 1500 ps into 0.5 fF) and a21oi_2 0.583, and every other cell stays within half of the allowance.

The waveform at a slew and load between the vectors is rebuilt from the four vectors around it. Each vector is integrated into its own load, which gives the time after the input's threshold at which it reaches each share of the swing, that is its time per volt C / I(V) summed from its start. These times are interpolated bilinearly in slew and load, so the current into the target load C is C over the interpolated time per volt. Delay and transition are read at the library's thresholds, and a waveform that never reaches a threshold scores 1000. Current interpolated at a fixed voltage is not used: on the vectors committed in ``tests/cases/ccs_clkinv8.json`` (clkinv_8, A rising, between 0.651 and 1.5 ns and between 0.5 and 1.873 fF), the rebuild at 1.075 ns and 1.19 fF gives 1.33 ps against 3.04 ps from a direct run, 0.85 of the allowance, while current at a fixed voltage gives -15.39 ps, 9.2 of it.

The ccs bench runs every centre of every written grid directly under sign-off's model header, for every arc state and both edges, and compares the rebuilt delay and transition with them. It also integrates every vector against C_index (V_last - V_first) with its sign. Its results on the CI sample and on the whole library are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - CI sample
     - Whole library
     - Limit
     - Worst point of the whole library
   * - ccs.rebuilt_worst_of_bound
     - 0.467
     - 0.492
     - at most 1
     - a21oi_2 A2 to Y (A1&!B1), input rising at 863.1 ps and 0.6901 fF, delay 72.090 ps rebuilt against 73.906 ps direct (18412 figures at 4603 centres)
   * - ccs.charge_worst_pct
     - 0.9993
     - 0.99998
     - at most 2
     - nor3_1 B to Y (!A&!C), output rising
   * - ccs.opensta_ceff_worst_pct
     - 11.85
     - 11.85
     - printed (stretch)
     - clkinv_8, input rising at 1394 ps and 3.159 fF, 3.285 ps against 3.727 ps direct (544 delays)

The CI sample's column comes from the CI run of commit 6bd1352 and the whole library's from ``make full`` at commit 9fd2b2e.

The last row times clkinv_8 at each of its centres with OpenSTA's ccs_ceff calculator on a lumped load and compares the delay with the direct run, over the larger of that delay and 2 ps. On a lumped load OpenSTA 3.1.0 gave the same arrivals with ccs_ceff, dmp_ceff_elmore and lumped_cap, so this row records its NLDM interpolation until wires give the calculators something to differ on.

6 Receiver capacitance
======================

Each input pin carries ``receiver_capacitance1_rise`` and ``_fall`` and ``receiver_capacitance2_rise`` and ``_fall`` against input_net_transition, on the slews of its first arc state's grid. C1 is the input charge of the first half of the input swing over half of VDD and C2 that of the second half, taken in the pin's first arc state with the output at the fourth load of the kit cell's own index_2, the load of the pin capacitance. Their values at the slowest slew, from ``python -m ebbcurrent run --corner tt``, are listed below beside the sum of Cg W of the devices whose gates the pin drives (section 4).

.. list-table::
   :header-rows: 1

   * - Pin
     - C1 rise (fF)
     - C2 rise (fF)
     - C1 fall (fF)
     - C2 fall (fF)
     - Sum of Cg W (fF)
   * - clkinv_8 A
     - 19.918
     - 16.037
     - 13.257
     - 22.679
     - 16.253
   * - nand2_1 A
     - 2.013
     - 2.098
     - 1.653
     - 2.458
     - 1.821
   * - nand2_1 B
     - 2.090
     - 1.952
     - 1.651
     - 2.332
     - 1.821
   * - buf_1 A
     - 1.757
     - 1.523
     - 1.325
     - 1.954
     - 1.453
   * - nor3_1 A
     - 2.046
     - 1.992
     - 1.662
     - 2.403
     - 1.821
   * - nor3_1 B
     - 2.066
     - 1.979
     - 1.654
     - 2.404
     - 1.821
   * - nor3_1 C
     - 2.097
     - 2.015
     - 1.634
     - 2.454
     - 1.821
   * - a21oi_2 A1
     - 4.070
     - 4.016
     - 3.313
     - 4.828
     - 3.642
   * - a21oi_2 A2
     - 4.191
     - 3.758
     - 3.315
     - 4.572
     - 3.642
   * - a21oi_2 B1
     - 4.233
     - 3.992
     - 3.295
     - 4.919
     - 3.642
   * - mux2i_1 A0
     - 2.023
     - 2.088
     - 1.642
     - 2.457
     - 1.821
   * - mux2i_1 A1
     - 2.023
     - 2.088
     - 1.642
     - 2.457
     - 1.821
   * - mux2i_1 S
     - 4.316
     - 3.771
     - 3.319
     - 4.735
     - 3.642
   * - xnor2_1 A
     - 4.057
     - 3.563
     - 3.339
     - 4.208
     - 3.642
   * - xnor2_1 B
     - 3.891
     - 3.009
     - 2.781
     - 4.108
     - 3.642
   * - fa_1 A
     - 3.979
     - 3.851
     - 3.710
     - 4.047
     - 3.820
   * - fa_1 B
     - 3.910
     - 3.529
     - 3.319
     - 4.060
     - 3.820
   * - fa_1 CIN
     - 2.625
     - 2.154
     - 2.416
     - 2.422
     - 2.865

Each half lies within 0.75 to 1.40 times the gate capacitance of the devices. The second half is the larger on every falling edge, and the first half on 15 of the 18 rising edges. The receiver bench runs each pin directly at the middle of every slew interval and compares C1 and C2 interpolated there. ``make full`` judges all 18 pins, 17 under 10 fF and one of 10 fF or more (clkinv_8 A), and the CI configuration judges the six pins of its sample. These figures are taken in each pin's first arc state, and its other arc states are not compared; in them some small pins lie further from direct runs than the bound, xnor2_1 B with A high among them. In ``make full`` at commit 9fd2b2e the worst small pin in its first state is fa_1 B, whose receiver_capacitance2_rise at 202.4 ps is 3.9847 fF written against 4.0982 fF direct (``receiver.small_pins_worst_ff`` 0.113, at most 0.25). The worst large pin is clkinv_8 A, whose receiver_capacitance2_rise at 105.1 ps is 16.7666 fF against 16.8901 fF (``receiver.large_pins_worst_ff`` 0.124, at most 1.0). In the CI run of commit 6bd1352 the two figures are 0.044 fF and 0.124 fF.

7 Sign-off
==========

Sign-off reads the written library with OpenSTA and Yosys, runs its own ngspice decks on the kit netlists and runs the project's benches under its own model header. Two configurations judge the one library, and both include the locked limits file ``signoff/ebbcurrent.limits.toml``. ``signoff/ebbcurrent.toml`` lists the CI sample, which is clkinv_8, nand2_1 and buf_1, because mapping needs them, and xnor2_1, which carries explicit states on a non-unate arc (8 arc states in all). It runs every bench and fault, the paths bench among them with ``paths.worst_pct`` at most 10%, ``paths.compared`` at least 24 and ``paths.own_arcs_worst_pct`` as a stretch row, and ``make test`` runs it in CI after building the sample from an empty cache. ``signoff/ebbcurrent-full.toml`` lists all eight cells and runs every bench and fault, with ``paths.compared`` at least 30. ``make full`` builds every cell with ``python -m ebbcurrent run --corner tt``, runs sign-off on that configuration and writes the record ``reports/signoff_full_tt.txt`` with ``python -m ebbcurrent record``. The record holds the verdict, the commit, the digest of the measuring sources, every figure and the open items. ``tests/test_record.py`` fails when the committed record is missing, garbled, stale by its digest, or ends FAIL, ERROR or PARTIAL, or OPEN on an item that the gate rule of ``make test`` refuses.

The results of both runs are listed below. The CI sample's column comes from the CI run of commit 6bd1352, and the whole library's from the record of ``make full`` at commit 9fd2b2e (digest f86e85e14a57cd65).

.. list-table::
   :header-rows: 1

   * - Check or row
     - CI sample
     - Whole library
     - Limit
   * - lock
     - 2 of 2: the locked file is unchanged and included
     - 1 of 1
     - pass
   * - logic
     - 4 of 4
     - 9 of 9 outputs agree with their function in ngspice
     - pass
   * - liberty
     - 16 of 16
     - 28 of 28 items, among them no complaint from OpenSTA, Yosys reading the file and no arc against the function
     - pass
   * - arcs
     - 64 of 64 items (32 delays, 32 slews), the largest relative difference 1.8% (xnor2_1 A to Y (B) delay, rise, between the points at 202.4 ps and 1.501 fF, 100.7 ps against 102.5 ps)
     - 320 of 320 items (160 delays, 160 slews), the largest relative difference 2.7% (fa_1 CIN to SUM (!A&B) delay, rise, between the points at 16.53 ps and 41.57 fF, 627.2 ps against 610.8 ps)
     - each table within 5% or 2 ps, on, between and at the bends
   * - reference
     - kit median 11.90% over 5492 entries, clkinv_8 furthest at 17%
     - kit median 13.19% over 21872 entries, fa_1 furthest at 22.1%
     - at most 25%
   * - rebuilt
     - 1 of 1
     - 1 of 1: the committed clkinv_8 sample equals the fresh build
     - within 1% or 0.5 ps
   * - pins.device_ratio_min, pins.device_ratio_max
     - 0.946, 1.129
     - 0.839, 1.129
     - 0.7 to 1.43
   * - pins.slew_match_worst_of_bound
     - 0.292
     - 0.292
     - at most 1
   * - pins.delay_match_worst_of_bound
     - 3.819
     - 3.819
     - printed (stretch)
   * - ccs.rebuilt_worst_of_bound, ccs.charge_worst_pct
     - 0.467, 0.9993%
     - 0.492, 0.99998%
     - at most 1, at most 2%
   * - receiver.small_pins_worst_ff, receiver.large_pins_worst_ff
     - 0.044 fF, 0.124 fF
     - 0.113 fF, 0.124 fF
     - at most 0.25 fF, at most 1.0 fF
   * - synth.mapped_designs, synth.sdf_read_back
     - 4, 4
     - 5, 5
     - at least 4 each in the CI sample, at least 5 each in the whole library
   * - paths.compared
     - 24
     - 30
     - at least 24 in the CI sample, at least 30 in the whole library
   * - paths.worst_pct
     - 9.45%
     - 9.45%
     - at most 10% on the compared paths; paths that the bench does not compare fail it (section 10)
   * - paths.own_arcs_worst_pct
     - 7.32%
     - 7.41%
     - printed (stretch)
   * - faults
     - 5 of 5
     - 5 of 5 planted faults caught on a value
     - pass

Both runs end ``SIGNOFF PASS`` with 8 checks passed and goals not applicable, and the record of the whole library ends PASS. The Release 1 rows give the same figures in both runs: ``playback.ids_worst_pct`` 4.25%, ``playback.delay_worst_of_bound`` 0.0445, ``playback.gate_charge_worst_of_bound`` 0.0077, ``fits.scaling_spread_pct`` 3.31%, ``fits.cg_hand_ratio_n`` and ``_p`` 0.961 and 0.972, ``fits.de_step_worst_pct`` 11.79%, ``fits.avg_step_worst_pct`` 11.57%, ``ring.stage_check_pct`` 0.158%, ``taper.slide_aopt_error_pct`` 0.71%, ``taper.slide_stages`` 3 and ``taper.aopt_delay_penalty_pct`` 0. Their stretch rows give a ring tau_p of 29.20 ps, first-order errors of -54.2% and -54.0% against the ring, and a_opt of 2.974. The arcs check does not compare the pin capacitance, for the reason of section 4, and does not simulate the receiver and output current entries, which the receiver and ccs benches judge. The two writer faults are caught on a value, each after ``make lib`` (``make lib CELLS=ci`` for the sample) rewrites the copy's Liberty from its cache. In both runs the output currents written with the wrong sign turn ``ccs.rebuilt_worst_of_bound`` into 1000, because no rebuilt waveform reaches its thresholds, and receiver_capacitance1 and 2 exchanged on clkinv_8 A turn ``receiver.large_pins_worst_ff`` into 9.57 fF. The three faults of Release 1 are caught as before.

Items not met or not built yet stand in ``signoff/pending``, one row each with its reason. ``python -m ebbcurrent pending``, the last step of ``make test``, judges every row by its key against both configurations and not by its wording: a ``plan:`` row fails once either configuration judges a figure that it defers, a ``test:`` row needs its strict xfail case, and no row may stand for an accuracy gate. In the CI run of commit 6bd1352 the list held 9 rows, the two listed test misses of section 4 and the seven plan rows of Releases 3 and 4.

8 Kit median
============

The kit's tables come from extracted layouts, while the project simulates the plain kit netlists, so sign-off holds the kit median to its bar of 25% for plain netlists. Sign-off's reference check takes the project's table at each of its own grid points against the kit's table interpolated there, and its median runs over every entry. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Run
     - Cells
     - Kit median error (%)
     - Limit (%)
   * - CI run of commit 6bd1352 on the CI sample
     - 4
     - 11.90
     - at most 25
   * - ``make full`` at commit 9fd2b2e
     - 8
     - 13.19
     - at most 25

The median of the whole library is taken over 21872 entries, and fa_1 lies furthest from the kit, at 22.1%. The medians by arc class listed below come from ``python -m ebbcurrent median`` on the reference table (``models/reference.tt.csv``) of the sign-off run of ``make full`` at commit 765012c, whose median was also 13.19% over 21872 entries, and ``reports/kit_median_tt.txt`` holds them. Non-unate arcs are those with states of both senses (mux2i_1 S, xnor2_1 A and B, and A, B and CIN of fa_1 to SUM).

.. list-table::
   :header-rows: 1

   * - Class
     - Table
     - Points
     - Median signed error (%)
     - Median absolute error (%)
   * - unate
     - cell_rise
     - 3934
     - -9.45
     - 11.68
   * - unate
     - cell_fall
     - 3886
     - -14.03
     - 14.04
   * - unate
     - rise_transition
     - 3934
     - -9.33
     - 11.52
   * - unate
     - fall_transition
     - 3934
     - -10.32
     - 10.70
   * - non-unate
     - cell_rise
     - 1534
     - -16.05
     - 16.05
   * - non-unate
     - cell_fall
     - 1534
     - -21.71
     - 21.71
   * - non-unate
     - rise_transition
     - 1534
     - -9.49
     - 10.06
   * - non-unate
     - fall_transition
     - 1534
     - -16.91
     - 16.91
   * - all
     -
     - 21824
     - -12.26
     - 13.14

The median signed error is negative in every class, so the project's delays and transitions are mostly shorter than the kit's. The histograms are ``reports/kit_median_tt.png``. 48 unate cell_fall points are left out of the table, because the kit's own delay there is zero or negative and no error in % exists, and all of them are a21oi_2 B1 to Y in its three states. Sign-off's median of 13.19% is taken over all 21872 entries, these among them.

9 Mapping and SDF
=================

Five small combinational designs under ``synth/designs/`` exercise the cells. Yosys reads the written Liberty, flattens each design with ``synth -noabc`` and then runs ABC once with the explicit combinational script (strash; &get -n; &dch -f; &nf; &put), because the default script's scorr warns on a combinational network. fa_1 is marked dont_use for ABC, which cannot map a two-output cell, and is instantiated by hand in adder8_fa. Every cell that ``signoff/excluded.toml`` lists is marked dont_use too, and a design that instantiates one is left unmapped with that reason. Any warning or error in the Yosys log fails the bench, and a missing inverter, NAND2 or buffer fails it before Yosys runs, because ABC cannot map without them. The synth bench also checks that every cell of the mapped designs is in the netlist that sign-off names. The designs mapped by ``make full`` onto the whole library are listed below.

.. list-table::
   :header-rows: 1

   * - Design
     - Function
     - Cells
     - Cells used
     - COND IOPATH in SDF
   * - adder8
     - 8-bit adder with carry in and out
     - 70
     - a21oi_2 7, clkinv_8 14, nand2_1 26, nor3_1 5, xnor2_1 18
     - 174
   * - compare4
     - 4-bit equality and magnitude comparator
     - 25
     - a21oi_2 5, clkinv_8 8, nand2_1 6, nor3_1 2, xnor2_1 4
     - 59
   * - mux4x4
     - 4-to-1 multiplexer of 4-bit words
     - 12
     - mux2i_1 12
     - 72
   * - parity8
     - even parity of an 8-bit word
     - 8
     - clkinv_8 1, xnor2_1 7
     - 28
   * - adder8_fa
     - 8-bit ripple-carry adder of fa_1
     - 8
     - fa_1 8
     - 144

OpenSTA writes the SDF of each mapped design with an input transition of 50 ps and 5 fF on every output, links the netlist again and reads the SDF back, with no warning or error. Each design's SDF holds exactly one COND IOPATH for each arc state with a ``when`` state on each of its instances, which the bench counts from the Liberty. The CI configuration maps adder8, compare4, mux4x4 and parity8 onto the sample's four cells and names adder8_fa as a design of a cell outside the configuration, which ``make full`` maps. ABC chooses no buf_1 in the whole library, but its genlib reader needs a buffer, so buf_1 stays in the library and in the sample for mapping, and ``tests/test_synth.py`` shows the bench stopping with that reason when buf_1, clkinv_8 or nand2_1 is taken out.

10 Timed paths
==============

OpenSTA reads the written Liberty and each mapped netlist, with an input transition of 100 ps on every input and 5 fF on every output, no wires and no clock. It reports up to 30 worst unconstrained paths of each design, three to each endpoint. For each reported path, in that order, the bench looks for one vector of the other inputs under which every net of the path follows its start and every other input of the cells on the path ends at the level it started from. The search is static, so a side net that lies in the start's fan-out could still move in ngspice while OpenSTA holds it at its level. The transient therefore also measures every side input that a cell drives, between the start's and the end's 50% crossings, and the bench fails when one moves 50% of VDD or more toward the other rail, with no path put in its place. This proves that the case analysis holds as logic, and not that a smaller move leaves the arrival alone. All vectors are tried up to 16 side inputs, and 65536 drawn with seed 7 above that. A path with no such vector is printed and the next is taken, until three paths of the design have one. The compared paths must also pass xnor2_1 B with A low and with A high, the two states whose charges set its pin capacitance (section 4), and a path is added for a state that none of them holds. Each compared path is then timed by OpenSTA with its side inputs set by set_case_analysis, its start rising and falling and the end edge that the vector gives named in the report, and run by ngspice on the kit's cell netlists with the side inputs at DC and the start driven by the library's driver waveform. The arrival at the end is measured at 50% of VDD. The bench also rebuilds each arrival from the path's own arcs, without the slews that OpenSTA merges in from other arcs, as a printed figure. For the worst path it prints each stage's delay and output transition as OpenSTA, the own arcs and ngspice give them at the same node, and the share of OpenSTA's error that its slew merge makes.

On the whole library, in ``make full`` at commit 9fd2b2e, the bench found no vector for adder8's paths from a[1] and b[1] to sum[7], sum[6], sum[5], sum[4], sum[2] and cout (4 to 10 cells) or for compare4's paths from a[1] and b[1] to gt (5 cells), and took the next. adder8 is compared on its paths from a[1] and b[1] to sum[3] (7 cells) and from a[1] to sum[1] (2 cells). Four compared paths pass xnor2_1 B with A low and three with A high, so no path was added. The largest move of a held side input was 5.93% of VDD (parity8 net _02_, d[3] rising to p). The 30 arrivals are listed below, with the error signed positive where OpenSTA is the slower.

.. list-table::
   :header-rows: 1

   * - Design
     - Start
     - End
     - Start edge
     - Cells
     - OpenSTA (ps)
     - Own arcs (ps)
     - ngspice (ps)
     - OpenSTA error (%)
     - Own arcs error (%)
   * - adder8
     - a[1]
     - sum[3]
     - rise
     - 7
     - 497.60
     - 493.72
     - 485.92
     - +2.40
     - +1.60
   * - adder8
     - a[1]
     - sum[3]
     - fall
     - 7
     - 786.00
     - 782.34
     - 830.96
     - -5.41
     - -5.85
   * - adder8
     - b[1]
     - sum[3]
     - rise
     - 7
     - 491.20
     - 486.40
     - 478.98
     - +2.55
     - +1.55
   * - adder8
     - b[1]
     - sum[3]
     - fall
     - 7
     - 774.00
     - 770.30
     - 818.79
     - -5.47
     - -5.92
   * - adder8
     - a[1]
     - sum[1]
     - rise
     - 2
     - 375.70
     - 375.69
     - 389.25
     - -3.48
     - -3.48
   * - adder8
     - a[1]
     - sum[1]
     - fall
     - 2
     - 616.90
     - 616.93
     - 646.03
     - -4.51
     - -4.50
   * - adder8_fa
     - b[0]
     - sum[7]
     - rise
     - 8
     - 894.00
     - 889.18
     - 902.99
     - -1.00
     - -1.53
   * - adder8_fa
     - b[0]
     - sum[7]
     - fall
     - 8
     - 1884.00
     - 1883.41
     - 1876.38
     - +0.41
     - +0.37
   * - adder8_fa
     - a[0]
     - sum[7]
     - rise
     - 8
     - 888.40
     - 883.50
     - 897.34
     - -1.00
     - -1.54
   * - adder8_fa
     - a[0]
     - sum[7]
     - fall
     - 8
     - 1915.00
     - 1914.02
     - 1906.60
     - +0.44
     - +0.39
   * - adder8_fa
     - b[0]
     - cout
     - rise
     - 8
     - 900.40
     - 895.43
     - 911.55
     - -1.22
     - -1.77
   * - adder8_fa
     - b[0]
     - cout
     - fall
     - 8
     - 1783.00
     - 1782.49
     - 1776.53
     - +0.36
     - +0.34
   * - compare4
     - a[1]
     - lt
     - rise
     - 4
     - 492.60
     - 460.26
     - 488.66
     - +0.81
     - -5.81
   * - compare4
     - a[1]
     - lt
     - fall
     - 4
     - 652.60
     - 646.23
     - 627.48
     - +4.00
     - +2.99
   * - compare4
     - b[1]
     - lt
     - rise
     - 4
     - 596.80
     - 590.67
     - 571.49
     - +4.43
     - +3.36
   * - compare4
     - b[1]
     - lt
     - fall
     - 4
     - 657.60
     - 657.60
     - 710.20
     - -7.41
     - -7.41
   * - compare4
     - a[1]
     - eq
     - rise
     - 3
     - 241.00
     - 241.00
     - 229.67
     - +4.93
     - +4.93
   * - compare4
     - a[1]
     - eq
     - fall
     - 3
     - 615.10
     - 615.08
     - 652.47
     - -5.73
     - -5.73
   * - mux4x4
     - sel[0]
     - y[0]
     - rise
     - 2
     - 208.50
     - 203.52
     - 207.50
     - +0.48
     - -1.92
   * - mux4x4
     - sel[0]
     - y[0]
     - fall
     - 2
     - 232.20
     - 227.27
     - 230.87
     - +0.58
     - -1.56
   * - mux4x4
     - sel[0]
     - y[1]
     - rise
     - 2
     - 199.90
     - 196.68
     - 198.42
     - +0.75
     - -0.88
   * - mux4x4
     - sel[0]
     - y[1]
     - fall
     - 2
     - 198.10
     - 193.70
     - 195.38
     - +1.39
     - -0.86
   * - mux4x4
     - sel[0]
     - y[2]
     - rise
     - 2
     - 208.50
     - 203.52
     - 207.50
     - +0.48
     - -1.92
   * - mux4x4
     - sel[0]
     - y[2]
     - fall
     - 2
     - 232.20
     - 227.27
     - 230.87
     - +0.58
     - -1.56
   * - parity8
     - d[2]
     - p
     - rise
     - 4
     - 383.10
     - 366.84
     - 366.77
     - +4.45
     - +0.02
   * - parity8
     - d[2]
     - p
     - fall
     - 4
     - 294.20
     - 288.75
     - 294.90
     - -0.24
     - -2.09
   * - parity8
     - d[0]
     - p
     - rise
     - 3
     - 309.70
     - 305.80
     - 305.56
     - +1.35
     - +0.08
   * - parity8
     - d[0]
     - p
     - fall
     - 3
     - 340.10
     - 323.49
     - 324.99
     - +4.65
     - -0.46
   * - parity8
     - d[3]
     - p
     - rise
     - 3
     - 330.20
     - 297.67
     - 301.68
     - +9.45
     - -1.33
   * - parity8
     - d[3]
     - p
     - fall
     - 3
     - 318.20
     - 313.64
     - 319.33
     - -0.35
     - -1.78

The worst error of the compared paths is 9.45%, on parity8 from d[3] rising to p (330.20 ps against 301.68 ps), so ``paths.worst_pct`` meets its bound of 10% on them with 0.55 points to spare. Paths that the bench does not compare fail the bound: compare4 from a[3] falling to lt, through the load that the a21oi_2 driving gt presents while it switches, and parity8 from d[1] rising to p, through OpenSTA's slew merge. The path's own arcs give -1.33% there, so the slew merge makes 114.1% of OpenSTA's error on that path. The worst arrival from the own arcs is 7.41% (``paths.own_arcs_worst_pct``, compare4 b[1] falling to lt), where OpenSTA gives the same. OpenSTA is the slower on 19 of the 30 arrivals. adder8_fa, the chain of eight fa_1, lies within 1.22% on every arrival.

On the CI sample's mapping, in the CI run of commit 6bd1352, ABC has clkinv_8 as its only inverter, so nand2_1 often drives clkinv_8. The bench found a vector for every path that it took, and adder8 is compared on its paths from b[2], a[2] and a[0] to sum[7], of 11 to 13 cells. One compared path passes xnor2_1 B with A low and four with A high. The largest move of a held side input was 6.11% of VDD (adder8 net _015_, b[2] rising to sum[7]). The 24 arrivals are listed below.

.. list-table::
   :header-rows: 1

   * - Design
     - Start
     - End
     - Start edge
     - Cells
     - OpenSTA (ps)
     - Own arcs (ps)
     - ngspice (ps)
     - OpenSTA error (%)
     - Own arcs error (%)
   * - adder8
     - b[2]
     - sum[7]
     - rise
     - 11
     - 853.40
     - 839.36
     - 854.61
     - -0.14
     - -1.78
   * - adder8
     - b[2]
     - sum[7]
     - fall
     - 11
     - 840.50
     - 824.98
     - 843.01
     - -0.30
     - -2.14
   * - adder8
     - a[2]
     - sum[7]
     - rise
     - 11
     - 854.10
     - 840.10
     - 855.44
     - -0.16
     - -1.79
   * - adder8
     - a[2]
     - sum[7]
     - fall
     - 11
     - 832.80
     - 816.96
     - 834.89
     - -0.25
     - -2.15
   * - adder8
     - a[0]
     - sum[7]
     - rise
     - 13
     - 858.10
     - 846.23
     - 862.13
     - -0.47
     - -1.84
   * - adder8
     - a[0]
     - sum[7]
     - fall
     - 13
     - 745.70
     - 724.95
     - 750.86
     - -0.69
     - -3.45
   * - compare4
     - b[2]
     - gt
     - rise
     - 9
     - 768.90
     - 766.01
     - 826.52
     - -6.97
     - -7.32
   * - compare4
     - b[2]
     - gt
     - fall
     - 9
     - 811.50
     - 806.35
     - 834.86
     - -2.80
     - -3.41
   * - compare4
     - a[3]
     - gt
     - rise
     - 7
     - 757.40
     - 740.44
     - 776.27
     - -2.43
     - -4.62
   * - compare4
     - a[3]
     - gt
     - fall
     - 7
     - 695.80
     - 691.76
     - 733.83
     - -5.18
     - -5.73
   * - compare4
     - a[2]
     - gt
     - rise
     - 8
     - 802.30
     - 797.25
     - 823.31
     - -2.55
     - -3.16
   * - compare4
     - a[2]
     - gt
     - fall
     - 8
     - 787.40
     - 784.92
     - 844.73
     - -6.79
     - -7.08
   * - mux4x4
     - sel[0]
     - y[2]
     - rise
     - 5
     - 224.60
     - 221.97
     - 225.20
     - -0.27
     - -1.44
   * - mux4x4
     - sel[0]
     - y[2]
     - fall
     - 5
     - 238.50
     - 225.32
     - 232.00
     - +2.80
     - -2.88
   * - mux4x4
     - sel[0]
     - y[0]
     - rise
     - 5
     - 217.40
     - 211.13
     - 216.49
     - +0.42
     - -2.47
   * - mux4x4
     - sel[0]
     - y[0]
     - fall
     - 5
     - 233.60
     - 222.65
     - 230.32
     - +1.42
     - -3.33
   * - mux4x4
     - sel[0]
     - y[1]
     - rise
     - 5
     - 217.40
     - 211.13
     - 217.91
     - -0.23
     - -3.11
   * - mux4x4
     - sel[0]
     - y[1]
     - fall
     - 5
     - 233.60
     - 222.65
     - 230.43
     - +1.38
     - -3.37
   * - parity8
     - d[2]
     - p
     - rise
     - 4
     - 383.10
     - 366.84
     - 366.77
     - +4.45
     - +0.02
   * - parity8
     - d[2]
     - p
     - fall
     - 4
     - 294.20
     - 288.75
     - 294.90
     - -0.24
     - -2.09
   * - parity8
     - d[0]
     - p
     - rise
     - 3
     - 309.70
     - 305.80
     - 305.56
     - +1.35
     - +0.08
   * - parity8
     - d[0]
     - p
     - fall
     - 3
     - 340.10
     - 323.49
     - 324.99
     - +4.65
     - -0.46
   * - parity8
     - d[3]
     - p
     - rise
     - 3
     - 330.20
     - 297.67
     - 301.68
     - +9.45
     - -1.33
   * - parity8
     - d[3]
     - p
     - fall
     - 3
     - 318.20
     - 313.64
     - 319.33
     - -0.35
     - -1.78

The worst error of the compared paths is again 9.45%, on parity8 from d[3] rising to p, whose six arrivals are the same as on the whole library. The worst arrival from the own arcs is 7.32% (compare4 b[2] rising to gt). OpenSTA is faster than ngspice on every arrival of compare4, by up to 6.97%, and slower on 8 of the 24 arrivals in all.

Both configurations give the same worst path, parity8 from d[3] rising to p, with the same figures at every stage. It is listed below, each stage with its delay and the transition at its output.

.. list-table::
   :header-rows: 1

   * - Stage
     - Instance
     - Cell and arc
     - Delay, OpenSTA (ps)
     - Delay, own arcs (ps)
     - Delay, ngspice (ps)
     - Transition, OpenSTA (ps)
     - Transition, own arcs (ps)
     - Transition, ngspice (ps)
   * - 0
     - _08_
     - xnor2_1 B rise to Y rise
     - 102.62
     - 102.63
     - 101.75
     - 121.41
     - 52.46
     - 51.97
   * - 1
     - _10_
     - xnor2_1 A rise to Y rise
     - 109.68
     - 93.55
     - 95.00
     - 121.41
     - 51.70
     - 51.61
   * - 2
     - _14_
     - xnor2_1 A rise to Y rise
     - 117.91
     - 101.50
     - 104.94
     - 63.15
     - 62.62
     - 62.97

OpenSTA gives the output of the first stage a transition of 121.41 ps, merged in from another arc, where the stage's own arc gives 52.46 ps and ngspice 51.97 ps. The second stage is read at that transition and comes out 16.13 ps slower than its own arc, which is itself 1.45 ps faster than ngspice, and its output carries the same merged transition into the third stage. The path's own arcs stay within 3.44 ps of ngspice at every stage.

10.1 Pin capacitance on the timed paths
---------------------------------------

Three definitions of the pin capacitance were compared on the CI sample's mapping, each with ``signoff sim signoff/ebbcurrent.toml paths`` at commit 9fd2b2e on a Liberty of the sample. The three files were written from the same cache by ``python -m ebbcurrent lib --corner tt --cells ci``, at commit a65bb60 for the charge to the delay threshold over VDD/2, at commit 9fd2b2e for the charge between the slew thresholds over 0.6 VDD, and at commit 9fd2b2e with the pin measurement changed, in a scratch copy that was not kept, to integrate from the start of the edge to the end of its transient over VDD. Every table, vector and receiver value is the same in the three files, which a diff without their capacitance lines shows. The results are listed below beside the whole library under the written definition, from ``make full`` at commit 9fd2b2e, with errors signed positive where OpenSTA is the slower.

.. list-table::
   :header-rows: 1

   * - Definition
     - Mapping
     - clkinv_8 A rise (fF)
     - clkinv_8 A fall (fF)
     - Arrivals
     - Worst arrival (%)
     - Worst path
     - Worst from own arcs (%)
   * - charge to the delay threshold over VDD/2
     - CI sample
     - 18.552
     - 13.047
     - 24
     - -12.85
     - compare4 b[3] rising to gt
     - -13.19
   * - charge between the slew thresholds over 0.6 VDD (written)
     - CI sample
     - 17.865
     - 16.137
     - 24
     - +9.45
     - parity8 d[3] rising to p
     - -7.32
   * - charge over the whole edge over VDD
     - CI sample
     - 17.975
     - 17.826
     - 24
     - +8.43
     - parity8 d[3] rising to p
     - -4.00
   * - charge between the slew thresholds over 0.6 VDD (written)
     - whole library
     - 17.865
     - 16.137
     - 30
     - +9.45
     - parity8 d[3] rising to p
     - -7.41

The charge to the delay threshold misses the bound of 10% on the CI sample's mapping, where compare4's paths through nand2_1 into clkinv_8 A are timed fast. Both charges over a wider part of the swing meet it, and the charge over the whole edge gives the smallest errors on this mapping. It was measured here alone, from a scratch copy, and the written definition stays the charge between the slew thresholds for the reason of section 4. The bench prints the stage table for the worst path alone. compare4 is not the worst path under the other two definitions, so its stage table exists only for the delay-threshold run, and it is listed below.

.. list-table::
   :header-rows: 1

   * - Stage
     - Instance
     - Cell and arc
     - Delay, OpenSTA (ps)
     - Delay, own arcs (ps)
     - Delay, ngspice (ps)
     - Transition, OpenSTA (ps)
     - Transition, own arcs (ps)
     - Transition, ngspice (ps)
   * - 0
     - _33_
     - xnor2_1 B rise to Y fall
     - 62.04
     - 62.03
     - 58.48
     - 42.17
     - 37.47
     - 38.32
   * - 1
     - _44_
     - nand2_1 B fall to Y rise
     - 53.69
     - 51.59
     - 56.89
     - 36.14
     - 36.07
     - 40.06
   * - 2
     - _45_
     - nand2_1 B rise to Y fall
     - 95.93
     - 95.91
     - 99.42
     - 100.19
     - 100.19
     - 151.03
   * - 3
     - _46_
     - clkinv_8 A fall to Y rise
     - 36.73
     - 36.73
     - 44.62
     - 20.11
     - 20.10
     - 29.38
   * - 4
     - _47_
     - nand2_1 B rise to Y fall
     - 99.74
     - 99.74
     - 105.99
     - 111.82
     - 111.81
     - 165.65
   * - 5
     - _53_
     - nand2_1 A fall to Y rise
     - 201.87
     - 201.86
     - 269.89
     - 210.39
     - 203.33
     - 229.94
   * - 6
     - _54_
     - clkinv_8 A rise to Y fall
     - 39.42
     - 39.22
     - 41.00
     - 34.56
     - 33.85
     - 40.02

Three limits remain in these runs. First, the worst compared arrival lies 0.55 points inside the bound on both mappings. Second, on both it is parity8 from d[3] rising to p at +9.45%, which comes from OpenSTA's slew merge and not from the pin capacitance. The first stage's transition is 121.41 ps in OpenSTA against 51.97 ps in ngspice, the path along its own arcs is at -1.33%, and the merge makes 114.1% of OpenSTA's error. Third, in the delay-threshold run the stage of nand2_1 with its output rising into clkinv_8 A (instance _53_ of compare4) is 68.0 ps fast in OpenSTA, 201.87 ps against 269.89 ps. Its own arc gives the same delay, so the merge plays no part there, and its input transition, from the nand2_1 stage before it, is 111.82 ps in OpenSTA against 165.65 ps in ngspice. Whether that stage holds under the written definition is not known from these runs.

11 First-order arc estimates
============================

Each written arc state is estimated as the sum of 0.69 R_eff C over the nets that switch from its input to its output, found from the cell's netlist by a switch-level view in the arc's side state. R_eff comes from the Release 1 fits, with the devices of a series stack summed, and C is the gate and drain charge on the net, with the load added at the output. The estimate is compared with the Liberty's cell_rise and cell_fall at the fastest slew. The medians per cell, from ``python -m ebbcurrent run --corner tt`` (``reports/first_order_arcs_tt.txt``, 982 points), are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Points
     - Median error (%)
     - Worst error (%)
     - Worst point
   * - clkinv_8
     - 34
     - -25.7
     - -73.0
     - A to Y, output falling, 0.5 fF
   * - nand2_1
     - 68
     - -21.2
     - -67.1
     - B to Y (A), output rising, 0.5 fF
   * - buf_1
     - 20
     - -37.9
     - -53.8
     - A to X, output rising, 0.5 fF
   * - nor3_1
     - 102
     - -30.9
     - -68.6
     - B to Y (!A&!C), output falling, 0.5 fF
   * - a21oi_2
     - 170
     - -34.8
     - -69.5
     - B1 to Y (A1&!A2), output falling, 0.5 fF
   * - mux2i_1
     - 160
     - -27.6
     - -62.5
     - A0 to Y (A1&!S), output rising, 0.5 fF
   * - xnor2_1
     - 98
     - -35.4
     - -66.7
     - A to Y (!B), output rising, 0.5 fF
   * - fa_1
     - 330
     - -42.6
     - -58.2
     - CIN to SUM (!A&!B), output falling, 6.122 fF

The histograms by single-stage and multi-stage arcs and by output edge are ``reports/first_order_arcs_tt.png``. The estimate is short of the measured delay on every cell, and on every cell but fa_1 it is furthest at the smallest load of 0.5 fF. These figures are printed, not bounded.

12 Run cost
===========

The cost of the main job over every cell was measured by ``make bench`` at commit 783ed9d, pinned to two cores with ``taskset -c 6,7`` while ``make full`` ran on six others, from an empty and from a full cache. The results for the device stage, the library build (function decks, the pin charge decks, the refinement passes of each arc state and the writer) and the whole job are listed below.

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
     - 11.7
     - 6.22
     - 1121
   * - cold
     - library build
     - 57
     - 57
     - 32569678
     - 2853.2
     - 4555.8
     - 1.25
     - 1121
   * - cold
     - main job
     - 77
     - 77
     - 33570143
     - 3153.6
     - 4813.7
     - 1.31
     - 1121
   * - warm
     - device stage
     - 7
     - 0
     - 0
     - 8.6
     - 0
     - n/a
     - 893
   * - warm
     - library build
     - 57
     - 0
     - 0
     - 143.3
     - 0
     - n/a
     - 893
   * - warm
     - main job
     - 77
     - 0
     - 0
     - 160.9
     - 0
     - n/a
     - 893

The ideal is the sum of ngspice's analysis times over two workers, and the peak is the resident memory of the whole process tree. The library build of every cell runs at 1.25 of its ideal, within the target of 1.5, because a refined state alone runs again and the decks go to the pool longest first. Its 4555.8 s of analysis cover all 40 arc states, where fa_1 alone took about 5300 s when a refined index was shared by every state of the cell. A warm build still takes 143.3 s outside ngspice, most of it in placing the points of about 10 900 current vectors. The written Liberty of every cell is 6775 kB with its current vectors, above the 2 to 5 MB that the plan expected, and the committed clkinv_8 sample 371 kB.

The CI runs of commits 1a70cd0 and 6bd1352 ran ``bash .ci/run`` on a clean clone of main with an empty HOME, pinned to two cores, the first with ``taskset -c 0,1`` while ``make bench`` ran on two others and the second with ``taskset -c 2,3``. Both ended with SIGNOFF PASS. Their steps are listed below.

.. list-table::
   :header-rows: 1

   * - Step
     - Commit 1a70cd0, wall (s)
     - Commit 6bd1352, wall (s)
   * - apt packages, tools and virtual environment
     - 65
     - 70
   * - unit tests
     - 352 (685 passed)
     - 364 (837 passed, 2 listed misses as xfail)
   * - library of the CI sample from an empty cache (device tables, the four cells and their sample)
     - 474
     - 478
   * - sign-off
     - 635 (logic 45, arcs 46, spec 357, faults 276, partly side by side)
     - 1372 (logic 58, arcs 59, spec 1033, faults 338, partly side by side)
   * - in all
     - 1530
     - 2289

The run of commit 6bd1352 took 2289 s (38.2 minutes), against the 60 that the plan allows and 1.8 minutes inside the 40 past which a change must say what it moves out of CI. It grew by 759 s over commit 1a70cd0, 737 s of it in sign-off, whose spec check now runs the paths bench of the CI sample. That bench ran for 782 s by the times of its log files, most of it after the other benches had ended. CI builds only the sample's tables and library, and sign-off's benches run the playback, fits, ring and taper once, under its own model header. The step 2.4 build of every cell but fa_1 took 3482 s and 4131 s in the same way.

``make full`` builds every cell from the cache and signs off the configuration of every cell. Its run at commit 9fd2b2e, whose record is committed, took 1982 s (33.0 minutes) on two cores, with the library from the cache of an earlier run in 143.3 s. Sign-off's spec check took 1408 s, in which the ccs bench ran for about 20 minutes by the times of its log files, and faults took 332 s, arcs 197 s and logic 198 s, partly side by side. The run at commit 765012c took 545 s in all on six cores, with 125.0 s for the library and spec at 141 s and faults at 247 s, because the main job and the benches found their decks in the cache of the run of commit 783ed9d. That earlier run took 907 s of spec and failed on the ccs bench, whose decks of one point ngspice could not index, which commit 765012c mends.
