.. =============================================================================
.. step_control.rst      time step control of the decks with the controller
.. =============================================================================

=====================================
Time step control
=====================================

1. Result
=========

ngspice cuts the truncation-error factor trtol from 7 to 1 in every deck that
holds an XSPICE device. The controller's d_cosim view and its bridges are such
devices, so in cal_offset, dc_codes, model_check's eight-point run and the
power bench every transistor's step was bounded seven times tighter than in
the comparator and model decks. The option xtrtol=7 in the converter's
sign-off configuration keeps the usual factor there. On the runs below it cut
the accepted time points of cal_offset by two fifths and left the eight codes
of dc_codes at ff_hot unchanged. The trimmed trip point of the one cal_offset
sample moved by 36 uV, less than two steps of the tracking loop's 20 uV floor,
and the latch output moved by no more than 0.19 V within one accepted step.

cal_offset also searches each trip point by halving its step every period,
with a two-period mean at the floor, in 44 periods instead of 53.

2. Runs
=======

All runs are copies of the cal_offset deck that
`signoff sim signoff/sar.toml cal_offset --corner tt --at vos=0.01` wrote,
sample 1, with the extracted comparator, each with one option changed and
ngspice's acct statistics, run outside CI. The 53-period rows use the search
of before (a step that decayed by e every 2 periods, a four-period mean); the
44-period rows use the present one.

.. list-table::
   :header-rows: 1

   * - Deck
     - Step control
     - Accepted points
     - Untrimmed (mV)
     - Residual (mV)
   * - 53 periods
     - chgtol 1e-15, trtol 1 (as in CI before)
     - 32497
     - -8.8703
     - 0.2158
   * - 53 periods
     - chgtol 1e-16, trtol 1
     - 52018
     - -8.8704
     - 0.2158
   * - 53 periods
     - chgtol 1e-14, trtol 1
     - 19795
     - -8.8697
     - 0.2525
   * - 53 periods
     - chgtol 1e-15, xtrtol 2
     - 26963
     - -8.8701
     - 0.2159
   * - 53 periods
     - chgtol 1e-15, xtrtol 3
     - 24298
     - -8.8700
     - 0.2393
   * - 53 periods
     - chgtol 1e-15, xtrtol 7
     - 19207
     - -8.8696
     - 0.2523
   * - 44 periods
     - chgtol 1e-15, trtol 1
     - 27268
     - -8.8784
     - 0.2262
   * - 44 periods
     - chgtol 1e-15, xtrtol 7 (as in CI now)
     - 16098
     - -8.8605
     - 0.2468

The tightest control (chgtol 1e-16) agrees with the earlier one to 0.01 uV,
so those two follow the same decisions. Every looser control moved the
residual by one or two floor steps and left the untrimmed trip point within
1 uV: at the floor the loop toggles between two levels, and where that toggle
sits within the mean's window depends on the decisions before it. The
residual limit is 2.5 mV and the comparator's input noise 0.15 mV rms at tt,
so a shift of this size is recorded and not mended.

The earlier failure with chgtol at its default (calibration convergence
record) came from latch nodes that flipped within one long step. On the two
44-period runs the largest change of the latch output difference within one
accepted step was 0.090 V with trtol 1 and 0.188 V with xtrtol 7, with no step
above 0.2 V, where the control that fixed the failure had allowed 0.27 V and
26 such steps on the failing copy. The output latch's q - qb difference moved
by up to 0.22 V in one step, in 7 steps.

The eight-point dc_codes deck at ff_hot, copied from a
`signoff sim signoff/sar.toml model_check --corner ff_hot` run, gave the trim
code 31 and the codes 41, 176, 310, 444, 578, 713, 847 and 981 both with
trtol 1 and with xtrtol 7, in 434 s with xtrtol 7 against about 800 s with
trtol 1 beside a similar load of other runs.
