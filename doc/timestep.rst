Transient step and reltol at ss_cold
====================================

The slice thresholds are found by bisection on transient runs, so the step and
the relative tolerance of those runs set how far a simulated threshold can move
for numerical reasons alone. We compared six settings on one slice at ss_cold
and kept the coarsest one whose two thresholds agree with the finest setting
to within 0.02 LSB (0.75 mV).

Testbench
---------

Slice 15 (nominal threshold +262.5 mV) was run alone, as the outer threshold is
the hardest case. The testbench was set up as follows:

* threshold caps from the tap table (56.14 units rise, 56.12 units fall), both
  trims at code 16
* static differential input about 0.6 V common mode, 25 ohm in series on each side
* two complementary 400 MHz pulse clocks with 30 ps edges, each through 50 ohm
  and the last two tree levels to clk_r and clk_f, with no divider
* ``q_rise`` read 30 ps before the third rising edge of clk_r and ``q_fall``
  30 ps before the third rising edge of clk_f, so the decision read is the
  second of its kind
* ``.options method=gear reltol=...`` and ``.tran STEP STOP``, one ngspice
  thread per run, a rising and a falling deck run in parallel

Each threshold was bisected within nominal ±8 LSB down to a bracket of
0.0039 LSB (0.146 mV), which is also the resolution of the differences below.
The wide bracket was needed by the first circuit's falling edge, whose
threshold lay about 4 LSB above nominal at this corner. Every setting took two bracket checks and 12 halvings,
each of two runs.

Results
-------

Corner ss_cold (mos_ss, 1.14 V, -40 C, cap wcs), schematic netlist of the edge-split slice, no mismatch, from ``make timestep`` on 21 December. The differences are taken from the 1 ps, 1e-4 setting, and the times cover all 28 runs of a setting (wall time with two runs at once on a loaded machine, CPU time summed over the ngspice processes).

=====  ======  =========  =========  ===============  ===============  ========  =======
Step   reltol  Rise (mV)  Fall (mV)  Rise diff (LSB)  Fall diff (LSB)  Wall (s)  CPU (s)
=====  ======  =========  =========  ===============  ===============  ========  =======
20 ps  1e-3    267.114    266.968    -0.0117          -0.0156          78        103
20 ps  1e-4    266.675    266.675    -0.0234          -0.0234          124       167
5 ps   1e-3    267.554    267.554    0.0000           0.0000           361       253
5 ps   1e-4    267.554    267.554    0.0000           0.0000           255       236
1 ps   1e-3    267.554    267.554    0.0000           0.0000           499       921
1 ps   1e-4    267.554    267.554    0.0000           0.0000           622       1120
=====  ======  =========  =========  ===============  ===============  ========  =======

The chosen setting is ``.tran 20p`` with ``reltol=1e-3``, the one the CI benches use. It lies within 0.016 LSB of the 1 ps runs on both edges, inside the 0.02 LSB comparison limit and the 0.05 LSB allowed for CI. Settings are ranked by step first and reltol second, and the 1 ps, 1e-4 reference itself is never chosen.

The edge-split VTC gives 0.58 to 0.70 ps/mV at ss_cold (doc/vtc_candidates.rst), so a 20 ps step is a smaller share of a trim step than with the first circuit's falling edge, whose 20 ps runs lay 0.066 LSB (rising) and 0.113 LSB (falling) from the reference.

Not covered
-----------

Slice 8 (0 mV) and the tt and ff_hot corners were not run. Runs with mismatch, with the clock divider and trees, or with extracted parasitics were not made, so the comparison holds for the schematic slice at ss_cold only.

Reproduction
------------

.. code-block:: sh

   python3 -m flashadc.timestep --run-dir /tmp/run_timestep

The corner is ss_cold unless ``CORNER`` names another one, and ``--slices 15 8`` adds slice 8 to the same decks. The command exits non-zero when a run fails, a bracket does not straddle its threshold, or no coarser setting lies within 0.02 LSB of the finest.
