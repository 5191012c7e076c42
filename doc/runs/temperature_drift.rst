.. =============================================================================
.. temperature_drift.rst  residual offset after a cold calibration, hot
.. =============================================================================

==============================================
andcal-sar offset drift after calibration
==============================================

1. Drift of a held trim code
============================

The offset trim switches MOS capacitance onto intP and intN. The trip-point
shift that one trim unit gives is set by the input pair's I/gm, which in weak
inversion is proportional to absolute temperature, while the threshold
mismatch that the trim cancels stays nearly constant. The controller keeps its
trim code until rst_n is pulsed again, so a code found at one temperature
over- or under-corrects at another, and the residual offset grows with the
temperature change since cal_done.

2. Measurement
==============

Every mismatch sample was simulated three times at the typical process and
1.2 V, with the same seed, so every run drew the same mismatch:

1. cal_offset at -40 C, run by signoff, gives the cold trim code and the cold
   residual.
2. trim_hold at 125 C holds the trim bits at the cold code with bench sources
   through 10 kOhm. It has the comparator, clock buffer, input network and
   tracking loop of cal_offset and gives the trip point with the cold code.
3. cal_offset at 125 C gives the residual of a fresh calibration.

The two hot runs reuse the header of the cold run deck that signoff wrote
(models with their mismatch sections, seed, vdd and vref, cells), with only
the temperature changed. The drift of a sample is the change of its signed
trip point with the held code over the 165 C span, taken as linear.

The run was `make drift DRIFT_SAMPLES=20 DRIFT_JOBS=2` on 2026-12-26, with the
drawn and extracted comparator that the sign-off configuration now lists
(seeds 1 to 20, the mismatch samples of CI). It took 78 minutes on two cores,
and every run of it finished.

3. Results
==========

The following table lists every sample. Residuals are magnitudes in mV, and
the drift is the signed change of the trip point with the held code.

.. list-table::
   :header-rows: 1

   * - Seed
     - Cold code
     - Cold residual (mV)
     - Hot residual, cold code (mV)
     - Fresh hot code
     - Fresh hot residual (mV)
     - Drift (uV/C)
   * - 1
     - 35
     - 0.455
     - 0.248
     - 34
     - 0.744
     - -4.3
   * - 2
     - 28
     - 0.411
     - 1.685
     - 29
     - 0.657
     - +7.7
   * - 3
     - 31
     - 0.636
     - 1.317
     - 32
     - 0.247
     - +4.1
   * - 4
     - 29
     - 0.069
     - 1.416
     - 30
     - 0.385
     - +8.2
   * - 5
     - 30
     - 0.179
     - 2.110
     - 32
     - 0.010
     - +11.7
   * - 6
     - 33
     - 0.070
     - 0.013
     - 33
     - 0.012
     - -0.3
   * - 7
     - 33
     - 0.315
     - 1.327
     - 31
     - 0.783
     - -9.9
   * - 8
     - 27
     - 0.413
     - 2.348
     - 29
     - 0.296
     - +11.7
   * - 9
     - 35
     - 0.261
     - 0.818
     - 34
     - 0.189
     - -6.5
   * - 10
     - 29
     - 0.189
     - 0.120
     - 29
     - 0.115
     - -0.4
   * - 11
     - 39
     - 0.066
     - 1.970
     - 37
     - 0.074
     - -12.3
   * - 12
     - 26
     - 0.022
     - 1.245
     - 27
     - 0.239
     - +7.4
   * - 13
     - 35
     - 0.412
     - 0.485
     - 34
     - 0.547
     - -5.4
   * - 14
     - 32
     - 0.498
     - 0.727
     - 32
     - 0.722
     - +1.4
   * - 15
     - 32
     - 0.616
     - 0.128
     - 31
     - 0.860
     - -4.5
   * - 16
     - 43
     - 0.106
     - 3.020
     - 40
     - 0.109
     - -18.9
   * - 17
     - 31
     - 0.223
     - 0.396
     - 31
     - 0.406
     - +1.1
   * - 18
     - 24
     - 0.059
     - 2.606
     - 26
     - 0.524
     - +15.4
   * - 19
     - 29
     - 0.375
     - 1.502
     - 30
     - 0.443
     - +6.8
   * - 20
     - 27
     - 0.107
     - 0.945
     - 27
     - 0.957
     - +5.1

Two of the 20 samples exceed the specification's 2.5 mV residual limit at
125 C with the cold code, seed 16 (3.02 mV) and seed 18 (2.61 mV). Every
fresh calibration stays within it (0.96 mV at most). Seed 16 has the largest
untrimmed offset of the run (7.3 mV at -40 C), so its cold code lies 11
steps above mid, and the larger trim step at 125 C overcorrects it by 3 mV.

Where the fresh calibration at 125 C found the cold code again (seeds 6, 10,
14, 17 and 20), the held-code bench and cal_offset agree within 12 uV.

4. Recalibration after a temperature change
===========================================

The drift rates of the 20 samples have a mean of +0.9 uV/C and a standard
deviation of 8.9 uV/C, and the steepest is 18.9 uV/C (seed 16). A drift rate
three standard deviations beyond the mean is 27.5 uV/C.

The temperature change that a part may see after cal_done is the margin that
its calibration leaves below 2.5 mV, divided by its drift rate. The allowed
changes for three budgets are given in the following table.

.. list-table::
   :header-rows: 1

   * - Residual after calibration
     - Margin (mV)
     - Worst of 20 samples (C)
     - Three standard deviations (C)
   * - Each sample's own cold residual
     - 1.86 to 2.48
     - 126
     - 67 (worst cold residual, 0.64 mV)
   * - Worst calibration of this run (0.96 mV, fresh at 125 C)
     - 1.54
     - 81
     - 56
   * - Worst calibration of the sign-off runs (1.24 mV, ff_hot)
     - 1.26
     - 66
     - 45

A part can be calibrated at any corner, and the sign-off runs of cal_offset
over 20 samples at every corner leave up to 1.24 mV at ff_hot (seed 101 on
the schematics, calibration convergence record). The rule therefore takes
the last row: rst_n must be pulsed again after the die temperature has
changed by more than 45 C since cal_done. It replaces the 50 C of the first
ten-sample run, whose residual budget (1.03 mV) did not include the fast
corner.

5. Check at 27 C and 72 C
=========================

`make drift-warm` calibrates the same 20 samples at 27 C and holds their codes
at 72 C, 27 C plus the allowed change. The run, on 2026-12-26 with five runs
at a time, took 35 minutes, and every run of it finished. Its samples are
listed in the following table, with the columns of section 3 for 27 C and
72 C.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code at 27 C
     - Residual at 27 C (mV)
     - Residual at 72 C, held code (mV)
     - Fresh code at 72 C
     - Fresh residual at 72 C (mV)
     - Drift (uV/C)
   * - 1
     - 35
     - 0.210
     - 0.011
     - 35
     - 0.007
     - -4.4
   * - 2
     - 29
     - 0.089
     - 0.342
     - 29
     - 0.345
     - +5.6
   * - 3
     - 32
     - 0.092
     - 0.167
     - 32
     - 0.163
     - +1.7
   * - 4
     - 29
     - 0.575
     - 0.939
     - 30
     - 0.032
     - +8.1
   * - 5
     - 31
     - 0.072
     - 0.503
     - 31
     - 0.502
     - +9.6
   * - 6
     - 33
     - 0.048
     - 0.039
     - 33
     - 0.030
     - -0.2
   * - 7
     - 32
     - 0.531
     - 0.182
     - 32
     - 0.190
     - -7.8
   * - 8
     - 28
     - 0.332
     - 0.768
     - 28
     - 0.767
     - +9.7
   * - 9
     - 34
     - 0.628
     - 0.435
     - 34
     - 0.427
     - -4.3
   * - 10
     - 29
     - 0.193
     - 0.164
     - 29
     - 0.170
     - -0.6
   * - 11
     - 38
     - 0.114
     - 0.329
     - 37
     - 0.536
     - -9.8
   * - 12
     - 26
     - 0.493
     - 0.818
     - 26
     - 0.838
     - +7.2
   * - 13
     - 35
     - 0.092
     - 0.166
     - 34
     - 0.742
     - -5.7
   * - 14
     - 32
     - 0.571
     - 0.641
     - 32
     - 0.643
     - +1.6
   * - 15
     - 32
     - 0.349
     - 0.156
     - 32
     - 0.152
     - -4.3
   * - 16
     - 41
     - 0.546
     - 0.078
     - 40
     - 0.795
     - -13.9
   * - 17
     - 31
     - 0.285
     - 0.344
     - 31
     - 0.345
     - +1.3
   * - 18
     - 25
     - 0.210
     - 0.800
     - 25
     - 0.819
     - +13.1
   * - 19
     - 29
     - 0.796
     - 1.109
     - 30
     - 0.190
     - +7.0
   * - 20
     - 27
     - 0.420
     - 0.645
     - 27
     - 0.654
     - +5.0

Every sample stays within the specification's 2.5 mV at 72 C with its 27 C
code. The worst is seed 19 with 1.11 mV, whose calibration at 27 C left
0.80 mV. Over this smaller span the drift rates have a mean of +0.9 uV/C and
a standard deviation of 7.3 uV/C, and the steepest is 13.9 uV/C (seed 16),
so the rates of the full span do not understate the drift near room
temperature.

6. Scope of the run
===================

The run covers the typical process at 1.2 V. It does not cover the slow or
fast process, other supplies, or temperatures between -40 C and 125 C, where
the drift is taken as linear. A part calibrated hot that cools down is
covered only through the symmetry of the linear drift. The held-code bench
drives the trim bits from bench sources, so the controller is not in it.
