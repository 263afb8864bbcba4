==============================
ebbcurrent Release 1 datasheet
==============================

1 Design
========

Release 1 turns the transistors of the sky130_fd_sc_hd cells into current and terminal-charge tables at tt, proves the tables by playing them back in ngspice, fits first-order delay parameters to them and holds those parameters to independent numbers: the model cards, direct step responses, a ring oscillator and a tapered buffer chain. No Liberty is written in this release, so sign-off runs with ``models.no_liberty`` and its specification rows judge the work.

Every figure below was produced by one run of ``python -m ebbcurrent run --corner tt --reports reports`` with ngspice-45 at tt (25 C, 1.8 V), on the models of ``libs.tech/combined/sky130.lib.spice``. Its printed figures are committed as ``reports/figures_tt.txt`` and its histograms as ``reports/first_order_errors.png``. The sign-off figures come from ``signoff run signoff/ebbcurrent.toml``, whose benches rerun the same decks under sign-off's own model header and printed the same values.

2 Devices
=========

The inventory reads the eight cells from the kit's netlists and keeps each instance's parameter text as written. It finds the five devices listed below, all at L 0.15 um.

.. list-table::
   :header-rows: 1

   * - Model
     - W (um)
     - Instances
   * - sky130_fd_pr__nfet_01v8
     - 0.42
     - 21
   * - sky130_fd_pr__nfet_01v8
     - 0.65
     - 23
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.42
     - 12
   * - sky130_fd_pr__pfet_01v8_hvt
     - 0.84
     - 2
   * - sky130_fd_pr__pfet_01v8_hvt
     - 1.0
     - 35

3 Device tables
===============

Each device is swept in one deck: a DC sweep of Vds over Vgs from 0 to VDD in 25 mV steps (73 by 73 points at 1.8 V) and one transient of gate ramps at every Vds row and drain ramps at every Vgs level, each ramp moving 25 mV every 10 ps after a quiet hold. Gate and drain charge are the integrals of the terminal currents less the DC current of the same deck, taken along one path and checked along the other. The table file holds the axes, Ids, Qg and Qd on the grid, and a record of the device, its parameter text, W, L, polarity, corner, cache key, ngspice version and the path difference of the charges.

The charge checks below compare the stored swing with a separate transient of the same device, measured by ``tests/test_devices.py``. The gate-on drain swing comes from a drain ramped down and up with the gate at VDD, so that its DC current cancels.

.. list-table::
   :header-rows: 1

   * - Device
     - Swing
     - Stored (fC)
     - Separate transient (fC)
   * - nfet_01v8 W 0.42
     - gate, Vds = 0
     - 0.94908
     - 0.94911
   * - nfet_01v8 W 0.42
     - drain, gate off
     - 0.29904
     - 0.29904
   * - nfet_01v8 W 0.42
     - drain, gate on
     - 0.40406
     - 0.40385
   * - pfet_01v8_hvt W 0.42
     - gate, Vds = 0
     - 0.77010
     - 0.77018
   * - pfet_01v8_hvt W 0.42
     - drain, gate off
     - 0.19291
     - 0.19291
   * - pfet_01v8_hvt W 0.42
     - drain, gate on
     - 0.31442
     - 0.31374

Note that a ramp of 1 ps a step left the pfet gate charge 0.36% short, because its gate lags the ramp by about 0.3 ps. A ramp that starts on the corner of the previous move read the drain charge 0.3% low, so every ramp starts after a hold.

4 Table playback
================

In the DC run each table2D source stands beside its transistor at bias points that the sweep never sampled: the 72 by 72 half-step offsets and 200 points drawn with seed 1. In the transient run each nfet is paired with each pfet, and the table inverter (current, gate charge and drain charge as table sources) is compared with the transistor inverter at slews of 17, 77 and 330 ps and loads of 2.1, 9.3 and 27 fF, on both edges. Reverse conduction past a rail is carried by a second current source with source and drain exchanged, because table2D holds its edge value outside the grid. The worst points are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst point
     - Value
     - Limit
   * - ids_worst_pct
     - nfet_01v8 W 0.42 at Vgs 0.9875 V, Vds 0.0125 V (1.7303 uA against 1.6745 uA)
     - 3.01
     - at most 5
   * - delay_worst_of_bound
     - nfet W 0.65 with pfet W 0.42, rising, 17 ps into 2.1 fF (61.66 ps against 61.21 ps)
     - 0.145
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
     - 7535
     - 7516
     - 1.2554
     - 0.3956
     - 1.5133
   * - nfet_01v8 W 0.65
     - fall
     - 4755
     - 4743
     - 1.2589
     - 0.3956
     - 1.5136
   * - pfet_01v8_hvt W 0.42
     - rise
     - 25753
     - 25501
     - 1.0187
     - 0.2552
     - 1.3476
   * - pfet_01v8_hvt W 0.84
     - rise
     - 12911
     - 12817
     - 1.0092
     - 0.2552
     - 1.3467
   * - pfet_01v8_hvt W 1.0
     - rise
     - 10936
     - 10863
     - 1.0029
     - 0.2551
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
     - 2.40
     - 2.39
     - 0.28
     - 0.01
   * - pfet_01v8_hvt
     - 1.10
     - 1.42
     - 1.57
     - 0.01

5.2 Independent checks
----------------------

The gate capacitance in strong inversion is compared with Coxe (L - 2 DLC) + CGSO + CGDO, where TOXE, DLC, CGSO and CGDO are those of the bin that ngspice picks for the kit's parameter text (nfet: TOXE 4.148 nm, DLC 9.879 nm, CGSO and CGDO 0.2449 fF/um; pfet: 4.23 nm, -2.56 nm, 0.0593 fF/um). The hand values are 1.5741 fF/um for the nfet and 1.3850 fF/um for the pfet, so the ratios are 0.961 and 0.972.

Each tau is compared with a direct step response (1 ps input edge) of an inverter made of an nfet and a pfet of the inventory into 10 fF. The estimates hold the drain charge of both devices but not the input coupling, which is the known error of a step-input first-order model. The comparison is listed below.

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
     - 52.70
     - 52.84
     - 6.68
     - 6.43
   * - 0.42 / 0.42
     - rise
     - 191.72
     - 179.88
     - 181.67
     - 6.18
     - 5.24
   * - 0.42 / 0.84
     - fall
     - 58.78
     - 53.31
     - 53.45
     - 9.30
     - 9.06
   * - 0.42 / 0.84
     - rise
     - 98.14
     - 90.40
     - 91.07
     - 7.89
     - 7.21
   * - 0.42 / 1.0
     - fall
     - 59.62
     - 53.54
     - 53.68
     - 10.19
     - 9.95
   * - 0.42 / 1.0
     - rise
     - 83.72
     - 76.61
     - 77.12
     - 8.49
     - 7.87
   * - 0.65 / 0.42
     - fall
     - 36.31
     - 33.26
     - 33.34
     - 8.40
     - 8.17
   * - 0.65 / 0.42
     - rise
     - 197.67
     - 181.59
     - 183.40
     - 8.13
     - 7.22
   * - 0.65 / 0.84
     - fall
     - 37.75
     - 33.64
     - 33.72
     - 10.89
     - 10.66
   * - 0.65 / 0.84
     - rise
     - 101.07
     - 91.25
     - 91.93
     - 9.72
     - 9.05
   * - 0.65 / 1.0
     - fall
     - 38.27
     - 33.78
     - 33.87
     - 11.73
     - 11.50
   * - 0.65 / 1.0
     - rise
     - 86.18
     - 77.32
     - 77.85
     - 10.28
     - 9.67

6 Ring oscillator
=================

An 11-stage ring of clkinv_1, each stage loaded only by the next, is started with its first node held low. Five periods after the first two give tau_p = 1 / (2 n f) = 29.20 ps. One clkinv_1 stage in a chain of five, driven through two stages and loaded by two, falls in 28.56 ps and rises in 29.75 ps, a mean 0.15% from the ring. The first-order estimate 0.69 R_eff (Cd + Cg) of clkinv_1, with its two pfets in parallel, is 13.60 ps by the differential equation and 13.66 ps by average current, 53% short of the ring. The estimate leaves out the input slope, which in the ring is as slow as the output, so this row is printed without a bound.

7 Tapered buffer
================

The root of a (ln a - 1) = Cd / Cg for Cd = 2 Cg is 4.319, which is 0.71% from the 4.35 read from the graph of slide 62 of the lecture, and N = ln(100) / ln a - 1 = 2.15 rounds up to 3 stages. For the clkinv_1 devices the tables give Cd / Cg = 0.268 and a_opt = 2.974.

The swept chains scale every clkinv_1 device by a^i, use the nearest whole number of stages for a fanout of 100 and drive 100 times the measured input capacitance of the first stage (2.453 fF, against 2.223 fF of gate charge over VDD in the tables, the rest being input coupling). A 40 ps ramp drives every chain, and both edges are averaged. The fastest swept chain is at a = 3.0 (242.79 ps, 4 stages), and the chain at a_opt takes 242.61 ps, so the penalty is 0. The delay rises to 296.60 ps at a = 2 (7 stages) and to 307.35 ps at a = 8 (2 stages).

8 Error histograms
==================

The histograms of ``reports/first_order_errors.png`` show the signed error of both first-order estimates against the step responses (12 edges), the ring (one period) and the chains (26 chains). The step estimates lie 5 to 12% short, the ring estimate 53% short and the chain estimates 16 to 44% short. The chain error is largest where each stage is lightly loaded and the input slope weighs most. The estimates are reports only and are never written to Liberty.

9 Sign-off rows
===============

The rows of ``signoff/ebbcurrent.toml`` and their measured values are listed below. The first two are accuracy gates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - playback.ids_worst_pct
     - 3.01
     - at most 5
   * - playback.delay_worst_of_bound
     - 0.145
     - at most 1
   * - fits.scaling_spread_pct
     - 2.40
     - at most 10
   * - fits.cg_hand_ratio_n
     - 0.961
     - 0.7 to 1.43
   * - fits.cg_hand_ratio_p
     - 0.972
     - 0.7 to 1.43
   * - fits.de_step_worst_pct
     - 11.73
     - at most 25
   * - fits.avg_step_worst_pct
     - 11.50
     - at most 35
   * - ring.tau_p_ps
     - 29.20
     - printed
   * - ring.stage_check_pct
     - 0.15
     - at most 10
   * - ring.tau_error_pct, ring.tau_error_avg_pct
     - -53.4, -53.2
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

The two planted faults of this release are caught by sign-off's faults check on a value: W taken in metres turns ``fits.cg_hand_ratio_n`` into 961573, and the exchanged n and p tables at W 0.42 turn ``playback.ids_worst_pct`` into 1645.67.
