Calibration logic
=================

The calibration logic (rtl/calibration.sv) sets the 5-bit trim code of each of the 30 time comparators by a successive-approximation search against a reference that the system applies at the input, one level for each comparator (Reference levels). It runs at 200 MHz and gates its own clock, so that between calibrations only the clock gate sees clk.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 200 MHz clock
   * - rst_n
     - in
     - 1
     - Reset, asserted asynchronously and released through a two-flop synchronizer
   * - start
     - in
     - 1
     - A rising edge starts a full calibration
   * - d
     - in
     - [15:1]
     - Thermometer word of the converter, asynchronous to clk
   * - ref_level
     - out
     - 4
     - Index k of the reference to apply, V_k + h_k (Reference levels), 0 while idle
   * - cal_rise
     - out
     - 1
     - Holds every mux on the rising comparators
   * - cal_fall
     - out
     - 1
     - Holds every mux on the falling comparators
   * - trim_rise
     - out
     - 75
     - Trim codes of the rising comparators, comparator k at bits [5k-1:5k-5]
   * - trim_fall
     - out
     - 75
     - Trim codes of the falling comparators, same packing
   * - busy
     - out
     - 1
     - High during a calibration
   * - done
     - out
     - 1
     - High from the end of a calibration until the next start or reset

Every output comes straight from a register. Reset puts every trim code at 16, ref_level, cal_rise, cal_fall, busy and done at 0.

Sequence
--------

A calibration walks the rising comparators 1 to 15 and then the falling comparators 1 to 15. For each comparator the logic sets ref_level to k, raises cal_rise or cal_fall, and searches the code from the MSB with five steps:

- the code starts at 16, with the bit under test set,
- four cycles after the trim output changes, d[k] is read through the synchronizer on three consecutive cycles,
- the bit is kept when at least two of the three reads are 1, and the next lower bit is set for the following step.

A higher code raises the threshold, so a 1 at the reference means that the threshold is still below it and the bit stays. After the fifth step the final code is written and the next comparator starts. The trim code under search is only ever written to the comparator that is selected, and every other comparator keeps its code from reset or from the previous calibration.

Reference levels
----------------

While ref_level is k, the system applies vinp - vinn = V_k + h_k at the converter's input, where V_k = (k - 8) x 37.5 mV is threshold k and h_k is half a trim step of slice k. The search keeps a bit whenever the comparator reads 1, so it ends on the highest code whose threshold lies below the reference, and against V_k + h_k it rounds to the code nearest V_k wherever the slice's trim step is the one in the table. At V_k itself the search ends up to a whole trim step below V_k. h_k is half the mean of the rising and falling comparators' trim steps at slice k, taken from the slope of the tap table (flashadc/tables/threshold_taps.csv, sized at tt on the slice schematic) by flashadc.taptable.trim_half_steps, and it is the same at every corner. The trim bench and the model bench apply these levels (flashadc.bench.sar_levels), so the residual threshold figures and the model's SNDR are for references at V_k + h_k. tests/test_bench.py checks the table below against that function. The Icarus calibration testbench (tb/calibration_tb.sv) drives V_k itself, because it checks the logic's codes against an exhaustive search at the same level and not the residual.

.. list-table::
   :header-rows: 1

   * - k
     - V_k (mV)
     - h_k (mV)
     - h_k (LSB)
     - V_k + h_k (mV)
   * - 1
     - -262.5
     - 1.91
     - 0.051
     - -260.59
   * - 2
     - -225.0
     - 1.98
     - 0.053
     - -223.02
   * - 3
     - -187.5
     - 2.15
     - 0.057
     - -185.35
   * - 4
     - -150.0
     - 2.34
     - 0.062
     - -147.66
   * - 5
     - -112.5
     - 2.47
     - 0.066
     - -110.03
   * - 6
     - -75.0
     - 2.57
     - 0.068
     - -72.43
   * - 7
     - -37.5
     - 2.74
     - 0.073
     - -34.76
   * - 8
     - 0.0
     - 2.90
     - 0.077
     - 2.90
   * - 9
     - 37.5
     - 2.74
     - 0.073
     - 40.24
   * - 10
     - 75.0
     - 2.57
     - 0.068
     - 77.57
   * - 11
     - 112.5
     - 2.47
     - 0.066
     - 114.97
   * - 12
     - 150.0
     - 2.34
     - 0.062
     - 152.34
   * - 13
     - 187.5
     - 2.15
     - 0.057
     - 189.65
   * - 14
     - 225.0
     - 1.97
     - 0.053
     - 226.97
   * - 15
     - 262.5
     - 1.90
     - 0.051
     - 264.40

Timing
------

The trim output follows the internal code register one cycle later, and ref_level changes one cycle before the trim. The three reads therefore see d as sampled 4, 5 and 6 cycles after each trim change, and the comparator's response, the retiming and the path back to the pins must settle within 20 ns.

.. list-table::
   :header-rows: 1

   * - Item
     - Cycles
     - At 200 MHz
   * - one SAR step
     - 9
     - 45 ns
   * - one comparator (five steps and the store cycle)
     - 46
     - 230 ns
   * - full calibration, start edge to done
     - 1380
     - 6.9 us

A start edge seen while busy is ignored. start must be driven from a register on clk and held high for at least one clk period. A start that is already high when reset is released is not taken as an edge.

Clock gate
----------

The gate is a latch that is transparent while clk is low, followed by an AND with clk. Its enable is high while the logic is busy, while the reset synchronizer has not finished, and while start differs from its last sampled value. Every register, the reset and d synchronizers included, runs on the gated clock. When idle, only the latch, the AND gate and the three small clock buffers ahead of them toggle. The gate is written in RTL because the platform marks the kit's sg13g2_lgcp_1 as don't-use. OpenSTA infers the clock-gating check on the AND gate, and it is timed with the rest of the block.

Flow
----

flow/flow.py runs the stock OpenROAD flow for ihp-sg13g2 with flow/config.mk and flow/constraint.sdc, in /tmp/flow_calibration unless ``--work`` names another folder outside the tree. ``make flow`` and the bench ``flow`` in signoff/adc.toml call it. It prints the worst setup and hold slack over both corners, the detailed-route violations and the idle power, and exits non-zero when the flow fails or a report is missing or unreadable.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - clock
     - 5.0 ns, start and every output at 20% of the period
   * - derate
     - set_timing_derate 0.95 early, 1.05 late
   * - false paths
     - from d and from rst_n, which only enter synchronizers
   * - corners
     - CORNERS = slow fast (1.08 V, 125 C and 1.32 V, -40 C)
   * - floorplan
     - CORE_UTILIZATION 40, PLACE_DENSITY 0.60
   * - tracks
     - Metal1 to Metal5 at 0.48 um in x and 0.42 um in y (MAKE_TRACKS)
   * - global routing
     - layer adjustment 0.3 (FASTROUTE_TCL)
   * - clock tree
     - CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100, buffers sg13g2_buf_2, _4 and _8, root sg13g2_buf_2, -no_insertion_delay
   * - timing repair
     - SKIP_CTS_REPAIR_TIMING = 1, repair in POST_CTS_TCL after the SDC is read again with the built tree, HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN 0.05 ns
   * - fill
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells
   * - seed, cores
     - OR_SEED 7, NUM_CORES from nproc and at most 4

The clock tree is built with -no_insertion_delay because the stock call balanced the gate's latch against the gated tree with six delay buffers, and those toggled while the block was idle. A trial run of an earlier version of this RTL with the stock call gave 246 uW of idle power at the fast corner, against 39 uW now.

A hook after the final report (flow/final_report.tcl) writes the worst slack of every path group at each corner to 6_corner_slack.rpt, and the idle power to 6_idle_power.rpt. For the idle power the clock is replaced by a toggle density of 0.4 per ns on clk, the latch output is held at 0 and every other input is static, since case analysis on the gate crashes report_power in this OpenROAD build. The leakage of the whole block is part of that figure.

Results
-------

The figures below come from the run ``signoff sim signoff/adc.toml flow --out /tmp/work_calibration/sim`` on this RTL. The flow took 2.0 minutes on 4 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Reported
   * - setup slack (ns)
     - 0.639
     - 1.142
     - 0.639
   * - hold slack (ns)
     - 0.278
     - 0.116
     - 0.116
   * - detailed-route violations
     -
     -
     - 0
   * - idle power (uW)
     - 25.9
     - 39.1
     - 39.1
   * - power while busy, default activity (mW)
     - 2.03
     - 3.12
     -

Synthesis gives 580 cells, 179 of them flip-flops and one the gate's latch. After buffering for the kit's fanout limit of 8 and the clock tree the block holds 833 cells without fill. The worst setup path at the slow corner ends at the gate's latch, which OpenSTA times against its opening edge half a period after the launch, and the worst hold path at the fast corner is the clock-gating check on the AND gate.
