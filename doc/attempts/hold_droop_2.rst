.. =============================================================================
.. hold_droop_2.rst       hold droop, attempt 2: wider plate stack
.. =============================================================================

==================================================
Hold droop attempt 2: wider plate stack
==================================================

1. Design
=========

The topology is that of attempt 1, with the cal and reset switches on mid and
the plate reached only through the plate stack. A DC sweep at ff_hot with
1.0 V across each stack and its gate at vss gave the leakage below, which
shows that width spent in a deeper stack costs less leakage than narrow
devices for the same drive.

.. list-table::
   :header-rows: 1

   * - Plate stack
     - Leakage at ff_hot (nA)
     - Relative drive
   * - 2 x 0.30 um (first cut)
     - 0.51
     - 1.00
   * - 4 x 0.15 um (attempt 1)
     - 0.29
     - 0.25
   * - 3 x 0.30 um (this attempt)
     - 0.30
     - 0.67
   * - 4 x 0.30 um (attempt 3)
     - 0.21
     - 0.50

The plate stack is three devices of 0.30 um, and XMsa is 0.60 um wide because
its leakage goes to mid. The boost sets the falling edge at ss_cold, where the
gate sits only one boost above vin = 0 V. With a 75 fF boot capacitor the
boost was 0.75 V at ss_cold and topn reached only 0.66 V by the end of the
sample window. A 125 fF capacitor (9 x 9 um) raises the boost to 0.91 V at
ss_cold and 1.22 V at ff_hot, which lifted the gate-to-plate stress at ff_hot
to 1.73 V. The capacitor on cbb (Cs) slows the rise of cbb and with it the
gate, so the plate keeps closer behind. Cs of 55 fF gave 1.65 V, and 100 fF
(8 x 8 um) gives 1.57 V.

2. Results
==========

The figures below were printed by the hold_droop bench in the checkout with
this netlist as circuits/sample_switch.sp (seed 1):
``signoff sim signoff/sar.toml hold_droop --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - Corner
     - droop_lsb
     - droop_reverse_lsb
     - stress_v
     - track_error_lsb
     - Wall time (s)
   * - tt
     - 0.089
     - 0.089
     - 1.587
     - 0.0006
     - 11.4
   * - ss_cold
     - 0.162
     - 0.162
     - 1.589
     - 0.0043
     - 14.3
   * - ff_hot
     - 0.186
     - 0.186
     - 1.566
     - 0.0024
     - 11.9

The bench reading carries a numerical error of a few tenths of a millivolt.
Each cap_cmim unit has 55 mohm in series, and with about 2000 such units on
the plates the held voltage drifts with the time step and the integration
method. At ss_cold, where ammeters read 17 pA out of topp, the drift over the
hold is +0.32 mV with gear at a 2 ns maximum step, +0.11 mV at 0.5 ns,
+0.22 mV at 0.2 ns and -0.65 mV with trap. This is the rise of topp at
ss_cold that the first cut left unexplained. With plain capacitors of the same
value in a scratch copy of the DAC, droop_lsb reads 0.0035 at ss_cold and
0.27 at ff_hot, which agrees with the 0.30 nA measured out of topp. The droop
at ff_hot is therefore about 0.27 LSB, and the bench reads it 0.09 LSB low.

3. Calibration path
===================

The hold_droop bench keeps cal and topreset low, so the calibration path was
checked on a scratch bench. The plates were sampled at 1.0 V and 0 V, reset
for one period with cal high, lifted by the MSB capacitors, and held with cal
high for 1.07 us before a normal sample. The table below gives the plate
difference at the end of that hold.

.. list-table::
   :header-rows: 1

   * - Corner
     - This attempt (mV)
     - First cut (mV)
   * - tt
     - 0.0003
     - not run
   * - ss_cold
     - 10.4
     - 26.4
   * - ff_hot
     - 0.004
     - not run

At ss_cold the NMOS paths pass 0.5 V with their gates at vdd (1.08 V) only in
weak inversion, so the plates equalize slowly in both designs. The sample that
follows calibration settles to within 0.01 mV at every corner, and gs returns to
vss when cal falls.

4. Outcome
==========

The specification's limit of 0.5 LSB is met at every corner, with the
estimated true droop at ff_hot about half the limit, stress 84 mV inside the
kit's limit and tracking far inside 0.25 LSB. The droop is now symmetric in
polarity. This design was adopted. The bench's tracking figure now takes the
worse of the two plates, because the falling plate settles slower, and its
device lists follow the new netlist.
