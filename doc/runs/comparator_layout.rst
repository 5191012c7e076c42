.. =============================================================================
.. comparator_layout.rst  drawn comparator core, its wiring and its figures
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
arrays and every bit line pair are mirror images. The tail switch, the latch
tail and the dec driver sit on the axis.

The input pair is one row of 4 + 4 fingers of 4 um in ABBA order with a dummy
finger at each end, and the cross-coupled pair is a cross quad with dummies
at its ends. Each row of trim units is one multi-finger device with shared
diffusion, and the extraction gives one device for each finger. Substrate
ties lie in four vss rails, and each PMOS group has its own NWell with a
1 um ntap1. The cell is 35.4 x 48.1 um (1702 um2).

The pins are given in the following table.

.. list-table::
   :header-rows: 1

   * - Pins
     - Edge
     - Layer
   * - inp, inn, clkc
     - top
     - Metal4
   * - clkc_b
     - top
     - Metal5
   * - trim5 to trim0, dec
     - bottom
     - Metal2
   * - vdd, vss
     - rails across the driver band, labelled at the left edge
     - Metal1

2. Checks
=========

`signoff run signoff/comparator.toml` at commit 24cf288 gave zero DRC errors,
an LVS match, and its decision time row met at every corner, with the
planted layout fault caught by LVS. `make rules` found no LU.b and no
wide-metal violation.

3. Wiring
=========

The extracted wiring capacitance of the main nets is given in the following
table, as totals with coupling from build/extracted/comparator.spice, beside
the wire loads that the schematic carried before the drawing and the first
drawn version. The first version was spread out and read 296 fJ at tt and
481.7 fJ at ff_hot.

.. list-table::
   :header-rows: 1

   * - Net
     - Schematic estimate (fF)
     - First drawing (fF)
     - Drawn core (fF)
   * - intp, intn
     - 2, 2
     - 16.55, 16.48
     - 9.80, 9.72
   * - n1, p1
     - 0.5, 0.5
     - 10.81, 10.80
     - 6.14, 6.10
   * - tail
     - 1
     - 8.63
     - 7.24
   * - outp, outn
     - 1, 1
     - 9.42, 7.76
     - 5.14, 4.96
   * - q, qb
     - 0.5, 0.5
     - 7.99, 11.21
     - 2.38, 3.17
   * - inp, inn gate nets
     - none
     - 6.17, 5.63
     - 2.89, 2.56

The intp and intn wiring differs by 0.08 fF and n1 and p1 by 0.04 fF. About
5.3 fF of each int node is the trim array's gate poly over the substrate,
which 63 units a side need. Removing wiring capacitance in scratch copies of
the energy deck put the remaining wiring at about 57 fJ at tt, of which the
int nodes take 21 fJ, the clocks 15 fJ, the latch nets 10 fJ, outp and outn
9 fJ and n1 and p1 8 fJ.

4. Figures of the drawn core
============================

The figures below come from `signoff sim signoff/sar.toml decision_time
comparator_energy comparator_noise --corner tt,ss_cold,ff_hot` at commit
24cf288, with the extracted comparator and the schematic clock buffer. The
whole sign-off run's figures are in the README.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - decision_ns
     - 5.58
     - 6.59
     - 6.22
     - 20
   * - energy_fj
     - 242.1
     - 174.6
     - 403.0
     - 500 (250 at tt, stretch)
   * - input_noise_mv (estimate from .noise)
     - 0.133
     - 0.103
     - 0.175
     - 0.6

The noise rises slightly against the schematic, because the lighter int
nodes integrate for a shorter time. A scratch trip-point bench with the trim
code forced by sources on the extracted netlist, without mismatch, read the
trip point at code 32 as -0.19 mV at tt, -0.06 mV at ss_cold and -0.39 mV at
ff_hot, and the steps around the 31/32 carry at ff_hot as 1.11 mV and 1.17 mV.
