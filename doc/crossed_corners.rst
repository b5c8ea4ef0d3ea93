Block testbenches at crossed corners
====================================

The clock divider, the clock trees, the output mux and the slice are held to their own block testbenches at the three locked corners. The specification allows any supply from 1.14 to 1.26 V, any temperature from -40 to 85 C and any process, MIM and resistor corner, so we also run each block testbench once at six crossings of those ranges. These runs are outside CI and gate nothing. A block that fails at a crossing is reported here with its figures and listed in signoff/pending.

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
     - divider with the three trees and the slice, mux and latch leaf loads, supply ramp over 10 ns, 30.1 ns run
     - startup_cycles of at most 4 (the limit of the start-up row), a phase interval within 3 ps at every leaf, no overlap of the phases above 3 ps, and a complete run
   * - clock_tree
     - the sub and main trees with their leaf loads, 7.7 ns run
     - every edge measured and a complete run (the testbench has no limit of its own)
   * - output_mux
     - mux and retiming latch with a buf_1 load, 40.2 ns run
     - function_errors of 0 in 60 reads and a complete run
   * - slice
     - one slice with the threshold caps of slices 1, 8 and 15 and the schematic's tap table, static input at V_k, every comparator read at trim code 0 and 31
     - every comparator reads 1 at code 0 and 0 at code 31

Results
-------

Every figure below comes from the schematic (kit transistors, plain wire-load capacitors) of the edge-split slice and the two-phase clock, simulated in ngspice with the testbenches' own settings (gear, reltol 1e-4, 1 or 2 ps step for the clock blocks and the mux, 20 ps and reltol 1e-3 for the slice). The run was ``make crossed`` on 21 December, which ran the four testbenches at the six crossings and at the three locked corners, two ngspice runs at a time. Its slice runs used the first drawing's tap table by mistake (doc/failures.rst), so the slice rows come from ``python3 -m flashadc.crossed --block slice`` after that was mended. The clock_divider and clock_tree rows come from ``python3 -m flashadc.crossed --block clock_divider clock_tree`` on 22 December, after leaf 16 of their testbenches took the same load as the other leaves. The locked corners are listed last, for comparison.

.. list-table:: clock_divider
   :header-rows: 1

   * - Corner
     - startup_cycles
     - Worst phase interval (ps)
     - Worst overlap (ps)
     - Phase duty cycle (%)
     - Phase minus main delay (ps)
     - Clock power (mW)
     - Result
   * - ss_cold_high
     - 1
     - -0.48
     - -31.59
     - 47.71
     - -28.03
     - 3.893
     - pass
   * - ff_hot_low
     - 0
     - -0.25
     - -90.02
     - 44.6
     - -12.59
     - 3.336
     - pass
   * - tt_low
     - 0
     - -0.27
     - -70.04
     - 45.88
     - -24.82
     - 3.235
     - pass
   * - tt_high
     - 0
     - -0.62
     - -60.93
     - 46.14
     - -18.76
     - 3.979
     - pass
   * - ss_cold_mim_bcs
     - 1
     - 0.46
     - -30.45
     - 47.98
     - -39.98
     - 3.168
     - pass
   * - ff_hot_mim_wcs
     - 0
     - -0.45
     - -79.05
     - 45.02
     - -10.26
     - 4.11
     - pass
   * - tt
     - 0
     - -0.51
     - -65.45
     - 46.01
     - -21.4
     - 3.597
     - pass
   * - ss_cold
     - 1
     - 0.46
     - -30.45
     - 47.98
     - -39.98
     - 3.168
     - pass
   * - ff_hot
     - 0
     - -0.45
     - -79.05
     - 45.02
     - -10.26
     - 4.11
     - pass

.. list-table:: clock_tree
   :header-rows: 1

   * - Corner
     - Sub-clock delay, rising (ps)
     - Rise minus fall delay (ps)
     - Leaf rise, 10-90 (ps)
     - Duty cycle, sub / main (%)
     - Power, sub / main (mW)
     - Result
   * - ss_cold_high
     - 243
     - 10.4
     - 120.7
     - 49.59 / 49.35
     - 1.488 / 0.5096
     - pass
   * - ff_hot_low
     - 264.6
     - 57.08
     - 130.8
     - 47.72 / 46.62
     - 1.264 / 0.4395
     - pass
   * - tt_low
     - 279.3
     - 33.84
     - 141.5
     - 48.65 / 48.24
     - 1.234 / 0.4246
     - pass
   * - tt_high
     - 238.3
     - 32.58
     - 121.8
     - 48.7 / 48.07
     - 1.515 / 0.5221
     - pass
   * - ss_cold_mim_bcs
     - 292.2
     - 3.716
     - 144.5
     - 49.85 / 50.15
     - 1.212 / 0.4148
     - pass
   * - ff_hot_mim_wcs
     - 231.3
     - 52.39
     - 115.2
     - 47.91 / 46.76
     - 1.553 / 0.5416
     - pass
   * - tt
     - 256.9
     - 33.38
     - 130.7
     - 48.67 / 48.13
     - 1.371 / 0.472
     - pass
   * - ss_cold
     - 292.2
     - 3.716
     - 144.5
     - 49.85 / 50.15
     - 1.212 / 0.4148
     - pass
   * - ff_hot
     - 231.3
     - 52.39
     - 115.2
     - 47.91 / 46.76
     - 1.553 / 0.5416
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
     - 0.3151
     - pass
   * - ff_hot_low
     - 0
     - 288.8 / 290.1
     - 0.2755
     - pass
   * - tt_low
     - 0
     - 357.1 / 345.3
     - 0.264
     - pass
   * - tt_high
     - 0
     - 293.5 / 282.6
     - 0.3249
     - pass
   * - ss_cold_mim_bcs
     - 0
     - 433.5 / 416.7
     - 0.256
     - pass
   * - ff_hot_mim_wcs
     - 0
     - 245.7 / 246.5
     - 0.3324
     - pass
   * - tt
     - 0
     - 321.9 / 310.5
     - 0.2936
     - pass
   * - ss_cold
     - 0
     - 433.5 / 416.7
     - 0.256
     - pass
   * - ff_hot
     - 0
     - 245.7 / 246.5
     - 0.3324
     - pass

.. list-table:: slice
   :header-rows: 1

   * - Corner
     - wrong_decisions (of 12)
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
     - 0
     - pass
   * - tt
     - 0
     - pass
   * - ss_cold
     - 0
     - pass
   * - ff_hot
     - 0
     - pass

Findings
--------

- Every block meets its criterion at all six crossings and at the three locked corners. No run failed and no figure was missing.
- The slice, which missed its trim range at ff_hot_mim_wcs with the first circuit's falling comparators, now reads right at every crossing. Both edges convert through NMOS devices with g within 2% of 1 (doc/pretrim.rst), so the MIM corner's scaling of the fixed imbalance stays inside the trim range.
- For the clock blocks and the mux the two MIM crossings give exactly the figures of ss_cold and ff_hot. These blocks contain no cap_cmim and no kit resistor, so only the transistor corner, supply and temperature reach them.
- The phase interval stays within 0.62 ps of one main period and the two phases keep a gap of at least 30 ps at every crossing, so the phases never overlap.
- The divider starts within one main-clock cycle everywhere.

What was not run
----------------

- No mismatch samples. Each run is one nominal simulation.
- No crossing of the whole converter. The power, start-up and command benches stay at the locked corners.
