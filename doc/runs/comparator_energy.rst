.. =============================================================================
.. comparator_energy.rst  where the comparator's energy goes, and its cut
.. =============================================================================

=====================================
Comparator energy per comparison
=====================================

1. Idle and switched charge
===========================

The comparator_energy bench integrates the charge from the comparator's own
supply over four whole periods at +1 mV and -1 mV, and adds the charge that
the clock buffer pushes into clkc and clkc_b. It also prints the idle share
of the core charge (idle_fj), taken from the mean core current over the last
90 ns of each half period, when every node has settled. The rest is switched
charge (switched_fj).

Before the change, the core charge at ff_hot was 1.64 times that at tt for
1.1 times the supply. The split below shows why. The idle share is 84 fJ at
ff_hot and 2.3 fJ at tt, and the switched share grows 1.48 times. Both runs
are `signoff sim signoff/sar.toml comparator_energy --corner tt,ss_cold,ff_hot`
on the schematic with its wire loads, the earlier one on a copy of the
circuits before the change with the current bench.

.. list-table::
   :header-rows: 1

   * - Figure (fJ)
     - tt before
     - ff_hot before
     - tt after
     - ss_cold after
     - ff_hot after
   * - energy_fj
     - 266.9
     - 474.9
     - 223.8
     - 159.6
     - 375.5
   * - core_fj
     - 252.6
     - 455.3
     - 209.8
     - 149.2
     - 356.2
   * - idle_fj
     - 2.3
     - 83.8
     - 2.3
     - 1.1
     - 57.3
   * - switched_fj
     - 250.3
     - 371.5
     - 207.6
     - 148.1
     - 298.9
   * - clock_pins_fj
     - 14.3
     - 19.6
     - 14.0
     - 10.4
     - 19.3

2. Consumers
============

A scratch copy of the bench fed each group of the comparator from a supply
source of its own. The charge per comparison of each group is given in the
following table, before the change. The idle current is the mean of the
settled windows.

.. list-table::
   :header-rows: 1

   * - Group
     - tt (fC)
     - ff_hot (fC)
     - ff_hot idle (nA)
   * - Precharge of intp, intn, n1, p1 (M4 to M7)
     - 135.1
     - 181.8
     - 36
   * - Double-tail latch (M8 to M10)
     - 60.6
     - 95.1
     - 9
   * - Isolation inverters and SR latch
     - 7.4
     - 18.7
     - 18
   * - dec driver
     - 7.1
     - 11.6
     - 3
   * - Trim bit line drivers
     - 0.2
     - 37.9
     - 98

Two consumers grow at ff_hot beyond the supply ratio. The latch tail current
runs straight through M13 and M14 to vss until the int nodes have fallen
below their threshold, and that crowbar is longer where the thresholds are
low. The trim drivers hold six static lines and leak through their off
devices, most of it in the wide pull-ups of bits 3 to 5.

3. Changes
==========

The scratch copy was then run with one change at a time. Each change that
was kept is listed in the following table with the core energy at ff_hot
(455.3 fJ before).

.. list-table::
   :header-rows: 1

   * - Change
     - Core at ff_hot (fJ)
     - Kept
   * - Latch tail M8 from 0.3/0.5 um to 0.3/1.0 um
     - 407.9
     - no
   * - Latch tail M8 from 0.3/0.5 um to 0.15/1.0 um
     - 382.6
     - yes
   * - Latch tail M8 at 0.3/2.0 um
     - 384.6
     - no
   * - Latch tail M8 as three 0.3/0.13 um devices in series
     - 492.6
     - no
   * - Trim pull-ups as stacks of two minimum PMOS
     - 425.5
     - no, see below
   * - Trim pull-ups as stacks of two PMOS at twice the pull-down width
     - not run alone (with M8 changed, 382.6 fell to 356.2)
     - yes
   * - Trim drivers removed, lines tied to the rails (reference only)
     - 407.2
     - no
   * - Tail switch M3 as two 0.15/0.13 um devices in series
     - 433.8
     - no, see below

Minimum pull-up stacks let the long high bit lines dip as the int nodes fell.
A scratch trip-point bench with the trim code forced by sources (the tracking
loop of cal_offset, no mismatch) read a 31/32 carry step of 1.47 mV at ff_hot
with them, above the 1.2 mV trim step budget, and 1.18 mV with the scaled
stacks. With the scaled stacks the same bench read -17.3 mV at code 63 at
ss_cold (-17.2 mV before). Its run at code 0 stopped with 'timestep too small',
the failure that the calibration convergence record treats; with minimum
stacks it read +17.6 mV there (+17.2 mV before).

A stacked tail switch M3 saved 21 fJ at ff_hot, mostly in clock pin charge,
but its current spreads more over the corners. The carry step at ff_hot rose
to 1.26 mV (trip-point bench on the schematic without wire loads), so M3 was
left long.

4. Checks after the change
==========================

The schematic with its wire loads at commit 324f995 gave the figures below,
each from `signoff sim signoff/sar.toml BENCH --corner tt,ss_cold,ff_hot`. The
calibration run used 5 mismatch samples a corner (seeds 1 to 5) with the
planted-offset runs of the bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - decision_ns
     - 4.68
     - 5.10
     - 5.50
     - 20
   * - input_noise_mv (estimate from .noise)
     - 0.126
     - 0.101
     - 0.169
     - 0.6
   * - residual_offset_mv, worst of 5
     - 0.73
     - 0.48
     - 1.19
     - 2.5
   * - untrimmed_offset_mv, sigma of 5
     - 3.45
     - 3.24
     - 3.75
     - reported
   * - residual with +10 and -10 mV planted
     - 0.53
     - 0.52
     - 0.82
     - 2.5

The drawn core's figures are in the README, with its extracted wiring.
