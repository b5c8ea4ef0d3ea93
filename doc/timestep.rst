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

* threshold caps from the tap table (54.97 units rise, 57.58 units fall), both
  trims at code 16
* static differential input about 0.6 V common mode, 25 ohm in series on each side
* a 400 MHz pulse clock with 30 ps edges through 50 ohm, with no divider or clock tree
* ``q_rise`` read 30 ps before the third rising clock edge and ``q_fall`` read
  30 ps before the third falling edge, so the decision read is the second of
  its kind
* ``.options method=gear reltol=...`` and ``.tran STEP STOP``, one ngspice
  thread per run, a rising and a falling deck run in parallel

Each threshold was bisected within nominal ±8 LSB down to a bracket of
0.0039 LSB (0.146 mV), which is also the resolution of the differences below.
The wide bracket is needed because the falling threshold lies about 4 LSB above
nominal at this corner. Every setting took two bracket checks and 12 halvings,
each of two runs.

Results
-------

Corner ss_cold (mos_ss, 1.14 V, -40 C, cap wcs), schematic netlist, no
mismatch. The differences are taken from the 1 ps, 1e-4 setting, and the
times cover all 28 runs of a setting (wall time with two runs at once, CPU
time summed over the ngspice processes).

=====  ======  =========  =========  ===============  ===============  ========  =======
Step   reltol  Rise (mV)  Fall (mV)  Rise diff (LSB)  Fall diff (LSB)  Wall (s)  CPU (s)
=====  ======  =========  =========  ===============  ===============  ========  =======
20 ps  1e-3    300.220    410.669    -0.0664          -0.1133          46        84
20 ps  1e-4    301.685    412.134    -0.0273          -0.0742          62        113
5 ps   1e-3    302.124    412.573    -0.0156          -0.0625          92        169
5 ps   1e-4    302.563    414.917    -0.0039          0.0000           102       185
1 ps   1e-3    302.710    414.917    0.0000           0.0000           288       534
1 ps   1e-4    302.710    414.917    0.0000           0.0000           338       616
=====  ======  =========  =========  ===============  ===============  ========  =======

The chosen setting is ``.tran 5p`` with ``reltol=1e-4``. It is within one
bisection step of the 1 ps runs on both edges and costs about a third of their
time. Settings are ranked by step first and reltol second, and the 1 ps, 1e-4
reference itself is never chosen.

Observations
------------

* The 20 ps, 1e-4 setting used by the array and ADC benches moves the falling
  threshold by 0.074 LSB, which is outside the 0.02 LSB limit.
* Both thresholds move down monotonically as the setting gets coarser, so on
  this slice a coarse step biases them low rather than adding scatter.
* With the trims at 16, the rising threshold is 1.07 LSB and the falling
  threshold 4.06 LSB above nominal at ss_cold. The falling offset exceeds the
  ±2 LSB trim range and needs attention apart from the step question.

Not covered
-----------

Slice 8 (0 mV) and the tt and ff_hot corners were not run. Runs with
mismatch, with the clock divider and tree, or with extracted parasitics were
not made, so the choice holds for the schematic slice at ss_cold only.

Reproduction
------------

.. code-block:: sh

   python3 -m flashadc.timestep --run-dir /tmp/run_timestep

The corner is ss_cold unless ``CORNER`` names another one, and
``--slices 15 8`` adds slice 8 to the same decks. The command exits non-zero
when a run fails, a bracket does not straddle its threshold, or no coarser
setting lies within 0.02 LSB of the finest. The six settings took 15.5 minutes
of wall time on this machine.

Setting used by the benches
---------------------------

The comparison above was run before the taps were resized in the slice array, so its tap values and its 4.06 LSB falling offset belong to that earlier tap table. doc/pretrim.rst has the pre-trim errors of the current design.

The benches in CI do not use the chosen setting. A 10 ns whole-ADC run at tt took 272 s at 20 ps and 1e-4 and 123 s at 20 ps and 1e-3 (both on a loaded machine), and by that count the linearity, trim and skew benches at 5 ps and 1e-4 would need several core-hours a CI run, which is an estimate and was not run. CI therefore runs at 20 ps and reltol 1e-3 (flashadc/bench.py and the start-up and power decks), which this comparison puts 0.066 LSB (rising) and 0.113 LSB (falling) below the 1 ps reference on slice 15 at ss_cold. Every threshold figure of CI carries an error of that size, and the item stays on the pending list until the benches are fast enough for 5 ps and 1e-4.
