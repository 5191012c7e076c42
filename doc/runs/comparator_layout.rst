.. =============================================================================
.. comparator_layout.rst  drawn comparator core, its matching and its figures
.. =============================================================================

=====================================
Drawn comparator core
=====================================

1. Drawing
==========

scripts/draw_comparator.py draws the comparator with its trim array from the
kit's PCells (nmos, pmos, ptap1, ntap1) into build/layout/comparator.gds
(`make layout`). The intp half is drawn once as a cell and placed twice, the
second copy mirrored about the vertical axis, so intp and intn, the two trim
arrays and every bit line pair are mirror images. The cell is 35.8 x 40.8 um
(1460 um2).

From the top down, the cell holds the input pair, the cross-coupled pair
between the n1 and p1 channel and the int channel with a trim array on each
side, the int row (M13, M14, the fixed loads, the tail switch and the
precharge devices), the second stage with the reset logic, the output latch
and the bit line drivers.

The input pair is one row of 16 fingers of 1 um in two-finger groups
ABBABAAB, with a dummy finger at each end in shared diffusion, tied to tail.
This order is common-centroid and is its own mirror image with M1 and M2
exchanged. The cross-coupled pair is one row of four islands in ABBA order,
M21 outside and M22 inside. Each finger stands between two dummy fingers in
shared diffusion, so every finger sees the same diffusion on both sides and
the row ends in dummies. The two devices share no net, so their fingers
cannot share a diffusion with each other.

Every connection of intp, intn, inp and inn carries at least two cuts at
every level. Every gate pad on these nets and the poly bar of each trim array
carry two contacts, and every stub carries two Via1 and two Via2, except the
drains of M4 and M5, which carry one Via1 a finger. A finger of 0.5 um has
room for one contact on its drain, so M21 and M22 reach each int node through
one contact in each of their two fingers, and the precharge devices M4 and M5
are drawn as two fingers of 0.25 um for the same reason. Every supply stack
has two cuts at every level.

Each bit line driver drives the array on the far side of the axis, so bitk
and bitk_n both cross it, on Metal4 tracks nested so that the neighbours of
every track are mirror images of its partner's. bitk carries an open tap as
long as the tap of bitk_n to the gate of the second driver stage.

The reset logic is drawn like a row of standard cells beside the second
stage. Each P device stands on the vdd rail of the second stage, its N
partner hangs 1.8 um above it from a rail of its own, and the shared gate
runs straight across the gap.

The pull-down of en (ME3, ME4, MF3 and MF4) stands on the axis in the N row
of the second stage as one diffusion of four fingers, with enn and enp on
the two unwired stripes. MF4 and MF3 sit at the ends of the row and take qb
and q from the output latch on Metal4, 1.6 um either side of the axis. The
en stub between ME4 and ME3 leaves no room for their gate pads below the
row, so their gates are contacted above it and join the drains of M14 and
M13 in Metal1.

The pins are given in the following table.

.. list-table::
   :header-rows: 1

   * - Pins
     - Edge
     - Layer
   * - inp, inn
     - top, 3.8 um apart about the axis
     - Metal4
   * - clkc, clkc_b
     - right
     - Metal3
   * - trim5 to trim0, dec
     - bottom
     - Metal2
   * - vdd, vss
     - rails across the driver band, labelled at their left end
     - Metal1

2. Checks
=========

`signoff run signoff/comparator.toml -j 2` on this drawing gave zero DRC
errors, an LVS match of 211 devices and 13 ports, 227.8 fF of extracted
wiring and the decision time row met at every corner. Both planted layout
faults were caught. The row table that puts a trim row on the wrong bit line
fails LVS, and the tie strip left out under the vss rail of the int row
makes `make rules` report N+ areas of the left trim array farther than 20 um
from any substrate tie, while LVS still matches.

`make rules` found no LU.b and no wide-metal violation on the clean drawing,
with 60.8 um2 of N+ area and 61.6 um2 of substrate tie.

3. Matching
===========

The centroid of each group of matched devices is given in the following
table, printed by `make layout-record` (`python3 scripts/layout_record.py
build/layout/comparator.gds build/extracted/comparator.spice`). The devices
are found in the drawn shapes, one a finger, and named by their nets after a
match against the extracted netlist. The number of fingers is given in
parentheses. The offset of a common-centroid pair is the distance between
its two centroids, and that of a mirrored pair the distance between one
centroid and the mirror image of the other.

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
     - First
     - Centroid (um)
     - Second
     - Centroid (um)
     - Offset (nm)
   * - input pair
     - common centroid
     - M1 (8)
     - 0.000, 37.650
     - M2 (8)
     - 0.000, 37.650
     - 0
   * - cross pair
     - common centroid
     - M21 (2)
     - 0.000, 33.950
     - M22 (2)
     - 0.000, 33.950
     - 0
   * - precharge int
     - mirrored
     - M4 (2)
     - -9.050, 29.800
     - M5 (2)
     - 9.050, 29.800
     - 0
   * - precharge n1
     - mirrored
     - M7 (1)
     - -7.415, 29.800
     - M6 (1)
     - 7.415, 29.800
     - 0
   * - latch PMOS
     - mirrored
     - M10 (1)
     - -3.595, 21.600
     - M9 (1)
     - 3.595, 21.600
     - 0
   * - latch NMOS
     - mirrored
     - M12 (1)
     - -3.595, 27.250
     - M11 (1)
     - 3.595, 27.250
     - 0
   * - latch inputs
     - mirrored
     - M14 (2)
     - -2.760, 29.600
     - M13 (2)
     - 2.760, 29.600
     - 0
   * - fixed loads
     - mirrored
     - CF1 (1)
     - -5.160, 29.850
     - CF2 (1)
     - 5.160, 29.850
     - 0
   * - trim bit 0
     - mirrored
     - CP0 (1)
     - -8.700, 32.605
     - CN0 (1)
     - 8.700, 32.605
     - 0
   * - trim bit 1
     - mirrored
     - CP1 (2)
     - -10.450, 32.605
     - CN1 (2)
     - 10.450, 32.605
     - 0
   * - trim bit 2
     - mirrored
     - CP2 (4)
     - -13.250, 32.605
     - CN2 (4)
     - 13.250, 32.605
     - 0
   * - trim bit 3
     - mirrored
     - CP3 (8)
     - -11.850, 33.125
     - CN3 (8)
     - 11.850, 33.125
     - 0
   * - trim bit 4
     - mirrored
     - CP4 (16)
     - -11.850, 33.905
     - CN4 (16)
     - 11.850, 33.905
     - 0
   * - trim bit 5
     - mirrored
     - CP5 (32)
     - -11.850, 35.465
     - CN5 (32)
     - 11.850, 35.465
     - 0

4. Wiring
=========

The extracted wiring capacitance of each mirrored pair of nets is given in
the following table, printed by the same command. The figures are totals
from build/extracted/comparator.spice (`signoff extract
signoff/comparator.toml comparator`), with every coupling capacitance counted
on both of its nets, and the difference is taken against the mean of the
pair.

.. list-table::
   :header-rows: 1

   * - Nets
     - First (fF)
     - Second (fF)
     - Difference (%)
   * - inp, inn
     - 5.49
     - 5.64
     - -2.7
   * - intp, intn
     - 9.65
     - 9.76
     - -1.2
   * - n1, p1
     - 7.29
     - 7.02
     - +3.8
   * - outp, outn
     - 7.31
     - 7.36
     - -0.7
   * - set_n, rst_n
     - 1.55
     - 1.45
     - +6.5
   * - xtrim_bit0, xtrim_bit0_n
     - 15.07
     - 15.40
     - -2.2
   * - xtrim_bit1, xtrim_bit1_n
     - 21.44
     - 21.82
     - -1.7
   * - xtrim_bit2, xtrim_bit2_n
     - 17.64
     - 17.50
     - +0.8
   * - xtrim_bit3, xtrim_bit3_n
     - 23.29
     - 23.71
     - -1.8
   * - xtrim_bit4, xtrim_bit4_n
     - 25.36
     - 25.91
     - -2.1
   * - xtrim_bit5, xtrim_bit5_n
     - 22.41
     - 22.55
     - -0.6

Most of what remains between bitk and bitk_n is the gate poly of the second
driver stage, which lies over the driver well and belongs to bitk_n alone
(about 0.4 fF for bit 4). inp and inn, and n1 and p1, differ because their
tracks lie at different heights, next to different neighbours.

The wiring costs 126 fJ a comparison at ff_hot, found by removing the
extracted wiring capacitance from scratch copies of the energy deck of the
drawn run in section 5. The share of each group of nets, found by removing
every capacitance that touches the group, is given in the following table.

.. list-table::
   :header-rows: 1

   * - Nets
     - Energy (fJ)
   * - all wiring
     - 126
   * - reset logic (en, en_b, enf, enn, enp, kn, clki, clki_n)
     - 45
   * - outp, outn
     - 31
   * - int nodes (intp, intn)
     - 30
   * - output latch (set_n, rst_n, q, qb, sn1, sn2, dec)
     - 17
   * - q, qb (within the output latch)
     - 10
   * - clocks (clkc, clkc_b)
     - 16
   * - n1, p1
     - -6

q and qb toggle only when the decision changes. The energy deck alternates
its input in every period, so their share above is the most they can cost.
Removing the wiring of n1 and p1 raises the energy.

5. Figures of the drawn core
============================

The drawn figures below come from `signoff sim signoff/sar.toml
decision_time comparator_energy --corner tt,ss_cold,ff_hot -j 2 --out
build/layout_figures2` on this drawing, with the extracted comparator and
the schematic clock buffer. The schematic figures come from the same command
on a copy of sar.toml without the comparator's layout key (`--out
build/schematic_figures2`).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - decision_ns, schematic
     - 5.56
     - 5.70
     - 6.86
     -
   * - decision_ns, drawn
     - 7.81
     - 9.09
     - 8.71
     - 20
   * - energy_fj, schematic
     - 214.8
     - 152.0
     - 383.6
     -
   * - energy_fj, drawn
     - 289.1
     - 212.9
     - 481.4
     - 500 (250 at tt, stretch)

The drawn core meets the energy limit at ff_hot by 19 fJ and misses the
stretch goal at tt by 39 fJ.
