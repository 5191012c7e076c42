.. =============================================================================
.. comparator_gate_current.rst  input current of the comparator and its repair
.. =============================================================================

=====================================
Comparator input current
=====================================

1. Result
=========

The comparator takes current from the held top plates through the gate oxide
of its input pair. Two paths were found. A gate at the high plate tunnels
into the channel while the pair evaluates with its tail at vss, and a gate at
the low plate tunnels out to its drain and source overlaps, which sit near
the supply while the comparator resets. With the plates held at 1.0 V and
0 V at ff_hot, the first path took 3.9 nA from the high plate and the second
0.15 nA into the low plate, about 4 LSB of droop over one conversion.

The comparator now resets both stages as soon as its output latch has
decided, so the pair evaluates for a few nanoseconds instead of the whole low
half period, and the input pair is 8 x 0.8 um instead of 16 x 0.4 um, which
keeps the gate area and halves the overlap. The current from the high plate
fell to 0.003 nA and the current into the low plate to 0.14 nA. hold_droop
with the comparator as the load reads 0.43 LSB at ff_hot on the schematics,
of which 0.29 LSB is the switch and 0.14 LSB the comparator.

2. Mechanism
============

The gate current of one input device in DC was taken from a plain ngspice
deck with the kit's models (16 x 0.4 um, bulk at vss). It is given in the
following table.

.. list-table::
   :header-rows: 1

   * - Bias
     - tt, 27 C (nA)
     - ff, 125 C (nA)
   * - Gate 0.93 V, source and drain 0 V
     - 0.78
     - 5.4
   * - Gate 1.0 V, source and drain 0 V
     - 1.13
     - 8.0
   * - Gate 0 V, source 1.03 V, drain 1.32 V
     - not run
     - 0.29 (out of the gate)
   * - Gate 0 V, source 0 V, drain 1.32 V
     - not run
     - 0.21 (out of the gate)

The first two rows are tunnelling into the inverted channel and scale with
the gate area. The last two are tunnelling to the overlaps and scale with the
width alone. The comparator was then clocked at 2.6 MHz with trim code 32 and
its inputs held at 1.0 V and 0 V through 0 V sources, and the current into
each input was integrated onto 1 pF by the simulator over six whole periods,
so the charge that the gate capacitance moves at each decision cancels. The
schematic comparator gave the currents below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Into the high input (nA)
     - Out of the low input (nA)
   * - tt
     - 0.555
     - 0.017
   * - ss_cold
     - 0.082
     - 0.002
   * - ff_hot
     - 3.92
     - 0.150

The high input's current is half the DC channel current, because the pair
evaluated for the whole low half period although a decision takes under
10 ns. The charge into the high input was 1.510 fC in every period at ff_hot
and 0.214 fC at tt, within 0.1 %. Once the comparator's state repeats from
period to period, the charge that its gate capacitance takes at a decision
returns at the next reset, so a net charge can only be conduction through
the oxide. The early reset confirms it, because it cut the current in
proportion to the time spent evaluating.

3. Variants
===========

Each variant was run on the schematics with scratch copies of the
decision_time, comparator_energy and comparator_noise decks, a trip-point
search at trim codes 32, 31, 0 and 63, the clocked input-current deck above,
a trip-point search after forced decisions of each sign, and, where a row
says so, the hold_droop deck with the comparator load, each through
`signoff sim` at tt, ss_cold and ff_hot (seed 1, no mismatch). The scratch
configurations were not kept. The figures are given in the following table,
at ff_hot unless a corner is named. The trim step is the range from code 0
to 63 over 63. The memory is the trip point after a decision at +50 mV less
the one after -50 mV.

.. list-table::
   :header-rows: 1

   * - Variant
     - Into high (nA)
     - Out of low (nA)
     - Droop (LSB)
     - Step ss_cold, ff_hot (mV)
     - Trip at code 32 (mV)
     - Energy tt, ff_hot (fJ)
     - Memory (mV)
   * - First cut, 16 x 0.4 um
     - 3.92
     - 0.150
     - not run
     - 0.58, 1.29
     - -0.59
     - 214, 364
     - -0.020
   * - Early reset, 16 x 0.4 um
     - 0.001
     - 0.293
     - 0.57
     - 0.58, 1.29
     - -0.58
     - 216, 371
     - not run
   * - Early reset, inner nodes precharged only while clkc is low
     - 0.000
     - 0.293
     - not run
     - 0.58, 1.29
     - -0.59
     - 216, 371
     - not run
   * - Early reset, no precharge of the inner nodes
     - 0.002
     - 0.241
     - 0.59 (1.66 at tt)
     - 0.75, 1.40
     - -0.69
     - 206, 362
     - 0.102
   * - Early reset, 8 x 0.4 um
     - 0.001
     - 0.142
     - not run
     - 0.89, 1.78
     - -0.91
     - 185, 339
     - not run
   * - Early reset, 8 x 0.8 um
     - 0.004
     - 0.142
     - 0.43
     - 1.02, 1.78
     - -1.03
     - 203, no figure
     - -0.012
   * - As above, trim units 0.26 um
     - 0.002
     - 0.142
     - 0.43
     - 0.75, 1.66
     - -0.80
     - 187, 337
     - -0.031
   * - As above, trim units 0.36 um, 13 fF fixed int load
     - not run
     - not run
     - not run
     - 0.83, 1.72
     - -0.80
     - 229, 416
     - not run
   * - Adopted: 8 x 0.8 um, trim units 0.26 um, 13 fF fixed int load
     - 0.003
     - 0.142
     - 0.43
     - 0.60, 1.26
     - -0.58
     - 214, 382
     - -0.008

Moving the precharge of the inner nodes n1 and p1 to the clkc phase changed
nothing, because the inner node on the side of the low input never falls.
Without that precharge the inner nodes float, the plates saw a slow current
that did not repeat from period to period (1.66 LSB at tt), and one run
stopped with 'timestep too small'. The narrower pair moves towards moderate
inversion, so it raised the trim step, and at 1.78 mV the half step that trim
code 32 leaves put the trip point at -1.03 mV, outside the +-1 mV inputs of
decision_time and comparator_energy, which then printed no figure. Shorter
trim units alone changed the step little, because the units make most of the
int node capacitance. A fixed load on each int node together with the shorter
units brought the step back to that of the first cut. The energy stays that
of the first cut, and the noise estimate at ff_hot is 0.22 mV against the
0.6 mV limit.

4. Adopted circuit
==================

The figures of the adopted circuit on the schematics come from `signoff sim
signoff/sar.toml decision_time comparator_energy hold_droop --schematic
--corner tt,ss_cold,ff_hot`. They are given in the following table. The
whole sign-off run's figures with the drawn and extracted comparator are in
the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - decision_ns
     - 5.58
     - 5.72
     - 6.89
     - 20
   * - energy_fj
     - 213.9
     - 151.0
     - 381.7
     - 500 (250 at tt, stretch)
   * - droop_lsb
     - 0.100
     - 0.142
     - 0.432
     - 0.5
   * - droop_comparator_lsb
     - 0.014
     - 0.007
     - 0.137
     -
   * - droop_switch_lsb
     - 0.005
     - 0.002
     - 0.295
     -

At tt and ss_cold the row is the plate-voltage figure, which carries the
time-step error of the cap_cmim units (hold droop mechanism record), while
the charge gives 0.019 and 0.009 LSB.
