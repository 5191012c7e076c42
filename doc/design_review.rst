.. =============================================================================
.. design_review.rst      findings of the plan review and their cover
.. =============================================================================

=====================================
andcal-sar design review findings
=====================================

1. Findings
===========

The plan was read against the specification before any circuit existed, by
readers who had no part in writing it. Each finding below gave a concrete
failing case. The table lists the case, its severity, the fix that the plan
took, and the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise integrated over the 192 ns evaluation half period reads 8 to 14
       times low, because the preamplifier integrates only for Tint (1 to 3 ns).
     - high
     - The .noise density is integrated over 1/(2 Tint), with Tint from a
       transient at the same corner.
     - comparator_noise prints tint_ns beside input_noise_mv. ngspice
       integrates the density, checked against a direct integration, a
       pulse-weighted estimate and a hand estimate (noise crossing record).
   * - R2
     - With the input pair in moderate inversion the trim step at ff_hot is 2.5
       to 2.9 mV, so a binary search leaves more than the 2.5 mV residual.
     - high
     - Input pair in weak inversion at every corner, untrimmed sigma 5.5 mV or
       less, range at least 23 mV at ss_cold, step at most 1.2 mV at ff_hot.
       The trim stays 6 bits wide.
     - cal_offset over 20 samples at each corner.
   * - R3
     - Eight equal codes (a comparator that never fires, or a d_cosim library
       that failed to load) fit a flat line with zero residual.
     - high
     - The figure is printed only if cal_done rose, 8 valid pulses came, the
       codes strictly increase and the slope is within 10 % of 512 codes/V.
     - dc_codes; tests of the measurement with flat, falling and seven codes.
   * - R4
     - Top-plate parasitics scale the DAC steps and not the input, 4.6 to 9 LSB
       at 0.9 V, and they sit inside the MOS models.
     - high
     - The model takes the attenuation from a transistor DAC step.
     - model_check, which compares the model with the transistors on the
       eight inputs of dc_codes at typical; model_sndr prints the
       attenuation that it takes.
   * - R5
     - One supply for comparator and clock buffer counts the controller's
       clock load, about 200 fJ at ff_hot.
     - high
     - The comparator has its own supply source and the charge into clkc and
       clkc_b is added. The buffer's energy belongs to total power.
     - comparator_energy; power.
   * - R6
     - A .control bisection recalibrates at every step, and a long gate-level
       run costs many times a dc_codes run.
     - high
     - cal_offset is one transient a sample with a bench-side tracking loop.
       The power runs stop after calibration and two conversions.
     - cal_offset; power; CI wall time in the README.
   * - R7
     - The drawn core would get no DRC or LVS in a configuration of kind
       models.
     - high
     - The comparator gets its own configuration of kind analog once drawn.
     - Not built yet (listed in signoff/pending).
   * - R8
     - dec changes at most once for a steady 1 mV input, so the measure can
       find no edge.
     - medium
     - The input alternates between +1 mV and -1 mV after a large first input,
       and every decision is timed from the clkc edge.
     - decision_time.
   * - R9
     - With the conversion rule, calibration walks the trim away from the
       offset and leaves about 53 mV.
     - medium
     - In calibration a high decision clears the trial bit.
     - cal_offset rows at typical with +10 mV and -10 mV planted at the input.
   * - R10
     - With both inputs at 0 V during calibration the pair is off and the trim
       ends at 0 or 63.
     - medium
     - Calibration resets the top plates to vss and lifts them to about vref/2
       with the MSB capacitors.
     - dc_codes rows at typical with both inputs held at 0 V and at 1.0 V
       through calibration.
   * - R11
     - Two minimum-length switches and the cal switch leak 0.65 to 0.85 LSB of
       droop at ff_hot.
     - medium
     - The plan's long-channel switches were not taken, because long lv
       devices in this kit have the lower threshold and leak more (design
       failures 1.1). Every switch is a stack of minimum-length devices sized
       against leakage at ff_hot. The inner node of each sampling stack is
       held at vss in hold, and the cal and reset switches sit on middle nodes
       that a plate reaches only through its own stack (design failures 1.2
       and 1.4).
     - hold_droop with the input stepped to the opposite extreme.
   * - R12
     - A full 2 Vpp tone clips through the top-plate attenuation (43.6 dB at
       2 % parasitic).
     - medium
     - The parasitic stays below 2 % of the array, and the tone is at -1 dBFS
       of the measured range.
     - gain_error in dc_codes; model_sndr, whose tone is at -1 dBFS of the
       range that the attenuation of the same run gives.
   * - R13
     - A 1.14 x 1.14 um unit is below the minimum MIM area of 1.30 um2.
     - low
     - 1.15 x 1.15 um units.
     - The unit size in cdac.sp; DRC once the array is drawn.
   * - R14
     - kT/C at ff_hot is about 74 uV, and a conversion has 10 comparisons, not
       13.
     - low
     - Corrected in the plan.
     - None needed.

2. Cases of the second reading
==============================

The second reading of the plan raised two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim is set at a cold power-up and the die then warms to 125 C
       without a reset. The trim voltage scales with absolute temperature
       while the pair's mismatch does not. The plan's estimate was about
       7 mV; `make drift` found 3.02 mV in the worst of 20 samples.
     - medium
     - The README asks for a reset pulse on rst_n after a temperature change
       of more than 45 C since cal_done (repair P4).
     - `make drift` and `make drift-warm`, and the temperature drift record
       (outside CI).
   * - S2
     - At 1.32 V, a sample that follows a 0 V sample at 1.0 V input drives the
       boosted gate to about 2.3 V above a plate still near 0 V.
     - high
     - The boosted gate rises slowly enough for the plate to follow, and every
       switch device stays within the kit's voltage limit.
     - hold_droop runs the reversal and prints no droop if a limit is
       exceeded.

3. Repairs after the first circuit
==================================

The review of the first whole circuit on transistors asked for seven repairs
before and beside the drawing of the comparator. Each is listed in the
following table with the run that shows it. All runs are `signoff sim` runs
of the named bench, and the records named in the last column give their
figures in full.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Case
     - Repair
     - Run
   * - P1
     - comparator_energy read 475 fJ at ff_hot on the schematic against the
       limit of 500 fJ, and the drawn core's wiring adds to it.
     - The energy is split into switched and idle charge. The latch tail
       conducted to vss until the int nodes fell, and the wide pull-ups of
       the trim bit lines leaked. The latch tail is now 0.15/1.0 um and each
       pull-up a stack of two PMOS at twice the pull-down width.
     - comparator_energy at tt, ss_cold and ff_hot: 375.5 fJ at ff_hot on the
       schematic, and with the drawn and extracted core 403.1 fJ at ff_hot and
       242.1 fJ at tt, within the 250 fJ stretch row (comparator energy record
       and comparator layout record).
   * - P2
     - While rst_n was low the top plates floated, and the operating point of
       the whole converter converged only through ngspice's transient
       fallback.
     - topreset is held high in reset, and the co-simulation view forces the
       controller's outputs to their reset values while rst_n is low.
     - dc_codes at tt, ss_cold and ff_hot on the schematics: every operating
       point converged by dynamic gmin stepping, with the codes unchanged
       (reset operating point record).
   * - P3
     - About one cal_offset run in thirty on other mismatch draws, and the
       held-code bench at 125 C, stopped with 'timestep too small'.
     - The charge tolerance is cut to 1e-15 C in cal_offset and trim_hold, so
       that the step control sees the latch nodes. The bench sources divide
       by the supply parameter, not by the vdd node. cal_offset runs 61
       periods instead of 92.
     - A trim scan over 22 codes at every corner stopped 4 times in 66 runs
       before and never after. cal_offset over 20 samples at tt, ss_cold
       and ff_hot finished every run on two draws other than CI's: seed 101
       on the schematics and seeds 101 and 202 with the extracted comparator,
       and CI's own draw in the whole CI run (calibration convergence
       record).
   * - P4
     - The 50 C allowed between cal_done and a new reset rested on ten
       samples, one of them from an earlier run.
     - The held-code bench converges, and `make drift` ran 20 samples. The
       allowed change is the margin below 2.5 mV that the worst sign-off
       calibration leaves (1.24 mV at ff_hot) over a drift rate three
       standard deviations beyond the mean (27.5 uV/C), which gives 45 C.
       The README now states 45 C.
     - `make drift` over 20 samples at tt, calibrated at -40 C and measured
       at 125 C, extracted comparator, and `make drift-warm`, calibrated at
       27 C and measured at 72 C (temperature drift record).
   * - P5
     - The passives had never been crossed against the transistors.
     - A configuration outside CI with its own corners crosses them.
       Every figure met its limit, so nothing was changed.
     - dc_codes, cal_offset, power, hold_droop, decision_time,
       comparator_energy and comparator_noise at tt with wcs and with bcs
       passives, ss with bcs, ff with wcs, and ss and ff at 1.08 V and 125 C,
       extracted comparator (corner crossings record).
   * - P6
     - hold_droop read 0.09 LSB at tt and 0.16 LSB at ss_cold, where leakage
       is negligible.
     - Ammeters between the switch and the plates show that both figures are
       the time-step error of the cap_cmim units, and that the leakage at
       ff_hot is 0.30 LSB, where the plate voltage showed 0.19 LSB. The input
       step has no measurable effect. The bench now judges the larger of the
       droop from the plate voltage and from the charge.
     - hold_droop at tt, ss_cold and ff_hot on the schematics: 0.089, 0.162
       and 0.300 LSB against 0.5 LSB (hold droop mechanism record).
   * - P7
     - Row R11 called the switches long-channel devices.
     - R11 now describes the minimum-length stacks of the circuit.
     - None needed.

4. Review of the drawn core, the model and the benches
======================================================

Once the whole specification was built, the drawn comparator, the model and
the benches were read again by three readings that hunted faults in the
layout and its own rule check, in the model and its figures, and in the
benches and their measurements. Each finding is listed in the following
table with its repair and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - V1
     - hold_droop loaded each plate with 5 fF in place of the comparator.
       Clocked on plates at 1.0 V and 0 V, the comparator took 3.9 nA from
       the high plate at ff_hot, about 4 LSB over one conversion.
     - high
     - The cause is gate tunnelling of the thin-oxide input pair, into the
       channel of the device that evaluates and out to the overlaps of the
       device at vss. Both stages now reset as soon as the output latch has
       decided, and the input pair is 8 x 0.8 um instead of 16 x 0.4 um. A
       fixed load on each int node and shorter trim units keep the trim
       step (design failures 2.9). The bench loads the plates with the
       clocked comparator and its clock buffer.
     - hold_droop at every corner with the extracted comparator, which
       prints the switch's and the comparator's share (comparator input
       current record). In the CI run at 12e191e: 0.40 LSB at ff_hot, of
       which 0.29 LSB the switch and 0.11 LSB the comparator.
   * - V2
     - The halves of the cross-coupled pair sat 1.53 um apart about the
       axis, one finger each on its own active, with dummies as islands.
     - high
     - Both pairs are redrawn common-centroid and interdigitated in one row
       with dummies in shared diffusion at the row ends.
     - The centroid table of the comparator layout record, from
       `make layout-record`.
   * - V3
     - Every bitk_n carried 6 to 9 um2 more Metal2 than its bitk.
     - medium
     - Both lines of each pair cross the axis on nested tracks, and bitk
       carries a tap as long as that of bitk_n.
     - The extracted net table of the comparator layout record (within
       0.6 fF on every pair).
   * - V4
     - The own rule check measured the run per edge segment, so a jogged
       neighbour passed, and its tests passed with doubled or halved
       thresholds and wrong layer numbers.
     - high
     - The run is taken on the merged facing edges. Tests draw every rule
       just past and just inside each threshold and check every layer read.
     - The rule check's tests, and the planted fault int_row_tie_missing,
       which the own check catches on the real drawing while LVS matches.
   * - V5
     - An ideal quantiser with the controller's trial rule reads +0.5 LSB
       of offset.
     - medium
     - The offset is taken against the fit of the ideal staircase at the
       run's own inputs.
     - Tests of dc_codes with codes from an ideal quantiser, and shifts of
       one LSB either way.
   * - V6
     - A reversed leakage sign, a doubled comparator noise or kT/C to the
       wrong power left every model test passing.
     - high
     - Known-answer tests of each equation.
     - The model's tests, each of which fails on its mutation.
   * - V7
     - model_check ran only at tt, where the leakage moves no code.
     - medium
     - A row of the project's own, model_agreement_hot, runs model_check
       at ff_hot with the 1 LSB limit.
     - model_check at ff_hot in the converter's sign-off. In the CI run at
       12e191e one code of eight differs by 1 LSB (176 against 175 at
       -0.64 V), at the limit, with trim code 31 in both.
   * - V8
     - model_trip and comparator_noise drew another comparator than the
       converter, so the model's trip points and noise belonged to no
       converter sample.
     - medium
     - The converter and every block run place the comparator and its
       clock buffer first (design failures 4.8).
     - model_sndr and model_check, whose block runs now share the
       converter's draw at each seed.
   * - V9
     - The comparator benches drive the core from ideal 2 pF capacitors.
     - medium
     - Open. The benches move to the kit's capacitors or the drawn DAC
       with the drawing of the DAC.
     - decision_time, comparator_energy, comparator_noise and cal_offset
       once the DAC is drawn.
   * - V10
     - Only the comparator is drawn, so the DAC's weights and top-plate
       parasitic are estimates.
     - high
     - Open. The DAC is drawn, extracted and signed off in its own
       configuration, and the model takes its weights from the extraction.
     - signoff/cdac.toml, whose items stand in signoff/pending until then.
   * - V11
     - Single cuts on the int nodes and supplies, and the clock pins
       between the input pins.
     - medium
     - At least two cuts on every connection of the int nodes, the inputs
       and the supplies. The clock pins are on the right edge and the
       inputs on the top edge.
     - The comparator layout record.
   * - V12
     - The power row simulates the controller without its clock tree,
       buffers and wires.
     - medium
     - Open. The power bench moves to the routed netlist with the
       controller's clock gating.
     - power, once the controller changes.

5. Review of the early reset
============================

The early reset changed the comparator's topology, so it was read by a
reviewer who had no part in it and was given only the specification, the
plan and the changed circuits. The reviewer worked each case on the
schematics, with mismatch draws where they mattered. The findings are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Repair
     - Covered by
   * - E1
     - en fell as soon as outp or outn passed the threshold of one NMOS, and
       the reset then stopped outp at about half the supply. Near the trip
       point at ff_hot set_n reached only 0.62 V and dec kept the previous
       decision, on four of six mismatch draws within 100 uV of the trip
       point, which is 0.1 to 0.2 mV of hysteresis.
     - medium
     - q and qb stand in series with the two pull-downs of en, so the stages
       reset only once the SR latch holds the new decision (design failures
       2.11). The same draws then gave no stale decision.
     - The reviewer's runs on the draws that failed. decision_time,
       cal_offset and dc_codes run the repaired circuit.
   * - E2
     - The trim range at ss_cold is 18.9 mV against the plan's 23 mV, and the
       step at ff_hot 1.26 mV against 1.2 mV. The input pair is in moderate
       inversion at ff_hot (gm/Id 12.7 /V), so the step varies 2.0 times
       between the corners, not 1.7 times, and no unit length meets both
       budgets. The first cut missed them in the same way.
     - low
     - None in the circuit. The untrimmed offset is 2.8 mV sigma at ss_cold
       over 20 draws (6.1 mV at most), so the range covers 6.7 sigma, and
       the residual stays within one step, below the 2.5 mV limit. The
       plan's budgets and its weak-inversion statement are the plan's to
       correct.
     - cal_offset over 20 samples at every corner.
   * - E3
     - A bench that starts with clk low and cmp_en high finds en low in its
       operating point, so the first evaluation is skipped.
     - low
     - Every bench that holds the comparator starts en high and en_b low by
       .ic, beside q and qb.
     - The benches.

The reviewer also checked and found sound: no double decision and no missing
reset at any corner or crossing with inputs from 1 uV to 50 mV, the decision
time near the trip point (at most 11 ns at ss, 1.08 V and 125 C), the
energy, the kickback left on floating 2 pF plates (below 7 uV), the sign of
the trim in calibration, and the leakage at ff_hot with the plates at 1.0 V
and 0 V (0.025 nA and 0.142 nA).
