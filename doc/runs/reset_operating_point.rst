.. =============================================================================
.. reset_operating_point.rst  operating point of the converter in reset
.. =============================================================================

==============================================
andcal-sar operating point through reset
==============================================

1. Reset state
==============

While rst_n is low the controller holds cal and topreset high, so both top
plates reach vss through their plate stacks, the cal switch and the top
reset. Every bottom plate is low, the trim code is 32 and the comparator
clock stays enabled. Each node of the converter then has a DC path, and the
operating point of the whole circuit is the reset state.

The controller's reset values are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Output
     - Value in reset
   * - cal
     - 1
   * - topreset
     - 1 (was 0)
   * - cmp_en
     - 1
   * - smp
     - 0
   * - dp[9:0], dn[9:0]
     - 0
   * - trim[5:0]
     - 32
   * - data[9:0], valid, cal_done
     - 0

Calibration is unchanged. At the first rising edge after rst_n rises the
top reset stays on and the comparator clock stops. At the second edge
topreset falls and the MSB capacitors rise, and the vote sequence follows.
cal_done rises 20 periods after the first edge, as before.

2. Co-simulated controller
==========================

d_cosim holds all of its outputs at 0 through the operating point, and the
Verilator model starts from all-zero registers that take their reset values
only at the first clock edge. Setting topreset in the register's reset branch
alone therefore leaves cal and topreset at 0 in the operating point, where
the plates still float.

The co-simulation view (circuits/sar_ctrl_cosim.sp) now forces its outputs
to their reset values while rst_n is low, as the asynchronous reset of the
gate netlist does. cal, topreset and trim5 are ORed with the inverted rst_n,
and dp[9:0] and cal_done are ANDed with rst_n. The other outputs are 0 in
both states. This also removes a glitch of about 2 ns at time zero, in which
the all-zero model drove every dp bit and cal_done high and kicked topp to
0.7 V.

cmp_en is not forced, so it stays at 0 until the first clock edge and the
comparator starts in its reset phase. A first version forced it high as
well. The comparator then evaluated at the operating point, where its latch
sits at the metastable point, and every cal_offset run stopped with
'timestep too small' at its first time step (66 of 66 runs).

3. Runs
=======

All runs are on the schematics with the d_cosim controller, without
mismatch, using `signoff sim signoff/sar.toml dc_codes --corner
tt,ss_cold,ff_hot -j 4` and `signoff sim signoff/sar.toml power --corner tt`.
Before the change the operating point of dc_codes at tt failed gmin and
source stepping and converged only in ngspice's transient fallback, which
signoff noted in the log. After it, every operating point below converged
by dynamic gmin stepping, and no log contains the transient fallback.

The dc_codes figures after the change are given in the following table. The
limit of the specification is 3 LSB for the fit error. The offset error is
given against the fit of the ideal staircase, which reads 0.5 LSB lower than
the intercept of 511 that the run printed (design failures 4.9).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - cal_done (us)
     - Fit error (LSB)
     - Offset error (LSB)
     - Gain error (%)
     - Operating point
   * - tt
     - 31
     - 8.858
     - 0.417
     - -0.125
     - 2.10
     - dynamic gmin stepping
   * - ss_cold
     - 31
     - 8.858
     - 0.464
     - -0.124
     - 1.92
     - dynamic gmin stepping
   * - ff_hot
     - 31
     - 8.857
     - 0.463
     - -0.375
     - 2.12
     - dynamic gmin stepping

The eight codes at tt (41, 175, 310, 444, 579, 713, 847, 982) are the same as
in a run of the previous controller, which gave the same fit error. With both inputs held at 0 V and at 1.0 V through calibration the
codes did not change at any of the three corners. The analog run of the
power bench at tt converged by dynamic gmin stepping and read 1.351 uW from
vdd and 0.716 uW from vref. Its gate-level run, from the rebuilt gate
netlist, first stopped at a clock edge (design failures 4.3). With that
mended, the power bench at tt read 5.443 uW in total (1.351 uW analog,
0.716 uW reference, 3.376 uW logic) against the specification's 15 uW.
Shortened copies of the analog power deck at ss_cold and ff_hot also
converged by dynamic gmin stepping.

The release of the top reset was checked in a shortened copy of the
dc_codes deck at each corner. At the second edge after rst_n rises, topreset
falls below 10 % of the supply within 2 ns of the clock edge, while the MSB
bottom plates are still below 0.3 V on their way to vref. The plates settle
at 0.490 to 0.492 V, within 0.6 mV of each other, which is the lift of the
previous controller.
