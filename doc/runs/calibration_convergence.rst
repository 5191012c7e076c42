.. =============================================================================
.. calibration_convergence.rst  runs that stopped at a latch decision
.. =============================================================================

==============================================
andcal-sar convergence of the calibration runs
==============================================

1. Failure
==========

The cal_offset bench holds the comparator input within the 20 uV step floor
of its trip point for tens of periods, so many decisions start from an almost
balanced latch. Some runs stopped with 'timestep too small' at such a
decision, and the held-code bench of `make drift` did the same at 125 C. The
gate-level run of the power bench stopped in the same way at a clock edge
after the controller's reset change (reset operating point record).

A copy of the trim scan (comparator, trim forced by sources, the tracking
loop of cal_offset, no mismatch) reproduced the failure with trim code 0 at
ss_cold. It stopped at 10978.84 ns, 6.3 ns after the clock edge that starts
an evaluation, with the input at the trip point. At that instant the second
stage was regenerating. Its output difference grew from 0.02 V to 0.13 V and
then to 0.42 V in the last two accepted steps, which were 0.62 ns and 0.65 ns
long, and the next step failed at every length down to the minimum.

2. Cause
========

The node named in the message is not where the run failed. The named nodes
(clk, trim0, vdd) are held by sources and are far from the latch. ngspice
names the last node that failed its convergence test and leaves that record
unchanged when the solution holds NaN. With `set ngdebug` the copy of the
trim scan reported NaN node voltages, but ngspice stops these reports after
the first ten, which its operating point had used up, so the failing step
itself could not be traced.

The cause is the step control. The local truncation error of each capacitor
is judged against reltol times the larger of its charge and chgtol, and
chgtol defaults to 1e-14 C. The latch nodes of the comparator swing only a few
fC, so their error was judged against a charge several times larger than
their own, and the step grew to 0.6 ns and more while a latch flipped. When
such a step fails, ngspice cuts it by eight and restarts the Newton iteration
from the last iterate of the failed attempt. The PSP models read their
terminal voltages from that iterate, so a diverged attempt spoils every
retry, down to the minimum step.

The effect of chgtol on the step control was measured on the failing copy,
over its first 28.5 us. The largest change of the latch output difference
within one accepted step is given in the following table.

.. list-table::
   :header-rows: 1

   * - chgtol (C)
     - Steps with a change above 0.2 V
     - Largest change (V)
     - Time points
   * - 1e-14 (default)
     - 88
     - 0.60
     - 9668
   * - 1e-15
     - 26
     - 0.27
     - 13294
   * - 1e-16
     - 0
     - 0.14
     - 17786

3. Fix
======

cal_offset and trim_hold set chgtol=1e-15, below the charge that the latch
nodes swing. The gate-level power run over two conversions went through with
chgtol=1e-16. Since the power bench was cut to one conversion, its window ends
before the edge at which the run had stopped. In that window the power bench
at tt (`signoff sim signoff/sar.toml power --corner tt`, comparator extracted)
gave the following figures.

.. list-table::
   :header-rows: 1

   * - chgtol (C)
     - Logic power (uW)
     - Total power (uW)
     - Run time (min)
   * - 1e-14 (default)
     - 3.440
     - 5.543
     - 13.1
   * - 1e-15
     - 3.416
     - 5.519
     - 15.8
   * - 1e-16
     - 3.405
     - 5.508
     - 24.8

power_logic keeps the default. Its run is the last and longest of the whole
sign-off run, whose order follows the rows of the specification, so each
minute of it is a minute of CI. The default reads 1 % more logic power than
1e-16 and runs through the one-conversion window, which is the only window
that the power row uses. No tolerance was loosened,
and reltol, abstol, the integration method and the maximum step of 2 ns are
those of every other bench. trim_hold's maximum step returns from 1 ns to
the 2 ns of cal_offset.

The trim scan was run over 22 trim codes (0 to 63 in steps of 3) at each
corner, before and after the change, with the results given in the following
table.

.. list-table::
   :header-rows: 1

   * - chgtol (C)
     - Stopped runs, tt
     - Stopped runs, ss_cold
     - Stopped runs, ff_hot
     - Mean run time (s)
   * - 1e-14 (default)
     - 0 of 22
     - 2 of 22 (codes 0, 36)
     - 2 of 22 (codes 18, 51)
     - 43
   * - 1e-15
     - 0 of 22
     - 0 of 22
     - 0 of 22
     - 61

Tighter step control moves the trip points slightly. On mismatch sample
1010002 at tt the untrimmed offset went from 1.8244 to 1.8153 mV and the
residual from 0.1793 to 0.1718 mV with chgtol=1e-15, and chgtol=1e-16 gave
both within 0.2 uV of that. The run took 145 s with the default, 215 s with
1e-15 and 283 s with 1e-16, on a shared machine.

4. Shorter tracking
===================

cal_offset now runs 69 periods instead of 92. The search in reset starts at
12 mV and decays by e every 2 periods (before, 6 mV every 5 periods), which
covers about 30 mV and reaches the 20 uV floor after 13 periods, so rst_n
rises after 24 periods instead of 30. After cal_done a second integrator,
track_cal, starts from zero instead of the untrimmed trip point, with 2.5 mV
decaying every 2 periods. It covers about 6.5 mV and reaches the floor 10
periods after the search restarts. Each trip point is still the mean of the
last 13 periods, all at the floor. A residual beyond the range of the second
search reads at about 6.5 mV, still far above the limit. The held-code bench
(trim_hold) decays every 3 periods and runs 32 periods instead of 65.

The shorter run was compared with the 92-period run on six mismatch samples
of seed 101, both with chgtol=1e-15. The differences, shorter minus longer,
are given in the following table.

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed (mV)
     - Difference (uV)
     - Residual (mV)
     - Difference (uV)
   * - tt 1010001
     - 1.847
     - +7.0
     - 0.213
     - -7.3
   * - tt 1010002
     - 1.815
     - -11.5
     - 0.172
     - -13.8
   * - ss_cold 1010001
     - 1.896
     - -5.1
     - 0.254
     - -9.2
   * - ss_cold 1010002
     - 1.625
     - +5.3
     - 0.016
     - -5.6
   * - ff_hot 1010001
     - 1.755
     - +7.5
     - 0.519
     - -3.4
   * - ff_hot 1010002
     - 2.053
     - +14.2
     - 0.852
     - +1.2

The figures agree within 14 uV, not within a few uV. At the floor the loop
toggles between two levels 20 uV apart on either side of the trip point, so
each run resolves the trip point only to within 10 uV, and two runs that
reach the floor along different paths can differ by up to 20 uV. The same
spread appears between two 92-period runs whose time steps differ: chgtol
alone moved the figures of these samples by 0.1 to 14 uV. The difference is
below 1 % of the specification's 2.5 mV.

The run took a median of 154 s over the 66 runs of seed 101, three at a
time, against 140 s for the previous bench with four at a time.

The first whole sign-off run with the extracted comparator took 46 minutes
on 8 cores. Its 62 cal_offset runs came first and took 26 minutes, because
the run follows the order of the specification's rows. Each trip point is
therefore now the mean of the last 8 periods instead of 13, so rst_n rises
after 21 periods, the search restarts after 43 and the run stops after 61.
An even count gives the midpoint of the two levels between which the loop
steps at the floor. On samples 1010001 and 1010002 of seed 101 with the
extracted comparator, at every corner, the 61-period run and the 69-period
run agree within 4 uV in both figures, and so do the six planted-offset runs.

A version that also decayed by e every 1.5 periods (56 periods in all) was
tried on the same samples and dropped. Its search in reset no longer reached
the trip point of a -10 mV planted offset (7.7 mV instead of 9.6 to 9.9 mV at
every corner), and after calibration at ff_hot with +10 mV it read 0.850 mV
instead of 1.109 mV.

The records of this work that were made before the change (sections 3 and
5, and the temperature drift record) used the 69-period bench.

5. Runs
=======

Every run below used `signoff sim signoff/sar.toml cal_offset --corner
tt,ss_cold,ff_hot --samples 20 --seed SEED -j 3` and includes the six
planted-offset runs (+10 mV and -10 mV at each corner), 66 runs a draw. The
first ran on the schematics before the comparator was drawn, and the other
two with the drawn and extracted comparator. No run of the three draws
stopped, and every residual met the specification's 2.5 mV. The results are
given in the following table.

.. list-table::
   :header-rows: 1

   * - Seed
     - Netlist
     - Corner
     - Trim codes
     - Untrimmed sigma (mV)
     - Residual (mV)
   * - 101
     - schematics
     - tt
     - 23 to 40
     - 3.17
     - 0.007 to 0.770
   * - 101
     - schematics
     - ss_cold
     - 20 to 43
     - 2.99
     - 0.010 to 0.512
   * - 101
     - schematics
     - ff_hot
     - 25 to 38
     - 3.45
     - 0.070 to 1.237
   * - 202
     - extracted comparator
     - tt
     - 24 to 37
     - 3.05
     - 0.084 to 0.791
   * - 202
     - extracted comparator
     - ss_cold
     - 20 to 40
     - 2.96
     - 0.002 to 0.504
   * - 202
     - extracted comparator
     - ff_hot
     - 26 to 36
     - 3.21
     - 0.012 to 1.199
   * - 101
     - extracted comparator
     - tt
     - 25 to 37
     - 2.46
     - 0.028 to 0.916
   * - 101
     - extracted comparator
     - ss_cold
     - 23 to 39
     - 2.35
     - 0.036 to 0.484
   * - 101
     - extracted comparator
     - ff_hot
     - 27 to 35
     - 2.63
     - 0.011 to 1.178

The whole CI run with the 61-period bench (section 4) ran CI's own draw,
seeds 1 to 20, with the extracted comparator. None of its 62 runs stopped,
and its worst residuals were 0.797 mV at tt, 0.506 mV at ss_cold and
1.152 mV at ff_hot, with untrimmed sigmas of 3.10, 2.99 and 3.26 mV.

The worst planted-offset residuals were 0.831 mV (seed 101, schematics) and
1.109 mV (both draws with the extracted comparator, where the planted runs
carry no mismatch), at ff_hot. The extracted netlist has other devices than
the schematic (one for each finger of the trim rows), so the same seed gives
a different draw there. The three draws took 57, 70 and 69
minutes with three runs at a time.

Over the 66 runs of seed 101 the final bench differs from the previous one
by a median of 8 uV in the untrimmed offset and 7 uV in the residual, and at
most 29 uV and 22 uV, except for sample 1010018 at tt. Its calibration ended
on code 27 instead of 26, and its residual fell from 0.824 mV to 0.007 mV.
With code 27 its trip point lies 7 uV from zero, so the vote on the last bit
was almost balanced and either outcome is a correct calibration. The
previous bench ran all 66 runs of seed 101 through as well, so that seed
alone does not show the failure. The trim scan of section 3 does.
