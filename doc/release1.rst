==============================
ebbcurrent Release 1 datasheet
==============================

1 Design
========

Release 1 turns the transistors of the sky130_fd_sc_hd cells into current and terminal-charge tables at tt, proves the tables by playing them back in ngspice, fits first-order delay parameters to them and holds those parameters to independent numbers: the model cards, direct step responses, a ring oscillator and a tapered buffer chain. No Liberty is written in this release, so sign-off runs with ``models.no_liberty`` and its specification rows judge the work.

Every figure below, apart from the run cost of section 10, was produced by one run of ``python -m ebbcurrent run --corner tt --reports reports`` with ngspice-45 at tt (25 C, 1.8 V), on the models of ``libs.tech/combined/sky130.lib.spice`` and with buf_1 among the nine cells of the inventory. Its printed figures are committed as ``reports/figures_tt.txt`` and its histograms as ``reports/first_order_errors.png``. The sign-off values of section 9 are the figure lines that this run prints at the end of ``reports/figures_tt.txt``. Sign-off (``signoff run signoff/ebbcurrent.toml``) judges the same rows through benches that rerun the same decks under its own model header.

2 Devices
=========

The inventory reads the nine cells from the kit's netlists and keeps each instance's parameter text as written. It finds the seven devices listed below, all at L 0.15 um.

.. list-table::
   :header-rows: 1

   * - Model
     - W (um)
     - Instances
   * - sky130_fd_pr__nfet_01v8
     - 0.42
     - 21
   * - sky130_fd_pr__nfet_01v8
     - 0.52
     - 2
   * - sky130_fd_pr__nfet_01v8
     - 0.65
     - 23
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.42
     - 12
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.79
     - 2
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 2
   * - sky130_fd_pr__pfet_01v8_hvt
     - 1.0
     - 35

3 Device tables
===============

Each device is swept in one deck: a DC sweep of Vds over Vgs in 25 mV steps and one transient of gate ramps at every Vds row and drain ramps at every Vgs level, each ramp moving 25 mV every 10 ps after a quiet hold. Both axes run 0.4 V past each rail (105 points at 1.8 V), so that a settled output lies inside the table and an overshoot meets measured reverse conduction. The part from 0 to VDD is the 73 by 73 grid of the plan, chosen by index, and every fit and capacitance uses that part alone. Gate and drain charge are the integrals of the terminal currents less the DC current of the same deck, taken along one path and checked along the other. The table file holds the axes, Ids, Qg and Qd on the grid, and a record of the device, its parameter text, W, L, polarity, corner, cache key, ngspice version and the path difference of the charges.

The charge checks below compare the stored swing with a separate transient of the same device, measured by ``tests/test_devices.py``. The gate-on drain swing comes from a drain ramped down and up with the gate at VDD, so that its DC current cancels.

.. list-table::
   :header-rows: 1

   * - Device
     - Swing
     - Stored (fC)
     - Separate transient (fC)
   * - nfet_01v8 W 0.42
     - gate, Vds = 0
     - 0.94910
     - 0.94911
   * - nfet_01v8 W 0.42
     - drain, gate off
     - 0.29905
     - 0.29904
   * - nfet_01v8 W 0.42
     - drain, gate on
     - 0.40409
     - 0.40385
   * - pfet_01v8_hvt W 0.42
     - gate, Vds = 0
     - 0.77011
     - 0.77018
   * - pfet_01v8_hvt W 0.42
     - drain, gate off
     - 0.19292
     - 0.19291
   * - pfet_01v8_hvt W 0.42
     - drain, gate on
     - 0.31452
     - 0.31374

Note that a ramp of 1 ps a step left the pfet gate charge 0.36% short, because its gate lags the ramp by about 0.3 ps. A ramp that starts on the corner of the previous move read the drain charge 0.3% low, so every ramp starts after a hold.

4 Table playback
================

In the DC run each table2D source stands beside its transistor at bias points that the sweep never sampled: the 104 by 104 half-step offsets of the whole grid and 200 points drawn over it with seed 1. In the transient run each of the three nfets is paired with each of the four pfets (12 pairs). The table inverter (current, gate charge and drain charge as table sources) and the transistor inverter are each driven through a kit clkinv_1, so that the gate charge loads a real driver, at slews of 17, 77 and 330 ps and loads of 2.1, 9.3 and 27 fF, on both edges. The delay from the input ramp and the charge drawn by each gate edge are compared, and a point whose table node leaves the grid fails with a ratio of 1000. The worst points are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst point
     - Value
     - Limit
   * - ids_worst_pct
     - nfet_01v8 W 0.42 at Vgs 0.3375 V, Vds -0.3375 V, in the margin (-1.7721 uA against -1.8509 uA)
     - 4.25
     - at most 5
   * - delay_worst_of_bound
     - nfet W 0.42 with pfet W 0.42, rising, 17 ps into 2.1 fF (77.83 ps against 77.66 ps)
     - 0.044
     - at most 1
   * - gate_charge_worst_of_bound
     - nfet W 0.65 with pfet W 0.42, gate falling, 17 ps into 9.3 fF (2.5849 fC against 2.5839 fC)
     - 0.008
     - at most 1

5 First-order fits
==================

The fits follow the inverter delay methods of the lecture "MOS Inverter Dynamic Performance, Ring Oscillator, Interconnect Delay, Driving Large Load" (Penn ESE 570, slides 3 to 17) and use the tables alone. R_eff is tau / (ln 2 Cload) with the load alone, so it does not depend on the load. Cg is the gate swing at Vds = 0 and Cd the drain swing with the gate off, each over VDD and W. Cgg is the slope of the gate charge over the last 0.1 V below VDD at Vds = 0. The fitted values are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Edge
     - R_eff, average current (ohm)
     - R_eff, differential equation (ohm)
     - Cg (fF/um)
     - Cd (fF/um)
     - Cgg (fF/um)
   * - nfet_01v8 W 0.42
     - fall
     - 7421
     - 7402
     - 1.2554
     - 0.3956
     - 1.5133
   * - nfet_01v8 W 0.52
     - fall
     - 5997
     - 5981
     - 1.2578
     - 0.3956
     - 1.5135
   * - nfet_01v8 W 0.65
     - fall
     - 4644
     - 4633
     - 1.2590
     - 0.3956
     - 1.5136
   * - pfet_01v8_hvt W 0.42
     - rise
     - 25504
     - 25254
     - 1.0187
     - 0.2552
     - 1.3476
   * - pfet_01v8_hvt W 0.79
     - rise
     - 13458
     - 13356
     - 1.0115
     - 0.2552
     - 1.3470
   * - pfet_01v8_hvt W 0.84
     - rise
     - 12665
     - 12572
     - 1.0092
     - 0.2552
     - 1.3467
   * - pfet_01v8_hvt W 1.0
     - rise
     - 10688
     - 10616
     - 1.0029
     - 0.2552
     - 1.3461

5.1 Scaling law
---------------

With kappa = W / Wu and Wu the least width of each model, R kappa and C / kappa spread across the widths as listed below. The figure ``fits.scaling_spread_pct`` is the worst of them.

.. list-table::
   :header-rows: 1

   * - Model
     - R, average (%)
     - R, differential (%)
     - Cg (%)
     - Cd (%)
   * - nfet_01v8
     - 3.31
     - 3.28
     - 0.28
     - 0.01
   * - pfet_01v8_hvt
     - 0.75
     - 0.62
     - 1.57
     - 0.01

5.2 Independent checks
----------------------

The gate capacitance in strong inversion is compared with Coxe (L - 2 DLC) + CGSO + CGDO, where TOXE, DLC, CGSO and CGDO are those of the bin that ngspice picks for the kit's parameter text (nfet: TOXE 4.148 nm, DLC 9.879 nm, CGSO and CGDO 0.2449 fF/um; pfet: 4.23 nm, -2.56 nm, 0.0593 fF/um). The hand values are 1.5741 fF/um for the nfet and 1.3850 fF/um for the pfet, so the ratios of the tables to them are 0.961 to 0.962 for the three nfets and 0.972 to 0.973 for the four pfets.

Each tau is compared with a direct step response (1 ps input edge) of an inverter made of an nfet and a pfet of the inventory into 10 fF, for each of the 12 pairs. The estimate is 0.69 R_eff (Cload + Cd W of both devices), built from the published values of the table above, so that an error in R_eff or Cd moves it. It leaves out the input coupling, which is the known error of a step-input first-order model. The comparison is listed below.

.. list-table::
   :header-rows: 1

   * - Inverter (n / p W in um)
     - Edge
     - Step (ps)
     - DE (ps)
     - Average (ps)
     - DE error (%)
     - Average error (%)
   * - 0.42 / 0.42
     - fall
     - 56.47
     - 52.71
     - 52.84
     - 6.67
     - 6.43
   * - 0.42 / 0.42
     - rise
     - 191.72
     - 179.83
     - 181.62
     - 6.20
     - 5.27
   * - 0.42 / 0.79
     - fall
     - 58.51
     - 53.19
     - 53.33
     - 9.09
     - 8.86
   * - 0.42 / 0.79
     - rise
     - 103.93
     - 95.98
     - 96.71
     - 7.65
     - 6.94
   * - 0.42 / 0.84
     - fall
     - 58.78
     - 53.26
     - 53.40
     - 9.39
     - 9.15
   * - 0.42 / 0.84
     - rise
     - 98.14
     - 90.46
     - 91.13
     - 7.83
     - 7.14
   * - 0.42 / 1.0
     - fall
     - 59.62
     - 53.47
     - 53.61
     - 10.31
     - 10.08
   * - 0.42 / 1.0
     - rise
     - 83.72
     - 76.69
     - 77.21
     - 8.40
     - 7.77
   * - 0.52 / 0.42
     - fall
     - 46.16
     - 42.75
     - 42.87
     - 7.38
     - 7.13
   * - 0.52 / 0.42
     - rise
     - 194.32
     - 180.53
     - 182.31
     - 7.10
     - 6.18
   * - 0.52 / 0.79
     - fall
     - 47.81
     - 43.15
     - 43.26
     - 9.75
     - 9.51
   * - 0.52 / 0.79
     - rise
     - 105.28
     - 96.35
     - 97.08
     - 8.49
     - 7.79
   * - 0.52 / 0.84
     - fall
     - 48.02
     - 43.20
     - 43.32
     - 10.04
     - 9.80
   * - 0.52 / 0.84
     - rise
     - 99.42
     - 90.80
     - 91.48
     - 8.67
     - 7.99
   * - 0.52 / 1.0
     - fall
     - 48.70
     - 43.37
     - 43.49
     - 10.94
     - 10.70
   * - 0.52 / 1.0
     - rise
     - 84.79
     - 76.98
     - 77.50
     - 9.21
     - 8.60
   * - 0.65 / 0.42
     - fall
     - 36.31
     - 33.28
     - 33.37
     - 8.33
     - 8.10
   * - 0.65 / 0.42
     - rise
     - 197.67
     - 181.43
     - 183.22
     - 8.22
     - 7.31
   * - 0.65 / 0.79
     - fall
     - 37.58
     - 33.58
     - 33.67
     - 10.63
     - 10.41
   * - 0.65 / 0.79
     - rise
     - 107.04
     - 96.82
     - 97.56
     - 9.54
     - 8.85
   * - 0.65 / 0.84
     - fall
     - 37.75
     - 33.63
     - 33.71
     - 10.92
     - 10.69
   * - 0.65 / 0.84
     - rise
     - 101.07
     - 91.25
     - 91.93
     - 9.71
     - 9.04
   * - 0.65 / 1.0
     - fall
     - 38.27
     - 33.76
     - 33.84
     - 11.79
     - 11.57
   * - 0.65 / 1.0
     - rise
     - 86.18
     - 77.36
     - 77.88
     - 10.24
     - 9.63

6 Ring oscillator
=================

An 11-stage ring of clkinv_1, each stage loaded only by the next, is started with its first node held low. Five periods after the first two give tau_p = 1 / (2 n f) = 29.20 ps. One clkinv_1 stage in a chain of five, driven through two stages and loaded by two, falls in 28.56 ps and rises in 29.75 ps, a mean 0.16% from the ring. The first-order estimate 0.69 R_eff (Cd + Cg) of clkinv_1, with its two pfets in parallel, is 13.37 ps by the differential equation and 13.43 ps by average current, 54% short of the ring. The estimate leaves out the input slope, which in the ring is as slow as the output, so this row is printed without a bound.

7 Tapered buffer
================

The root of a (ln a - 1) = Cd / Cg for Cd = 2 Cg is 4.319, which is 0.71% from the 4.35 read from the graph of slide 62 of the lecture, and N = ln(100) / ln a - 1 = 2.15 rounds up to 3 stages. For the clkinv_1 devices the tables give Cd / Cg = 0.268 and a_opt = 2.974.

The swept chains scale every clkinv_1 device by a^i, use the nearest whole number of stages for a fanout of 100 and drive 100 times the measured input capacitance of the first stage (2.453 fF, against 2.223 fF of gate charge over VDD in the tables, the rest being input coupling). A 40 ps ramp drives every chain, and both edges are averaged. The fastest swept chain is at a = 3.0 (242.79 ps, 4 stages), and the chain at a_opt takes 242.61 ps, so the penalty is 0. The delay rises to 296.60 ps at a = 2 (7 stages) and to 307.35 ps at a = 8 (2 stages).

8 Error histograms
==================

The histograms of ``reports/first_order_errors.png`` show the signed error of both first-order estimates against the step responses (24 edges), the ring (one period) and the chains (26 chains). The step estimates lie 5 to 12% short, the ring estimate 54% short and the chain estimates 19 to 45% short. The chain error is largest at small a, where each stage is lightly loaded and its input slope weighs most. The estimates are reports only and are never written to Liberty.

9 Sign-off rows
===============

The rows of ``signoff/ebbcurrent.toml`` and the values printed for them at the end of ``reports/figures_tt.txt`` are listed below. The first three are accuracy gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - playback.ids_worst_pct
     - 4.25
     - at most 5
   * - playback.delay_worst_of_bound
     - 0.044
     - at most 1
   * - playback.gate_charge_worst_of_bound
     - 0.008
     - at most 1
   * - fits.scaling_spread_pct
     - 3.31
     - at most 10
   * - fits.cg_hand_ratio_n
     - 0.961
     - 0.7 to 1.43
   * - fits.cg_hand_ratio_p
     - 0.972
     - 0.7 to 1.43
   * - fits.de_step_worst_pct
     - 11.79
     - at most 25
   * - fits.avg_step_worst_pct
     - 11.57
     - at most 35
   * - ring.tau_p_ps
     - 29.20
     - printed
   * - ring.stage_check_pct
     - 0.16
     - at most 10
   * - ring.tau_error_pct, ring.tau_error_avg_pct
     - -54.2, -54.0
     - printed (stretch)
   * - taper.slide_aopt_error_pct
     - 0.71
     - at most 1
   * - taper.slide_stages
     - 3
     - exactly 3
   * - taper.aopt, taper.best_ratio
     - 2.974, 3.0
     - printed
   * - taper.aopt_delay_penalty_pct
     - 0
     - at most 5

The planted faults of this release are caught by sign-off's faults check on a value. In ``signoff run signoff/ebbcurrent.toml`` with buf_1 in the inventory, W taken in metres turns ``fits.cg_hand_ratio_n`` into 961575, the exchanged n and p tables at W 0.42 turn ``playback.ids_worst_pct`` into 1671.22, and an effective resistance written at twice its value turns ``fits.de_step_worst_pct`` into 87.60.

10 Run cost
===========

``make bench`` runs the main job twice in a scratch folder, first from an empty cache and then from the cache it filled, with two workers. The figures below were measured on an 8-core machine before buf_1 joined the inventory, with 16 decks, and the datasheet of Release 2 gives the cost measured since.

.. list-table::
   :header-rows: 1

   * - Cache
     - Decks
     - Decks simulated
     - Data points
     - Wall (s)
     - ngspice analysis (s)
     - Wall over ideal
     - Peak memory (MB)
   * - cold
     - 16
     - 16
     - 814319
     - 125.6
     - 95.1
     - 2.64
     - 663
   * - warm
     - 16
     - 0
     - 0
     - 6.8
     - 0
     - n/a
     - 286

The ideal is the sum of ngspice's analysis times over two workers. Most of the difference is model loading, about 5 s a deck, and the two long decks (transient playback and the taper sweep, about 45 s each), which run while the other worker has little to do.
