Pre-trim threshold errors
=========================

The fixed cap_cmim taps are sized at tt (flashadc/taps.py), so at the other corners each threshold moves by the ratio g between the taps' delay per fF and the VTC's delay per mV. Both comparators of a slice now convert through NMOS input devices, so both edges share one g. The table below gives the error of all 30 comparators with every trim code at 16, bisected in the slice array (divider, both sub-clock trees, 25 ohm input sources) to 0.05 LSB. The figures come from the schematic without mismatch, at the CI setting of 20 ps and reltol 1e-3, from ``make pretrim`` (``signoff sim signoff/adc.toml trim --corner tt,ss_cold,ff_hot --samples 0``) on the edge-split cells and the tap table sized for them.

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
     - -0.27 -0.20 -0.17 -0.14 -0.14 -0.08 -0.02 +0.02 +0.02 +0.08 +0.14 +0.14 +0.17 +0.20 +0.27
     - 0.16 (both edges)
     - 0.27
   * - tt, falling
     - -0.27 -0.20 -0.17 -0.14 -0.14 -0.08 +0.02 +0.02 +0.02 +0.08 +0.14 +0.14 +0.17 +0.20 +0.27
     -
     - 0.27
   * - ss_cold, rising
     - -0.14 -0.11 -0.05 -0.05 -0.05 -0.02 +0.02 +0.02 +0.02 +0.02 +0.05 +0.05 +0.02 +0.11 +0.14
     - 0.07 (both edges)
     - 0.14
   * - ss_cold, falling
     - -0.14 -0.11 -0.05 -0.05 -0.05 -0.02 +0.02 -0.02 -0.02 +0.02 +0.05 +0.05 +0.05 +0.11 +0.14
     -
     - 0.14
   * - ff_hot, rising
     - -0.11 -0.05 +0.08 +0.14 +0.17 +0.17 +0.11 +0.02 -0.11 -0.17 -0.17 -0.14 -0.08 +0.05 +0.14
     - 0.12 (both edges)
     - 0.17
   * - ff_hot, falling
     - -0.14 -0.05 +0.08 +0.14 +0.17 +0.17 +0.11 +0.02 -0.11 -0.17 -0.17 -0.14 -0.08 +0.05 +0.14
     -
     - 0.17

At tt the outer thresholds lie 0.27 LSB outside V_k although the taps were sized there. The tap search balances the two requests' arrival at the mutex inputs at V_k, and the comparators' own thresholds then lie outside it by a trim step or two, which the SAR takes up. Where that offset arises in the comparator was not isolated.

The factor g
------------

We take g as the ratio of an outer threshold at the corner to the same threshold at tt.

.. list-table::
   :header-rows: 1

   * - Edge, slice
     - ss_cold
     - ff_hot
   * - rising, 15
     - 0.983
     - 0.983
   * - falling, 15
     - 0.983
     - 0.983
   * - rising, 1
     - 0.983
     - 0.979
   * - falling, 1
     - 0.983
     - 0.983

Both edges lie well inside the 0.88 to 1.21 window of the trim budget. The single-slice runs of doc/vtc_candidates.rst give 0.976 to 0.981 at ss_cold and 1.013 to 1.015 at ff_hot with their own leaf edges.

After the SAR no code ended at 0 or 31 at any corner. The codes reached 13 to 18 at tt, 15 to 17 at ss_cold and 15 to 17 at ff_hot, and the residual after trim, bisected to 0.02 LSB, was at most 0.066 LSB at tt, 0.047 LSB at ss_cold and 0.066 LSB at ff_hot.
