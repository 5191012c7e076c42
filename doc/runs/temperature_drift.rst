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

At 125 C the held-code bench and cal_offset were checked against each other
on sample 1, whose fresh calibration found the cold code again (28). The two
trip points agree within 10 uV (0.820 and 0.827 mV).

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
     - 28
     - 0.000
     - 0.822
     - 28
     - 0.827
     - +5.0
   * - 2
     - 27
     - 0.100
     - 2.043
     - 28
     - 1.034
     - +11.8
   * - 3
     - 37
     - 0.003
     - 1.172
     - 35
     - 0.983
     - -7.1
   * - 4
     - 30
     - 0.560
     - 0.683
     - 30
     - 0.685
     - +0.8
   * - 5
     - 36
     - 0.237
     - 0.950
     - 35
     - 0.179
     - -7.2
   * - 6
     - 36
     - 0.137
     - 0.136
     - 35
     - 0.862
     - -1.7
   * - 7
     - 27
     - 0.330
     - 0.779
     - 27
     - 0.799
     - +2.7
   * - 8
     - 30
     - 0.291
     - 0.022
     - 30
     - 0.027
     - -1.6
   * - 9
     - 35
     - 0.046
     - 3.179
     - 32
     - 0.131
     - -19.5
   * - 10
     - 28
     - 0.013
     - 0.983
     - 28
     - 0.973
     - +5.9

The worst hot residual with the cold code is 3.18 mV (seed 9), and one of
the ten samples exceeds the specification's 2.5 mV residual limit. Every fresh
calibration stays within it (1.03 mV at most). The drift is not the trim
scaling alone: the untrimmed trip point at code 32 itself moved by -2.0 to
+1.3 mV between -40 C and 125 C, and in seed 9 it fell from 2.13 to 0.13 mV,
so the code held from -40 C overcorrects by about 3 mV.

4. Recalibration after a temperature change
===========================================

The drift rates of the ten samples have a mean of -1.1 uV/C and a standard
deviation of 8.7 uV/C. With the worst residual that a calibration left in this
run (1.03 mV), 1.47 mV remains for drift. The worst sample (19.5 uV/C) uses
it up after 75 C, and a drift rate of three standard deviations (26 uV/C)
after 56 C. The datasheet should therefore state that rst_n must be pulsed
again when the die temperature has changed by more than 50 C since cal_done.
The ten samples are too few to place the tail of the drift distribution, so
this figure should be confirmed with more samples.

5. Scope of the run
===================

The command was `make -f Makefile -f mk/drift.mk drift`, run on 2026-12-25
from 10:50 to 11:43 UTC (3163 s on two cores). Each cal_offset run took 198
to 276 s and each trim_hold run 77 to 148 s. The cold and fresh hot
calibrations in the table come from that run. Its held-code run of seed 5
stopped with 'timestep too small' on node vdd at an evaluation edge, so the
command ended without its summary. The maximum step of trim_hold was then cut
from 2 ns to 1 ns and its loop current made linear in v(dec), and
`make drift-hold` repeated the ten held-code runs (646 s). That run stopped on
seed 7 in the same way, and the hot residual of seed 7 in the table is the
one from the first run. In the eight samples that both runs finished, the two
trip points agree within 16 uV.

The run covers the typical process at 1.2 V, with the comparator as a
schematic with estimated wire loads. It does not cover the slow or fast
process, other supplies, a part calibrated hot that cools down, or
temperatures between -40 C and 125 C, where the drift is taken as linear. The
held-code bench drives the trim bits from bench sources, so the controller is
not in it. The held-code bench still stops on some samples with 'timestep too
small', so `make drift` does not yet finish by itself.
