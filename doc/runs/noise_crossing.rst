.. =============================================================================
.. noise_crossing.rst     comparator noise at the ff, 1.08 V, 125 C crossing
.. =============================================================================

============================================
Comparator noise at the low-supply crossings
============================================

1. Result
=========

The comparator is not noisy at the fast process, 1.08 V and 125 C. The
0.65 mV printed there by comparator_noise came from the testbench. The
circuit was left unchanged. All runs were done with
`signoff sim signoff/sar.toml comparator_noise`, on the schematic, at seed 1,
with no mismatch. Each run took 13 to 17 s.

The figures before and after the testbench change are given in the following
table. The specification's limit is 0.6 mV rms.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tint before (ns)
     - Noise before (mV)
     - Tint after (ns)
     - Noise after (mV)
   * - tt (1.20 V, 27 C)
     - 3.51
     - 0.172
     - 2.01
     - 0.126
   * - ss_cold (1.08 V, -40 C)
     - 4.46
     - 0.213
     - 2.65
     - 0.101
   * - ff_hot (1.32 V, 125 C)
     - 3.19
     - 0.197
     - 1.83
     - 0.169
   * - ff_hot at vdd = 1.08
     - 3.92
     - 0.652
     - 2.04
     - 0.188
   * - ss_cold at temp = 125
     - 5.69
     - 0.524
     - 3.11
     - 0.181

2. Cause
========

The testbench froze the int nodes at 3/4 of the supply. At 1.08 V and
125 C the cascodes then leave the input pair only 32 mV of drain-source
voltage, so the pair is in triode (gds 293 uS against gm 158 uS). The
transconductance seen at the int nodes falls about five times and the cascode
noise is referred to the input through it. The spot density at 30 MHz rises
from 12 nV/rtHz with the nodes near the supply to 43 nV/rtHz at 3/4. At
1.32 V the same freeze leaves the pair 139 mV and the density barely moves.

That operating point lies after the decision is formed. The response of the
int difference to a 0.1 ns input pulse was measured in transient at each
instant of the window. It peaks 0.5 to 1 ns after the clkc edge and is
negligible beyond 2.5 ns, while the int common mode is still above about
3/4 of the supply. The cross-coupled cascodes regenerate in that time, so
noise entering later carries almost no weight. The weighted effective
window is 1.66 ns at 1.08 V and 1.99 ns at 1.32 V, against the 3.9 and
3.2 ns of the old Tint. The old band was too narrow by 2.5 and 1.6 times.

A second error sat in the input network of the noise copy. The AC source
drove the gate through 1k and 2 pF, so an 80 MHz pole lay inside the band and
the noise was referred to a point behind that filter.

3. Fix
======

The following changes were made to the testbench (benches/comparator_noise.sp):

- Tint ends when the int common mode reaches 3/4 of the supply, not half.
- The int nodes are frozen at 7/8 of the supply, midway through that window.
- The input sources of the noise copy see 10 ohm instead of 1k.

The 1 ohm hold loop grounds the int nodes at the analysed frequencies. This
was kept, and its comment now says so. Raising it to 1 Gohm changed the
old figure at the crossing from 0.652 to 0.654 mV.

4. Independent check
====================

The pulse responses give a weight w(t) for each instant in the window. The
white input-referred density was taken from .noise at eight frozen int
levels and mapped to the window through the transient's int common mode.
The noise is then the square root of the sum of S(t) w(t)^2 dt, divided by
2 (sum of w(t) dt)^2. This gives 0.22 mV at 1.08 V and 0.18 mV at 1.32 V,
or about 0.20 and 0.17 mV once the 1k input pole in those densities is
taken out. The testbench now prints 0.188 and 0.169 mV, flicker noise
included. A hand estimate for the pair alone, 2 x 4kT gamma / gm with gm
about 270 uS and gamma 0.65 at 125 C, gives 10 nV/rtHz, against 12 nV/rtHz
from .noise.

A transient with a seeded random input of known density was started but not
finished. At 10 ps steps it ran over 10 minutes for 30 periods and was
stopped.
