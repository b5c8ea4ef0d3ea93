Block testbenches at crossed corners
====================================

The clock divider, the two clock trees, the output mux and the slice are held to their own block testbenches at the three locked corners. The specification allows any supply from 1.14 to 1.26 V, any temperature from -40 to 85 C and any process, MIM and resistor corner, so we also run each block testbench once at six crossings of those ranges. These runs are outside CI and gate nothing. A block that fails at a crossing is reported here with its figures and listed in signoff/pending.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply (V)
     - Temperature (C)
     - MIM and resistor corner
   * - ss_cold_high
     - ss
     - 1.26
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.14
     - 85
     - bcs
   * - tt_low
     - tt
     - 1.14
     - 27
     - typ
   * - tt_high
     - tt
     - 1.26
     - 27
     - typ
   * - ss_cold_mim_bcs
     - ss
     - 1.14
     - -40
     - bcs
   * - ff_hot_mim_wcs
     - ff
     - 1.26
     - 85
     - wcs

flashadc/crossed.py holds this table. For each run it writes a copy of the committed testbench to the run folder, with the deck's corner section replaced by the same model lines that the make targets use (cornerMOSlv, cornerRES and cornerCAP sections, temperature, vdd) and the deck's supply parameter (vsup) set to the corner's supply. The committed decks are not changed. A run fails when ngspice exits non-zero, reports an error, or leaves any figure that the deck echoes unprinted. More blocks can be added as entries with a name and a deck builder that takes a corner.

Pass criteria
-------------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbench
     - Pass
   * - clock_divider
     - divider with both trees, supply ramp over 10 ns, 30.1 ns run
     - startup_cycles of at most 4 (the limit of the start-up row) and a complete run
   * - clock_tree
     - both trees with slice and latch leaf loads, 7.7 ns run
     - every edge measured and a complete run (the testbench has no limit of its own)
   * - output_mux
     - mux and retiming latch with a buf_1 load, 40.2 ns run
     - function_errors of 0 in 60 reads and a complete run

Results
-------

Every figure below comes from the schematic (kit transistors, plain wire-load capacitors), simulated in ngspice with the testbenches' own settings (gear, reltol 1e-4, 1 or 2 ps step). The run was ``make crossed``, which ran the three testbenches at the six crossings and at the three locked corners, two ngspice runs at a time, in 5 min 51 s. The locked corners are listed last, for comparison.

.. list-table:: clock_divider
   :header-rows: 1

   * - Corner
     - startup_cycles
     - Sub-clock duty cycle (%)
     - Sub minus main delay (ps)
     - Clock power (mW)
     - Result
   * - ss_cold_high
     - 0
     - 49.95
     - -6.53
     - 1.585
     - pass
   * - ff_hot_low
     - 0
     - 50.17
     - 1.74
     - 1.354
     - pass
   * - tt_low
     - 0
     - 50.02
     - -4.88
     - 1.312
     - pass
   * - tt_high
     - 0
     - 49.99
     - -3.50
     - 1.611
     - pass
   * - ss_cold_mim_bcs
     - 1
     - 50.00
     - -9.59
     - 1.298
     - pass
   * - ff_hot_mim_wcs
     - 0
     - 50.13
     - 1.56
     - 1.675
     - pass
   * - tt
     - 0
     - 50.00
     - -4.11
     - 1.457
     - pass
   * - ss_cold
     - 1
     - 50.00
     - -9.59
     - 1.298
     - pass
   * - ff_hot
     - 0
     - 50.13
     - 1.56
     - 1.675
     - pass

.. list-table:: clock_tree
   :header-rows: 1

   * - Corner
     - Sub-clock delay, rising (ps)
     - Sub-clock rise minus fall delay (ps)
     - Sub-clock leaf rise, 10-90 (ps)
     - Duty cycle, sub / main (%)
     - Power, sub / main (mW)
     - Result
   * - ss_cold_high
     - 268.4
     - 0.40
     - 74.4
     - 49.98 / 49.72
     - 0.667 / 0.804
     - pass
   * - ff_hot_low
     - 231.7
     - 2.61
     - 70.0
     - 49.90 / 49.62
     - 0.560 / 0.695
     - pass
   * - tt_low
     - 280.5
     - -0.19
     - 81.3
     - 50.01 / 49.85
     - 0.550 / 0.667
     - pass
   * - tt_high
     - 231.0
     - -0.24
     - 69.2
     - 50.01 / 49.87
     - 0.673 / 0.820
     - pass
   * - ss_cold_mim_bcs
     - 341.4
     - 1.29
     - 91.1
     - 49.95 / 49.62
     - 0.546 / 0.658
     - pass
   * - ff_hot_mim_wcs
     - 197.5
     - 2.38
     - 61.0
     - 49.90 / 49.66
     - 0.689 / 0.864
     - pass
   * - tt
     - 253.0
     - -0.26
     - 74.6
     - 50.01 / 49.87
     - 0.610 / 0.741
     - pass
   * - ss_cold
     - 341.4
     - 1.29
     - 91.1
     - 49.95 / 49.62
     - 0.546 / 0.658
     - pass
   * - ff_hot
     - 197.5
     - 2.38
     - 61.0
     - 49.90 / 49.66
     - 0.689 / 0.864
     - pass

.. list-table:: output_mux
   :header-rows: 1

   * - Corner
     - function_errors (of 60)
     - Clock to d, rising / falling (ps)
     - Power of 15 muxes (mW)
     - Result
   * - ss_cold_high
     - 0
     - 340.1 / 325.3
     - 0.315
     - pass
   * - ff_hot_low
     - 0
     - 288.8 / 290.1
     - 0.276
     - pass
   * - tt_low
     - 0
     - 357.1 / 345.3
     - 0.264
     - pass
   * - tt_high
     - 0
     - 293.5 / 282.6
     - 0.325
     - pass
   * - ss_cold_mim_bcs
     - 0
     - 433.5 / 416.7
     - 0.256
     - pass
   * - ff_hot_mim_wcs
     - 0
     - 245.7 / 246.5
     - 0.332
     - pass
   * - tt
     - 0
     - 321.9 / 310.5
     - 0.294
     - pass
   * - ss_cold
     - 0
     - 433.5 / 416.7
     - 0.256
     - pass
   * - ff_hot
     - 0
     - 245.7 / 246.5
     - 0.332
     - pass

Slice
-----

The slice's shortest bench is its trim range (flashadc/slicebench.py, the bench of the drawn slice's configuration): one slice with the threshold caps of slices 1, 8 and 15, a static input at V_k, and every comparator read at trim code 0, where it must read 1, and at code 31, where it must read 0. ``python3 -m flashadc.crossed --block slice`` ran it at the six crossings and the three locked corners on the drawn slice's extracted netlist (fourth drawing, with its own taps from flashadc/tables/threshold_taps_drawn.csv), at 20 ps and reltol 1e-3, about 20 s a run. The schematic run of the earlier slice, before the latch enable was delayed, gave the same verdicts with one wrong decision at ff_hot_mim_wcs.

.. list-table:: slice
   :header-rows: 1

   * - Corner
     - wrong_decisions
     - Result
   * - ss_cold_high
     - 0
     - pass
   * - ff_hot_low
     - 0
     - pass
   * - tt_low
     - 0
     - pass
   * - tt_high
     - 0
     - pass
   * - ss_cold_mim_bcs
     - 0
     - pass
   * - ff_hot_mim_wcs
     - 2
     - fail
   * - tt, ss_cold, ff_hot
     - 0
     - pass

At ff transistors, 1.26 V and 85 C with the MIM 10% high (ff_hot_mim_wcs), slice 15's falling comparator still reads 0 at trim code 0 and slice 1's reads 1 at code 31, so both thresholds lie outside the trim range. The falling comparators' factor g is already about 1.2 at ff_hot (doc/pretrim.rst), and the high MIM corner scales the fixed imbalance further. This case is listed in signoff/pending. Its fix is the falling g, which belongs to the next VTC (doc/vtc_candidates.rst).

Findings
--------

- The clock divider, the trees and the mux meet their testbenches' criteria at all six crossings. The slice misses its trim range at one crossing (above). No run failed and no figure was missing.
- For the clock blocks and the mux the two MIM crossings give exactly the figures of ss_cold and ff_hot. These blocks contain no cap_cmim and no kit resistor, so only the transistor corner, supply and temperature reach them.
- The slow end is set by the supply as much as by the process. At tt, going from 1.26 V to 1.14 V adds 50 ps to the sub-clock tree delay and 64 ps to the mux clock-to-d delay, while ss at 1.26 V and -40 C (ss_cold_high) is faster than tt at 1.14 V. The locked ss_cold corner stays the slowest case.
- The divider starts within one main-clock cycle everywhere, and the sub-clock duty cycle stays between 49.90% and 50.17%.
- The clock power (divider and both trees) is above the 1.5 mW clock budget at 1.26 V at every process, up to 1.675 mW at ff_hot. The power row of the specification is set at tt only, where it is 1.457 mW.

What was not run
----------------

- No mismatch samples. Each run is one nominal simulation.
- No crossing of the whole converter. The power, start-up and command benches stay at the locked corners.
