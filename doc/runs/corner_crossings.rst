.. =============================================================================
.. corner_crossings.rst   shortest benches at the crossings of the ranges
.. =============================================================================

=====================================
Runs at the corner crossings
=====================================

1. Runs
=======

The three sign-off corners pair the slow process with low supply and cold,
and the fast process with high supply and hot. The shortest bench of each
block was also run once at two crossings that the specification's ranges
allow: the slow process at 1.08 V and 125 C, and the fast process at 1.08 V
and 125 C. The runs used `signoff sim signoff/sar.toml BENCH --corner ss_cold
--at temp=125` and `--corner ff_hot --at vdd=1.08`, on the schematics, with
no mismatch.

The figures are listed in the following table, with the limits of the
specification beside them.

.. list-table::
   :header-rows: 1

   * - Bench (figure)
     - Limit
     - ss, 1.08 V, 125 C
     - ff, 1.08 V, 125 C
   * - hold_droop (droop_lsb)
     - 0.5
     - 0.066
     - 0.186
   * - hold_droop (stress_v)
     - 1.65
     - 1.569
     - 1.415
   * - decision_time (decision_ns)
     - 20
     - 6.33
     - 5.19
   * - comparator_energy (energy_fj)
     - 500
     - 220
     - 312
   * - comparator_noise (input_noise_mv), first bench
     - 0.6
     - 0.524
     - 0.652
   * - comparator_noise (input_noise_mv), mended bench
     - 0.6
     - 0.181
     - 0.188

The first noise bench read 0.652 mV at the fast crossing, above the limit.
The cause was in the bench, which took the noise at a point after the
decision, where the input pair is in triode, and over too narrow a band. The
mended bench and its checks are described in the noise crossing record. Both
noise crossings are now rows of the sign-off configuration
(comparator_noise_fast_low_supply and comparator_noise_slow_hot).

2. Cases not run
================

The passives were not crossed against the transistors (slow transistors
with bcs capacitors, fast transistors with wcs), because a corner's passive
settings cannot be changed from `signoff sim` and the configuration's
corners are locked. The calibration bench, the whole converter and the
power bench were not run at the crossings.
