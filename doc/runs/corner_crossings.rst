.. =============================================================================
.. corner_crossings.rst   benches at the crossings of the ranges
.. =============================================================================

=====================================
Runs at the corner crossings
=====================================

1. Crossings
============

The three sign-off corners pair the slow process with low supply, cold and
wcs passives, and the fast process with high supply, hot and bcs passives.
Six further combinations that the specification's ranges allow were run
once, outside CI. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Name
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt_wcs
     - tt
     - 1.20
     - 27
     - wcs
   * - tt_bcs
     - tt
     - 1.20
     - 27
     - bcs
   * - ss_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_wcs
     - ff
     - 1.32
     - 125
     - wcs
   * - ss_hot
     - ss
     - 1.08
     - 125
     - wcs
   * - ff_low
     - ff
     - 1.08
     - 125
     - bcs

The locked corners fix the passives, and a configuration that includes the
locked limits cannot add corners of its own. The crossings therefore have
their own configuration, doc/runs/crossings/sar_crossings.toml, with the same
cells, benches and options as the sign-off configuration and copies of its
rows at the specification's limits. Like the sign-off configuration it
lists the drawn comparator, so every bench ran with the extracted comparator
and the other blocks as schematics. Each bench was run once with `signoff sim
doc/runs/crossings/sar_crossings.toml BENCH`, on 2026-12-26, without
mismatch.

2. Results
==========

The figures at the six crossings are given in the following table, with the
limits of the specification beside them. Total power is specified at typical
transistors and supply, so the power bench ran at tt_wcs and tt_bcs only.

.. list-table::
   :header-rows: 1

   * - Bench (figure)
     - Limit
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
     - ss_hot
     - ff_low
   * - dc_codes (fit_error_lsb)
     - 3
     - 0.405
     - 0.310
     - 0.452
     - 0.570
     - 0.582
     - 0.392
   * - dc_codes (gain_error_pct)
     -
     - 1.98
     - 2.18
     - 2.09
     - 1.87
     - 1.84
     - 2.02
   * - cal_offset (residual_offset_mv)
     - 2.5
     - 0.575
     - 0.575
     - 0.460
     - 0.716
     - 0.703
     - 0.756
   * - power (total_uw)
     - 15
     - 5.655
     - 5.382
     -
     -
     -
     -
   * - hold_droop (droop_lsb)
     - 0.5
     - 0.007
     - 0.031
     - 0.138
     - 0.249
     - 0.066
     - 0.298
   * - hold_droop (stress_v)
     - 1.65
     - 1.617
     - 1.549
     - 1.542
     - 1.626
     - 1.569
     - 1.415
   * - decision_time (decision_ns)
     - 20
     - 5.58
     - 5.57
     - 6.59
     - 6.22
     - 9.27
     - 7.14
   * - comparator_energy (energy_fj)
     - 500
     - 242.2
     - 242.1
     - 174.6
     - 403.1
     - 199.2
     - 269.2
   * - comparator_noise (input_noise_mv)
     - 0.6
     - 0.133
     - 0.133
     - 0.103
     - 0.175
     - 0.173
     - 0.186

Every figure meets its limit, so no crossing needs a row of its own beyond
the two noise rows that the sign-off configuration already has. The largest
hold droop is at the fast process and 125 C, where leakage dominates, and
the bcs capacitors (ff_low) give it the smaller plate. The switch stress is
highest at 1.32 V with wcs capacitors (1.626 V against the kit's 1.65 V).
The slow process at 125 C gives the longest decision and the largest
dc_codes fit error, and the calibration trim code is 31 at every crossing.

The power at tt_wcs is split into 1.450 uW analog, 0.782 uW reference and
3.423 uW logic, and at tt_bcs into 1.319 uW, 0.650 uW and 3.412 uW. The
reference power follows the capacitance of the arrays.

3. Comparator with the early reset
==================================

The table above was run with the first drawn comparator. After the
comparator gained its early reset, with the reset qualified by the SR latch, and was redrawn, its four short benches
were run again at the six crossings with `signoff sim
doc/runs/crossings/sar_crossings.toml decision_time comparator_energy
comparator_noise hold_droop -j 6` (extracted comparator, other blocks as
schematics, no mismatch). hold_droop now loads the plates with the clocked
comparator. The figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - Bench (figure)
     - Limit
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
     - ss_hot
     - ff_low
   * - hold_droop (droop_lsb)
     - 0.5
     - 0.020
     - 0.021
     - 0.137
     - 0.334
     - 0.052
     - 0.374
   * - hold_droop (droop_comparator_lsb)
     -
     - 0.013
     - 0.016
     - 0.004
     - 0.089
     - 0.006
     - 0.080
   * - hold_droop (stress_v)
     - 1.65
     - 1.623
     - 1.562
     - 1.525
     - 1.630
     - 1.562
     - 1.436
   * - decision_time (decision_ns)
     - 20
     - 7.81
     - 7.81
     - 9.10
     - 8.71
     - 13.17
     - 10.23
   * - comparator_energy (energy_fj)
     - 500
     - 289.3
     - 289.3
     - 213.2
     - 481.4
     - 235.0
     - 317.1
   * - comparator_noise (input_noise_mv)
     - 0.6
     - 0.153
     - 0.153
     - 0.117
     - 0.204
     - 0.201
     - 0.205

Every figure meets its limit. The slow process at 125 C still gives the
longest decision, now 13.2 ns against 20 ns, because the redrawn second stage
and the reset logic carry more wiring. The switch stress at ff_wcs is
1.630 V against the kit's 1.65 V, a figure of the sampling switches.

4. Earlier noise runs
=====================

An earlier run of comparator_noise at ff, 1.08 V, 125 C read 0.652 mV, above
the limit. The cause was in the bench, which took the noise at a point after
the decision, where the input pair is in triode, and over too narrow a band.
The mended bench and its checks are described in the noise crossing record.
Both supply and temperature crossings are rows of the sign-off
configuration (comparator_noise_fast_low_supply and comparator_noise_slow_hot).
