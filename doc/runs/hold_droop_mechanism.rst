.. =============================================================================
.. hold_droop_mechanism.rst  what moves the held plate in hold_droop
.. =============================================================================

==============================================
andcal-sar hold droop mechanism
==============================================

1. Result
=========

In hold, each top plate can lose charge only through its plate stack, whose
far end (mid) is held at vss. The physical droop is the subthreshold leakage
of that stack. It is 0.30 LSB at ff_hot with the plates at 1.0 V and 0 V,
and below 0.01 LSB at tt and ss_cold. The 0.09 LSB at tt and 0.16 LSB at
ss_cold that hold_droop prints do not come from charge at all. They are the
time-step artefact of the cap_cmim units (design failures 1.6), which also
hides 0.11 LSB of the leakage at ff_hot, where the bench prints 0.19 LSB.
Feedthrough of the input step through the open switch and the settling of
the gates and wells after the sampling edge each move the difference by less
than 0.006 LSB.

2. Method
=========

The runs used copies of the hold_droop decks that `signoff sim
signoff/sar.toml hold_droop --corner tt,ss_cold,ff_hot` wrote (schematics,
no mismatch). Each copy has a 0 V source between the switch cell and each
plate, so the charge that reaches a plate from the switch is measured
directly. The bottom plates are driven and static in hold, so this charge
divided by the plate capacitance is the whole physical change of a plate.
The plate capacitance was taken from the kit's cmim model and the array's
wire loads (2.24 pF per plate with typical capacitors, 1.1 times that with
wcs and 0.9 times with bcs).

A second set of copies replaced every cap_cmim unit by the kit's cmim_core
capacitor of the same size, without the 55 mOhm series resistor of the
cap_cmim subcircuit. The hold is split at the input step (5420 ns): from
15 ns after the sampling edge to the step, across the step to 5460 ns, and
from there to the end of the hold.

3. Droop and its parts
======================

The droop over the hold with the plates sampled at 1.0 V and 0 V is given in
the following table. Negative values are a loss of the difference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench, cap_cmim, 2 ns step (LSB)
     - From the switch charge (LSB)
     - Not explained by charge (LSB)
     - Bench, cap_cmim, 0.5 ns step (LSB)
     - cmim_core, 2 ns step (LSB)
   * - tt
     - -0.089
     - -0.0075
     - -0.081
     - -0.084
     - -0.0075
   * - ss_cold
     - +0.162
     - -0.0033
     - +0.166
     - +0.059
     - -0.0032
   * - ff_hot
     - -0.186
     - -0.300
     - +0.114
     - -0.085
     - -0.300

With cmim_core the plate difference follows the switch charge within
0.0002 LSB in every interval at every corner, and it does not depend on the
time step. With cap_cmim the part not explained by charge changes sign
between corners and with the maximum step, so it is numerical. The 0.1 LSB
artefact of design failures 1.6 is therefore all of the printed droop at tt
and ss_cold, and at ff_hot it offsets about a third of the leakage.

The parts of the cmim_core droop are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - 5415 to 5420 ns (LSB)
     - Input step, 5420 to 5460 ns (LSB)
     - Rest of the hold (LSB)
   * - tt
     - -0.0003
     - -0.0012
     - -0.0060
   * - ss_cold
     - -0.0001
     - -0.0004
     - -0.0027
   * - ff_hot
     - -0.0009
     - -0.0056
     - -0.2933

4. Dependence on the input
==========================

The droop was measured with cmim_core for three steps of the input during
the hold and for three held levels. The step is the change of each input at
5420 ns, and the level is the voltage of topp and topn at the start of the
hold. The results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Held topp, topn (V)
     - Input step (V)
     - tt (LSB)
     - ss_cold (LSB)
     - ff_hot (LSB)
   * - 1.0, 0
     - 0
     - -0.0075
     - -0.0032
     - -0.2997
   * - 1.0, 0
     - 0.5
     - -0.0075
     - -0.0032
     - -0.2998
   * - 1.0, 0
     - 1.0
     - -0.0075
     - -0.0032
     - -0.2999
   * - 0.75, 0.25
     - 0.5
     - -0.0031
     - -0.0020
     - -0.0364
   * - 0.5, 0.5
     - 0
     - 0.0000
     - 0.0000
     - 0.0000

The input step has no measurable effect (below 0.0002 LSB per volt). The
level matters because the stack leakage saturates a few tenths of a volt
above mid. The charge that each plate lost over the 3.83 us hold is given in
the following table, from which the model can take the leakage current as a
function of the plate voltage.

.. list-table::
   :header-rows: 1

   * - Plate voltage (V)
     - tt (fC)
     - ss_cold (fC)
     - ff_hot (fC)
   * - 1.0
     - 0.100
     - 0.072
     - 1.159
   * - 0.75
     - 0.097
     - 0.070
     - 1.119
   * - 0.5
     - 0.093
     - 0.067
     - 1.064
   * - 0.25
     - 0.087
     - 0.064
     - 0.979
   * - 0
     - 0.074
     - 0.059
     - -0.007

At ff_hot a plate above about 0.25 V therefore leaks 0.26 to 0.30 nA, and a
plate at 0 V does not leak. The differential droop follows from the
difference of the two plates' leakage over the hold time divided by the plate
capacitance.

5. Consequence for the bench
============================

The hold_droop row was judged on the voltage of the held plates and so
carried the cap_cmim artefact. Its figure at ff_hot (0.19 LSB) was about
0.11 LSB lower than the charge that actually leaves the plate. The bench now
has a 0 V source between the switch cell and each plate, takes the plate
capacitance from the charge of the second sample, and prints the droop from
the charge beside the droop from the voltage. The row takes the larger of the
two. The run `signoff sim signoff/sar.toml hold_droop --corner
tt,ss_cold,ff_hot -j 1` (schematics) gave the following figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Plate capacitance (pF)
     - From the voltage (LSB)
     - From the charge (LSB)
     - Row (LSB)
   * - tt
     - 2.246
     - 0.089
     - 0.008
     - 0.089
   * - ss_cold
     - 2.451
     - 0.162
     - 0.003
     - 0.162
   * - ff_hot
     - 2.038
     - 0.186
     - 0.300
     - 0.300

In the ff_hot waveform of that run the current into topp settles at -0.30 nA
within 40 ns of the hold and stays there, while topn draws -7.5 pA. The
limit of the specification is 0.5 LSB.

6. Comparator load
==================

The runs above loaded each plate with 5 fF in place of the comparator. The
bench now loads the plates with the comparator and its clock buffer, clocked
as in a conversion, and prints the switch's and the comparator's share of
the droop apart. The comparator's share, its cause and its repair are in the
comparator input current record. With the repaired comparator the switch's
share at ff_hot is unchanged at 0.29 LSB, and the comparator adds 0.10 to
0.14 LSB, almost all of it the current that the input gate at vss tunnels
into the low plate.
