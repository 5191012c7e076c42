.. =============================================================================
.. hold_droop_1.rst       hold droop, attempt 1: narrow plate stack
.. =============================================================================

==================================================
Hold droop attempt 1: cal and reset behind mid
==================================================

1. Design
=========

In the first cut each plate carried three leakage paths at ff_hot. With the
plates at 1.0 V (topp) and 0 V (topn) and the inputs reversed, ammeters in a
scratch copy of the hold_droop bench read 0.51 nA out of topp through the
sampling switch and 0.29 nA from topp to topn through the cal switch. The cal
current counts twice in the difference, and in the reversed polarity the top
reset adds the same on topn, which is why droop_reverse_lsb read 1.21 LSB.

An NMOS next to a plate at 0 V has VGS = 0 whenever its gate is at vss,
whatever its other node does. A T-node or cal stack node raised above vss
therefore moves leakage from the high plate to the low one and leaves the
difference nearly unchanged. A sweep of the T-node voltage on the first cut's
two-device stack at ff_hot confirmed this, because the sum of the currents out
of a 1.0 V plate and into a 0 V plate fell only from 0.51 nA to 0.37 nA at its
best (about 0.12 V). A hold gate below vss cannot be held for 3.85 us, because its
pull-down device then conducts with a positive VGS. A PMOS at the plate needs a
gate below vss to pass 0 V while sampling. Both need a charge pump on a single
supply and were not tried.

This attempt takes the cal and reset switches off the plates instead. Each
side runs from vin through an input device (XMsa, gate g) to mid, which XMt
holds at vss in hold, and from mid through a plate stack with its own boosted
gate (gs) to the plate. The cal switch joins midp and midn, and the reset
switch pulls midn to vss. In calibration XMgt2 connects gs to the precharged
cbt (vdd) while g stays low, so the plates reach mid and vin stays out. The
NOR of smp and cal (park) drives XMt and the gs pull-down, so that mid floats
in calibration. The plate stack was four minimum devices, which leak 0.29 nA
at ff_hot with 1.0 V across them, and the boot capacitor grew to about 100 fF
for the second gate node.

2. Results
==========

The figures below were printed by the hold_droop bench with two-sided tracking
(section 3 of attempt 2) and its device lists for a four-device stack, run from
the checkout root on a scratch configuration that substitutes this attempt's
netlist (seed 1):
``signoff sim /tmp/droop/att1/droop.toml hold_droop --corner CORNER``.
A droop figure is printed only when stress_v is within 1.65 V, so the values
in parentheses were computed from the printed hold_start and hold_end.

.. list-table::
   :header-rows: 1

   * - Corner
     - droop_lsb
     - stress_v
     - track_error_lsb
     - sampled_high_v
   * - tt
     - (0.08)
     - 1.712
     - not printed
     - 0.99941
   * - ss_cold
     - 0.159
     - 1.638
     - 18.6
     - 0.96433
   * - ff_hot
     - (0.17)
     - 1.749
     - not printed
     - 0.99963

3. Outcome
==========

The leakage fell as planned, but the narrow stack failed in two ways. At
ss_cold the falling plate (topn from 1.0 V to 0 V) was still 36 mV high at the
end of the sample window, because four minimum devices with their gate about
0.87 V above vin carry only a few microamperes. At tt and ff_hot the plate fell
behind the rising gate during the reversal, and XMse saw up to 1.75 V from gs
to topn, above the limit of the SG13G2 Process Specification, section 2.1.
The attempt was not adopted.

In the first run of this attempt neither switch turned on. XMpd3 was driven by
smp, so both gate loops pulled their PMOS gates into cbb at the same time,
lifted cbb to 0.84 V and starved each other. XMpd3 is now driven from g, so the
plate loop starts after the input loop.
