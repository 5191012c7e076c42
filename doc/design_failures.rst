.. =============================================================================
.. design_failures.rst    design failures met and their fixes
.. =============================================================================

=====================================
andcal-sar design failures
=====================================

Each entry gives what failed, its cause and the fix. The circuits carry the
fix, and the bench named in the entry shows it.

1. Sampling switches
====================

1.1 Long switches leaked more
-----------------------------

The plan made the sampling, cal and reset switches long-channel against
leakage at ff_hot. In this kit the long lv devices have the lower threshold
(0.20 V for a 10 x 10 um device against 0.50 V at 0.13 um), so a 0.3 um wide
switch with 1 V across it and VGS = 0 leaked 1.75 nA at L = 0.13 um, 17 nA at
0.5 um and 12 nA at 2 um. The switches are minimum-length devices in series
instead.

1.2 Floating stack nodes leaked the plate
------------------------------------------

With plain series stacks, the falling gate kicked the inner nodes about 0.2 V
below vss, and they leaked the plate for microseconds after the switch
opened. This cost 1.0 LSB of droop even at tt. The node between the first and
second device of each sampling stack is now pulled to vss in hold, which
brought the droop at tt to 0.09 LSB (hold_droop).

1.3 Boosted gate against a grounded bulk
----------------------------------------

With the switch's bulk at vss, the boosted gate reached vin + vdd (2.3 V)
above the bulk. The switch and the devices whose gate sees the boosted node
sit in isolated p-wells, and the switch's well follows vin while sampling.

1.4 Cal switch leakage counted twice
-------------------------------------

With the cal switch between the plates, its leakage (0.29 nA at ff_hot) left
one plate and reached the other, so it counted twice in the difference and
made about half of the 0.94 LSB droop at ff_hot. Each plate now reaches the
rest of the cell only through its own stack to a middle node that is held at
vss in hold. The cal switch joins the middle nodes and the reset pulls one of
them to vss, so their leakage never reaches a plate. The droop at ff_hot fell
to 0.19 LSB (hold_droop, attempt 2 in doc/attempts).

1.5 Two boost loops starved each other
--------------------------------------

When the plate stack got a boosted gate of its own, both boost loops started
on smp and pulled their gate nodes onto the boot capacitor together, which
lifted its bottom plate to 0.84 V before either switch was on. The stack's
loop now starts from the input switch's boosted gate.

1.6 Plate voltage in the held state depends on the time step
------------------------------------------------------------

Each cap_cmim unit carries 55 mOhm in series, and about 2000 of them hang on
each plate. The held plate voltage then drifts with the time step and the
integration method (at ss_cold, +0.32 mV with gear at 2 ns, -0.65 mV with
trap) while only 17 pA leaves the plate. A scratch copy of the array with
plain capacitors read 0.27 LSB of droop at ff_hot where the bench reads 0.19
LSB. This error of about 0.1 LSB stays in every bench that measures a held
plate, and the droop row keeps its margin against it. Ammeters between the
switch and the plates later showed that the printed droop at tt (0.09 LSB)
and ss_cold (0.16 LSB) is this artefact alone, and that the leakage at ff_hot
is 0.30 LSB (hold droop mechanism record).

2. Comparator
=============

2.1 Trim units drawn as one multi-finger device
-----------------------------------------------

A trim bit first used one device of 2^k fingers. The kit's model reads it
about 9 % low against 2^k single units, which broke the step at the 31/32
carry. Each bit repeats the unit instead, which also gives every unit its own
mismatch draw.

2.2 Latch load on the second stage
----------------------------------

The SR latch first loaded outp and outn directly. Its gate load followed the
stored bit and gave the comparator hysteresis. Inverters now isolate the
second stage from the latch.

2.3 Latch fired before the first stage moved
--------------------------------------------

The pull-downs that hold outp and outn low until their int node falls were
weaker than the latch's PMOS, so dec stuck. They are now 1 um wide, and the
latch tail is weaker.

2.4 Latch kickback flipped the first stage
------------------------------------------

Kickback from the latch flipped the first stage after the decision, which
left 4.7 uA flowing until reset and 914 fJ a comparison. The latch tail is
now 0.3/0.5 um, and decision_time prints no figure if the first stage ends on
the side opposite to dec.

2.5 Trim bit lines bounced
--------------------------

With one minimum driver for every bit line, the wide bit lines bounced as
the units' channel charge returned, and the step at the 31/32 carry came out
negative (about -0.6 mV). Bits 3 to 5 have drivers 2, 4 and 8 times wider.
Wider drivers on every bit leaked about 0.5 uA at ff_hot, so only these
three grew.

2.6 Noise bench could not hold the int nodes
--------------------------------------------

Holding intP and intN at their integration voltages with 1e9 H inductors
stopped the transient with 'timestep too small'. A noiseless slow feedback
loop (a transconductance into a 1 F low-pass) holds them instead. The .noise
analysis also stored nothing after the transient's save list, which a
`delete all` before it cured.

2.7 Latch crowbar and trim leakage at ff_hot
--------------------------------------------

The comparator read 475 fJ a comparison at ff_hot against 267 fJ at tt. Two
consumers grew beyond the supply ratio. The latch tail current ran through
M13 and M14 to vss until the int nodes fell (95 fC a comparison at ff_hot),
and the trim bit line drivers leaked 98 nA through their wide pull-ups. The
latch tail is now 0.15/1.0 um and every pull-up is a stack of two PMOS, which
brought ff_hot to 376 fJ on the schematic (comparator energy record).

2.8 Minimum pull-up stacks widened the carry step
-------------------------------------------------

Stacks of two minimum PMOS on every bit line let the long high lines dip as
the int nodes fell, and the 31/32 carry step at ff_hot grew to 1.47 mV. The
stacks now scale with the pull-down width, which gives 1.18 mV.

2.9 Input pair gate current drained the held plates
---------------------------------------------------

Clocked on plates held at 1.0 V and 0 V, the comparator took 3.9 nA from the
high plate at ff_hot and 0.55 nA at tt, and gave 0.15 nA to the low plate at
ff_hot, about 4 LSB of droop over one conversion. The thin-oxide input pair
tunnels 8 nA at ff_hot into a 16 x 0.4 um gate at 1.0 V while its channel
sits at vss, and the pair evaluated for the whole low half period although a
decision takes under 10 ns. A gate at vss tunnels out to its drain overlap,
which the precharge holds at vdd, and to its source overlap at the floating
tail. Both stages now reset as soon as the output latch has decided, and the
SR latch holds dec until the next evaluation. That cut the high plate's
current to 0.003 nA but doubled the low plate's to 0.29 nA, because the
comparator now spends nearly the whole period in reset. The pair is now
8 x 0.8 um, the same gate area with half the overlap, which gives 0.14 nA.
The narrower pair raised the trim step at ff_hot from 1.29 to 1.78 mV, so
each int node carries a fixed 1 x 1 um MOS load and the trim units are
0.26 um long instead of 0.36 um, which gives 1.26 mV (comparator input
current record).

2.10 A latch node with two stable states in the noise bench
------------------------------------------------------------

The reset latch node en is bistable while clkc is high. The operating point
of comparator_noise's frozen copy settled with en low, which held the stages
in reset, and the .noise estimate described a comparator that was not
evaluating. A .nodeset did not hold once ngspice went to gmin stepping. The
bench now ties en to vdd through 1 kOhm, without noise.

2.11 The early reset cut the output latch off
---------------------------------------------

The first early reset let en fall as soon as outp or outn passed the
threshold of one NMOS, and the reset then stopped outp at about half the
supply. Near the trip point at ff_hot set_n fell only to 0.62 V, above the
SR latch's threshold, and dec kept the previous decision. The design review
found it on four of six mismatch draws within 100 uV of the trip point. q
and qb now stand in series with the pull-downs of en, so the stages reset
only once the SR latch holds the new decision. The hold_droop deck then
stopped with 'timestep too small' at ss_cold as the comparator decided, and
it now sets the charge tolerance of cal_offset (design failures 4.3).

3. Controller
=============

3.1 A missing co-simulation library passed
------------------------------------------

d_cosim only prints a message when it cannot load its library, and ngspice
then ends without error with every controller output at 0. `make cosim` now
writes build/cosim/sar_ctrl_cosim.model after the library has built, and the
subcircuit includes it, so an unbuilt controller stops ngspice at parse time.

3.2 Gate-level run stopped at a clock edge
------------------------------------------

The gate-level power run stopped with 'timestep too small' at 2.1 us, on a
clock edge, with a maximum step of 5 or 10 ns. It runs with 2 ns.

3.3 Top plates floated in reset
-------------------------------

The register held topreset low in reset, and d_cosim holds every output at 0
through the operating point, so both top plates floated and the operating
point of dc_codes and of the power bench converged only through ngspice's
transient fallback. The register now holds topreset high in reset, and the
co-simulation view forces cal, topreset, trim5, dp[9:0] and cal_done to
their reset values while rst_n is low. Forcing cmp_en high as well put the
comparator in evaluation at the operating point with its latch at the
metastable point, and every cal_offset run then stopped at its first time
step, so cmp_en is not forced (reset operating point record).

4. Benches
==========

4.1 Undefined controller outputs at time zero
---------------------------------------------

The d_cosim outputs start undefined, at half the supply, until the
controller's first evaluation. A measure of the first rising edge of cal_done
found this start at 1.5 ns, so dc_codes would have seen a calibration that
never ran. The measures now count edges from the third clock period on.

4.2 Tracking loop stopped the simulator
---------------------------------------

The cal_offset loop first switched its current with a comparison on dec,
a step in a behavioural source. One sample at ff_hot stopped with 'timestep
too small' while the comparator sat at its trip point. The current is now
linear in v(dec), which is a full-swing logic level anyway, and the same
sample runs through.

4.3 Step control did not see the latch nodes
--------------------------------------------

cal_offset runs on other mismatch draws, the held-code bench at 125 C and,
after the controller's reset change, the gate-level power run stopped with
'timestep too small' while a latch flipped from an almost balanced state.
The truncation error of a capacitor is judged against the larger of its
charge and chgtol, whose default of 1e-14 C lies above the few fC that the
latch nodes swing, so the step grew beyond 0.6 ns across a flip. A failed
step restarts the Newton iteration from the iterate that diverged, which the
PSP models read, so every retry failed as well. cal_offset and trim_hold now
set chgtol=1e-15. The power run stopped in its second conversion, and since
its window was cut to one conversion it runs through with the default
(calibration convergence record). The stops of 3.2 and 4.2 were earlier
cases of the same cause.

4.4 Droop from the plate voltage hid part of the leakage
--------------------------------------------------------

hold_droop judged the change of the held plate voltage, which carries the
time-step error of the cap_cmim units (1.6). At ff_hot that error offset
about a third of the leakage, and the bench read 0.19 LSB where the charge
that leaves the plate gives 0.30 LSB. The bench now also measures the charge
through a 0 V source between the switch and each plate, and the row takes
the larger of the two figures (hold droop mechanism record).

4.5 Division by the supply node in an operating-point iterate
--------------------------------------------------------------

In the first whole sign-off run with the extracted comparator, one
cal_offset run of the 60 (ss_cold, sample 11) printed 'Error: -inf,
-0.990493 out of range for *' in its tracking source during the operating
point. ngspice then converged by dynamic gmin stepping and finished the run,
but the error voided it. The tracking and level sources divided by v(vdd),
which a diverged Newton iterate had taken to zero. Every bench source now
divides by the supply parameter instead, and the same deck runs without the
error.

4.6 The droop bench left out the comparator's gate current
-----------------------------------------------------------

hold_droop loaded each plate with 5 fF in place of the comparator, so it
judged the switches alone and read 0.30 LSB at ff_hot, while the comparator's
gate current (design failures 2.9) drained the held high plate by about 4 LSB.
The bench now loads the plates with the comparator and its clock buffer,
clocked as in a conversion with trim code 32 from the opening of the switch.
The voltage droop is taken over ten whole periods between two instants at the
end of a reset half, so the comparator's kickback cancels, and the charge
into the plates from the switch and into the comparator is integrated by the
simulator and printed apart. The comparator stays in reset through the first
sample and hold, which only set up the reversal, and the run takes about
2 minutes a corner against 15 s before.

4.7 CI over 40 minutes with the model's benches
------------------------------------------------

With model_sndr (30 runs), model_check and the controller's benches added, the
whole CI run took 41 min 10 s (commit 9b55515). The converter's sign-off
queues its runs in the order of the specification's rows, so model_check and
the two calibration-level eight-point runs start only once the 30 model_sndr
runs have started, and end the run. Running each model_sndr's block decks in
two lanes shortened the planted-fault rerun but overloaded the cores in the
middle of the run and slowed the eight-point runs from 8 to 12.7 minutes
(41 min 55 s). A 5 ns maximum step in dc_codes gave the same codes at every
corner but little time under full load (41 min 15 s). The same step in
cal_offset, whose 62 runs fill the first half of the run, moved the residuals
of 20 samples at tt by 7 uV at most and cut each run by a sixth when run
alone. In the whole run at 0440942, with both 5 ns steps and one lane again,
the runs were not faster under full load, but the run ended at 39 min 55 s,
with model_check started half a minute earlier. The margin stays small.

4.8 Block runs drew another comparator than the converter's
-------------------------------------------------------------

ngspice draws mismatch device by device in netlist order. The converter
placed the switch and the arrays ahead of the comparator, while cal_offset,
model_trip and trim_hold placed the comparator first, and comparator_noise
placed its noise copy third. The model's trip points and noise therefore
belonged to no converter sample, and cal_offset's trim codes differed from
the converter's at the same seed (35 and 29 against 34 and 34 on the first
two samples at tt). The converter and every block run now place the
comparator and its clock buffer first, model_caps with an idle pair, and
comparator_noise its noise copy first.

4.9 A perfect converter read 0.5 LSB of offset
----------------------------------------------

dc_codes took the offset against an intercept of 511 codes, while a perfect
converter with the controller's trial rule fits an intercept of 511.5 at the
eight bench inputs. The reference is now the fit of the ideal staircase at
the run's own inputs, and every offset figure of earlier runs reads 0.5 LSB
lower with it.

4.10 The DAC-step run stopped at a clock edge at ff_hot
-------------------------------------------------------

In the whole CI run at 9f9533d, model_dac_step stopped with 'timestep too
small' at ff_hot, samples 7 and 8, at the clock edge 2.5 periods after the
switch opened, so two of the 30 model_sndr runs gave no SNDR and the
sign-off failed. The deck had a 10 ns maximum step and ngspice's default
charge tolerance. The point at the edge was accepted with the comparator at
rest; the step after it failed its Newton iteration, and every shorter retry
started from the diverged iterate. The CI run at f9a2088 had also ended
with a failed sign-off, whose printed end did not show the row. A charge
tolerance of 1e-15 C, or 1e-16 C, more Newton iterations, a larger gmin or
the trapezoidal rule each left sample 7 failing at the same instant; a 5 ns
maximum step let both samples run through. The deck now has the 5 ns step
and the 1e-15 C tolerance of cal_offset, and holds for six periods with
four-period leakage windows instead of ten and seven, which keeps its run
time. On samples 1 and 8 at ff_hot the leakage figures moved by 0.3 % at most.

4.11 CI over 40 minutes with the repaired comparator
----------------------------------------------------

The whole CI run at f9a2088, with the repaired comparator and the five
sign-offs, took 63 minutes (3765 s) and failed on the run of design failure
4.10. Each extracted cal_offset run had doubled under full load, from about
140 s (the 60 runs had filled 18 minutes of 8 cores) to 292 s. Alone on the machine, one run of the deck took 130 s with
the comparator before its early reset and 195 s with the repaired one: the
repaired core has 264 devices with its clock buffer against 228 (the reset
latch and the 16 input fingers), its runs took 16 % more Newton iterations,
and each iteration took 28 % longer. The trim array's 126 unit devices are a
third of the comparator's load time, and they stay units (design failure
2.1).

Two changes cut the run (step control record). ngspice had cut trtol from 7
to 1 in every deck with the controller's d_cosim view; xtrtol=7 keeps 7 there,
which removed two fifths of cal_offset's time points and left the codes of
dc_codes unchanged. cal_offset now searches by halving its step every period
and takes a two-period mean, in 44 periods instead of 53. With both, a
cal_offset run took 112 s under full load, and the whole CI run at 9f9533d
took 44 minutes 48 seconds and 308 minutes of CPU time. At 12e191e the
project's eight-point rows start before its short ones, and the DAC-step run
holds for fewer periods at a shorter step (design failure 4.10), which left
the work unchanged. That run took 56 minutes 22 seconds and 392 minutes of
CPU time: each cal_offset run took 135 s on the same deck, so the machine
ran about a quarter slower. The run at b88cfba, with documents changed only,
took 61 minutes 7 seconds and 428 minutes, at 148 s a cal_offset run.

A looser reltol was tried on cal_offset and rejected: 3e-4 cut a quarter of
the time points but moved the residual by 35 uV, and 1e-3 moved it by
290 uV. A 10 ns maximum step in the converter decks was not taken, because
that step let the DAC-step run stop (design failure 4.10). At 308 minutes of
CPU time, 8 cores busy throughout would need 38.5 minutes, and the runs that
end the sign-off and the planted faults leave cores idle, so the time stays
above the target until the benches do less work or the extracted netlists
simulate faster.

5. Layout
=========

5.1 Stubs merged in a shared channel
------------------------------------

The first complete drawing failed LVS with intp joined to outn and q to
rst_n. In the channel between the N and P rows of the second stage, an N-row
stub and a P-row stub in the same column overlapped on Metal2 whenever the N
net's track lay above the P net's track. DRC cannot flag this, because the
two stubs merge into one shape. The track order now lands the N-row net lower
in every shared column.

5.2 Wiring offset above 1 mV
----------------------------

The first LVS-clean extraction never raised dec in decision_time at tt and
ff_hot, because intp always fell first. The track orders put n1, but not p1,
next to intn and tail, which made n1 2.8 fF heavier than p1, and single clkc
and clkc_b columns coupled about 0.3 fF more into one int node. The track
orders are now mirror images, the input-pair vias are staggered so that the
n1 and p1 stubs have equal length, clkc runs down both sides and clkc_b lies
on the axis.

5.3 Opposite clocks side by side
--------------------------------

The first balanced drawing read 563 fJ at ff_hot, because clkc and clkc_b
ran as parallel columns 0.3 um apart with 8.4 fF of coupling. clkc_b now runs
on Metal5 over the vss column (2.4 fF), and a single intp line per trim
array contacts poly columns that run through all four unit pairs, which cut
intp from 21.6 to 16.5 fF.

5.4 Narrow-finger gate poly left floating
-----------------------------------------

On a 0.15 um finger the PCell's poly ends 0.075 um short of a gate bar placed
0.18 um from the contact region, which left the gates of MI4 and M8 open
(Gat.b, Gat.e). A poly fill now runs from the active edge to the bar.

5.5 Bit line pairs unequal
--------------------------

Only bitk_n crosses the axis to the stage-b gate, so it carried 2.5 to 10 fF
more wiring than bitk. An open Metal3 run of the same length on bitk, over
the drivers, brings every pair within 1.5 fF.

5.6 Supply columns beside the links
-----------------------------------

The supply columns first ran on Metal4 next to the links between channels,
where they added about 0.9 fF to each of n1, p1, outn and outp. They now run
on Metal5.

5.7 Unequal p1 link held dec at ff_hot
--------------------------------------

In the tighter floorplan p1 carried 0.28 fF more than n1, and decision_time
at ff_hot never raised dec. Each link between channels is now as long as its
mirror image, and clkc ends on its track under the precharge row instead of
running on to the logic.

5.8 Rules met by the tighter floorplan
--------------------------------------

The tighter floorplan first failed three rules of the kit's deck. V2.a
flagged two Via2 cuts that touched and merged into one shape larger than the
fixed cut size, pSD.j a tie's pSD within 0.30 um of an NMOS gate, and Cnt.g1
pSD within 0.09 um of a contact on N+ active. The cuts and ties were moved
apart, and the DRC run of the final drawing is clean.

5.9 The own rule check split a run at jogs
------------------------------------------

The own wide-metal check measured the parallel run per edge segment, so a
0.2 um Metal1 line 0.21 um from a 0.5 um line over 5 um, with five 0.26 um
pads on the neighbour, passed with no M1.e violation. The facing parts of
each wide edge are now merged along it before the run is measured. The tests
draw every rule of every metal family just past and just inside each of its
thresholds, and check every layer that the script reads, so a doubled or
halved figure or a wrong layer number fails a test.

6. Real-number model
====================

6.1 Hold leakage integrated over the wrong time unit
----------------------------------------------------

The model integrated the held-plate current over $realtime times 1e-9, which
assumed nanoseconds, but the model file had no time scale of its own, and
Icarus gave it the default of 1 s. The leakage then moved no code: the codes
of 801 inputs at ff_hot were the same with and without it. The model now
declares its own 1 ns time scale, and the same comparison moves 207 of the
801 codes by one.

6.2 A line through two leakage levels
-------------------------------------

The first dac_step run measured the held-plate current at about 0.05 V and
0.94 V and the model drew a straight line between them. The comparator's gate
current rises steeply with the plate voltage, so at ff_hot the line put about
-1.4 nA at mid level, where the run later measured -0.37 nA. The dac_step
run now lets the comparator decide again for six periods after the MSB step,
with both plates near the common mode, and the model follows straight lines
through the three levels.
