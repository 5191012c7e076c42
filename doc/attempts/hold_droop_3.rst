.. =============================================================================
.. hold_droop_3.rst       hold droop, attempt 3: four-device plate stack
.. =============================================================================

==================================================
Hold droop attempt 3: four-device plate stack
==================================================

1. Design
=========

Attempt 2 meets the limit, but the bench reads it with an error of about
0.1 to 0.3 LSB from the cap_cmim drift described there. This attempt buys more
leakage margin with a fourth 0.30 um device in the plate stack (XMse), which
lowers the stack leakage at ff_hot from 0.30 nA to 0.21 nA with 1.0 V across
it. Everything else is as in attempt 2. The cost is a quarter less drive on
the falling edge at ss_cold and a plate that follows the rising gate less
closely at ff_hot.

2. Results
==========

The figures below were printed by the hold_droop bench of attempt 2 with its
device lists for a four-device stack, run from the checkout root on a scratch
configuration that substitutes this attempt's netlist (seed 1):
``signoff sim /tmp/droop/att3/droop.toml hold_droop --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - droop_lsb
     - stress_v
     - track_error_lsb
     - Wall time (s)
   * - tt
     - 0.089
     - 1.581
     - 0.0008
     - 14.6
   * - ss_cold
     - 0.162
     - 1.589
     - 0.169
     - 15.9
   * - ff_hot
     - 0.106
     - 1.607
     - 0.0026
     - 12.2

With plain capacitors in a scratch copy of the DAC, droop_lsb at ff_hot reads
0.20, against 0.27 for attempt 2.

3. Outcome
==========

The droop falls by about a quarter, but the falling plate at ss_cold now uses
0.17 LSB of the 0.25 LSB tracking allowance (attempt 2 used 0.004 LSB), and
the stress margin at ff_hot shrinks from 84 mV to 43 mV. Attempt 2 already
meets the droop limit with margin, so this attempt was not adopted and
circuits/sample_switch.sp keeps attempt 2.
