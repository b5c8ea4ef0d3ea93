Pre-trim threshold errors
=========================

The fixed cap_cmim taps are sized at tt (flashadc/taps.py), so at the other corners each threshold moves by the ratio g between the taps' delay per fF and the VTC's delay per mV. The table below gives the error of all 30 comparators with every trim code at 16, bisected in the slice array (divider, sub-clock tree, 25 ohm input sources) to 0.05 LSB. The figures come from the schematic without mismatch, at the CI setting of 20 ps and reltol 1e-3.

The runs were ``signoff sim signoff/adc.toml trim --corner tt,ff_hot --samples 0`` on the tree that contains the resized taps with one base unit, and ``signoff sim signoff/adc.toml trim --corner ss_cold --samples 0`` after transients were switched to start from zero, because the first ss_cold run hung in its operating point. The cells were the same in both.

Errors by slice
---------------

Errors are in LSB, slice 1 (V_1 = -262.5 mV) first.

.. list-table::
   :header-rows: 1

   * - Corner, edge
     - Pre-trim error per slice (LSB)
     - Sigma
     - Worst
   * - tt, rising
     - -0.25 -0.18 -0.18 -0.10 -0.14 -0.06 -0.02 -0.02 +0.02 +0.06 +0.14 +0.10 +0.18 +0.18 +0.25
     - 0.15
     - 0.25
   * - tt, falling
     - -0.29 -0.18 -0.22 -0.14 -0.10 -0.06 -0.02 -0.02 +0.02 +0.06 +0.10 +0.14 +0.22 +0.18 +0.29
     - 0.16
     - 0.29
   * - ss_cold, rising
     - -0.22 -0.18 -0.14 -0.10 -0.10 -0.02 -0.02 -0.02 +0.02 +0.02 +0.06 +0.06 +0.10 +0.14 +0.22
     - 0.12
     - 0.22
   * - ss_cold, falling
     - -1.93 -1.19 -0.84 -0.45 -0.25 -0.10 -0.02 +0.02 +0.02 +0.10 +0.25 +0.45 +0.84 +1.19 +1.93
     - 0.91
     - 1.93
   * - ff_hot, rising
     - -0.33 -0.25 -0.25 -0.18 -0.18 -0.10 -0.10 -0.02 +0.10 +0.10 +0.18 +0.18 +0.25 +0.25 +0.33
     - 0.21
     - 0.33
   * - ff_hot, falling
     - -1.78 -1.47 -1.31 -1.11 -0.80 -0.49 -0.25 -0.02 +0.25 +0.49 +0.80 +1.11 +1.31 +1.47 +1.82
     - 1.11
     - 1.82

The sigma over all 30 comparators, as the trim bench prints it, is 0.15 LSB at tt, 0.64 LSB at ss_cold and 0.80 LSB at ff_hot.

The factor g
------------

We take g as the ratio of the outer threshold (slice 15) at the corner to the same threshold at tt.

.. list-table::
   :header-rows: 1

   * - Edge
     - ss_cold
     - ff_hot
   * - rising
     - 0.995
     - 1.011
   * - falling
     - 1.225
     - 1.209

The rising comparators track well. The falling comparators move outward at both extremes, so the pull-up VTC's gain falls relative to the tap delay there, and at ss_cold the error also grows faster than linearly towards the outer slices. Both falling values lie inside the 0.86 to 1.25 window of the trim budget (7 |g - 1| + 4 sigma <= 1.875 g with sigma = 0.15 LSB gives 2.18 <= 2.30 at ss_cold), but with little margin.

After the SAR no code ended at 0 or 31 at any of the three corners. The trim codes reached 8 to 23 at ss_cold and 6 to 24 at ff_hot on the falling comparators, and the residual after trim, bisected to 0.02 LSB, was at most 0.16 LSB at tt, 0.22 LSB at ss_cold and 0.18 LSB at ff_hot. Every residual is negative or near zero, because the SAR keeps a bit whenever the comparator still reads 1 and so stops up to one step below the reference.
