Design review
=============

The plan was read by reviewers who had no part in it, with only the requirements and the plan in hand, and each fault below was shown by hand on a concrete case. A second reading added row 11, a reading of the plan revised after the first circuit added rows 12 to 16, a reading of the edge-split VTC added rows 17 to 21, a check of the delivered netlist added row 22, and a reading of the documents added row 23. Rows 1 to 11 are fixed in the design. Rows 12 to 23 name what has been run so far, and what stays open is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - One NAND mutex deciding on both edges: the falling comparator's requests fall from a both-high rest, so it fires with its partner on the rising edge, and its trim sense inverts.
     - blocks
     - The VTC has one output per edge, so both comparators see rising requests, and the falling comparator's in_p comes from the n-side VTC.
     - tests/test_slice.py: each decision changes only in its own half period, reads 1 half an LSB above and 0 half an LSB below every threshold, and moves the right way with the code (tt)
   * - 2
     - Withdrawing requests hand the grant to the loser, so at V_15 a plain SR hold latch reads 1 for every code and the SAR rails.
     - blocks
     - The hold latch passes set and reset only while its own clock phase is high and shuts on the opposite sub-clock edge.
     - tests/test_slice.py at tt and ff_hot: at V_k every comparator reads 1 at code 0 and 0 at code 31, read just before the next decision
   * - 3
     - The trim range does not cover corner drift plus mismatch (g = 0.82 at a 1.25 LSB drift of threshold 15).
     - blocks beyond 1.4 LSB drift
     - 7 |g - 1| + 4 sigma <= 1.875 g, input devices of 2 um2 or more, fixed caps centred on the corner spread.
     - trim bench at ss_cold and ff_hot with 3 samples, printing the pre-trim errors and the codes that end at 0 or 31; doc/pretrim.rst
   * - 4
     - The wrong-code count measured clock latency, so a perfect converter read 4.6 LSB off near zero crossings.
     - blocks
     - One delay is fitted per run by least squares and printed.
     - tests/test_measure.py (known delay, swapped edges, unfitted delay); tone bench at every corner
   * - 5
     - The skew bench read threshold offset as skew (54 ps per LSB at the tone's slope).
     - blocks
     - Each comparator's static threshold is bisected first and the ramp crosses that threshold.
     - tests/test_measure.py (offset without skew, skew without offset); skew bench at ss_cold with 3 samples
   * - 6
     - The linearity ramp clipped the outer transitions and was too coarse for the model comparison.
     - blocks
     - 128 sub-clock periods from -8 to +8 LSB, bracket midpoints, a transition outside the ramp fails, and array thresholds bisected to 0.02 LSB.
     - tests/test_measure.py (transition past the ramp end, INL of -0.9 LSB, 0.13 LSB grid offset); linearity bench, which bisects the array thresholds beside the ramp and prints their distance; the model comparison itself is on the pending list
   * - 7
     - The start-up figure could not meet its row, and the divider fault voided its run.
     - blocks
     - The count runs from 98 % of the supply to the first of 8 consecutive toggles with 16 more cycles simulated, and a record without such a run reports the cycles simulated.
     - startup bench at every corner; the fault tests/faults/divider_d_from_q.patch; tests/test_measure.py (late, absent, truncated)
   * - 8
     - The SNDR budget left out the threshold-dependent sampling instant (about 55 ps spread at ss_cold).
     - loses margin
     - 10 ps rms allocated, and per-comparator sampling instants measured.
     - skew bench prints every comparator's sampling instant
   * - 9
     - The CPU budget did not close (about 2000 transistors, 14 s per sub-clock period).
     - blocks
     - Long benches set minutes, bisection stops at 0.02 LSB, and the time step is chosen by a recorded comparison.
     - make timestep (doc/timestep.rst); CI wall time in the README. CI runs at a coarser setting than the comparison chose, which is on the pending list
   * - 10
     - Three SNDR figures were wrong.
     - cosmetic
     - Text corrected.
     - tests/test_measure.py (20 ps at 390 MHz and 7.55 LSB give 0.131 LSB)
   * - 11
     - Stale, mixed or swapped words pass both the 390 MHz tone and the slow ramp, because same-edge samples are only 9 degrees apart there.
     - blocks
     - The tone bench also converts a full-scale 210 MHz tone at every corner, where same-edge samples are 189 degrees apart, and adds its wrong codes to the figure.
     - tests/test_measure.py (swapped and stale words fail at 210 MHz and pass at 390 MHz); tone bench
   * - 12
     - Mismatch is three times the trim window's assumption: the 0.3/0.13 um auxiliary inverter and the 1.6/0.13 um tap-driving nmos dominate, not the input pair.
     - blocks residual_threshold and sampling_skew
     - Pelgrom sum over every device in the race, at most 0.07 LSB a device and 0.2 LSB in all, with long-channel auxiliary and tap-driving inverters. Not yet in the converter: the sum on the landed slice gives 0.42 to 0.92 LSB, and the candidates tried so far do not lower it (doc/mismatch.rst).
     - make pelgrom at tt, ss_cold and ff_hot (doc/mismatch.rst), against the mismatch part of the trim bench's pre-trim errors; trim bench at ss_cold and ff_hot with 3 samples; skew bench at ss_cold with 3 samples
   * - 13
     - Windows matched at ss_cold come apart at tt and ff_hot, 22 to 33 ps of skew at ff_hot.
     - loses margin on sndr, blocks with 12
     - Two candidate VTCs compared on one slice at all three corners before the converter changes. Both families were tried and none met 10 ps at every corner, so the landed VTC stays and sampling_skew is pending (doc/vtc_candidates.rst, three attempts in doc/failures.rst).
     - python3 -m flashadc.candidates at tt, ss_cold and ff_hot for each candidate (doc/vtc_candidates.rst)
   * - 14
     - A wider pull-up multiplies kickback, and comparing the model with array thresholds would hide it.
     - blocks inl and model_inl_agreement
     - Input-to-x capacitance at or below the landed VTC's (6.4 fF, single-slice run), ramp-to-array distance of 0.1 LSB at most, model compared with the ramp. The distance is still 0.29 to 0.50 LSB with the landed VTC (CI rehearsal) and is on the pending list.
     - linearity bench's ramp_array_distance_lsb at every corner; the input capacitance printed by flashadc/candidates.py; model_inl_agreement once the model exists
   * - 15
     - The gain floor is already missed where it binds: about 0.28 ps/mV for the falling comparators at ff_hot.
     - loses margin on model_inl_agreement and CI time
     - Gain printed at every threshold and corner by the single-slice run. The landed VTC reads 0.20 ps/mV at slice 8's falling comparator at ff_hot, so the floor stays open with the VTC.
     - python3 -m flashadc.candidates at ff_hot (doc/vtc_candidates.rst); make timestep when the VTC changes
   * - 16
     - The CPU budget did not close: about 630 core-minutes for the finished project.
     - loses margin against the CI limit
     - Multi-step searches in one ngspice run through a bench-side controller that steps trims and input levels between sub-clock periods, each bench priced from its run list, wall time and CPU minutes in the README.
     - CI wall time and each bench's CPU minutes in the README
   * - 17
     - QB made from Q by an inverter skews the two phases by about 100 ps at ss_cold and makes them overlap.
     - blocks sampling_skew and sndr
     - Q and QB come from two identical slave halves fed by the settled master nodes, each with its own keeper and driver, and neither phase is made from the other. The drivers' weak pull-ups leave a gap between the phases instead of an overlap.
     - python3 -m flashadc.clock_phases at tt, ss_cold and ff_hot: the interval at every leaf and the overlap (doc/clock_phases.rst)
   * - 18
     - The skew's mismatch budget left out the divider and both trees, about 10 to 12 ps of sigma with minimum first levels.
     - blocks sampling_skew
     - The devices that carry each phase's rising edge, in the divider's slave and drivers and at every tree level, are long-channel and several times wider, and the reset devices are short and strong. The interval's sigma at ss_cold fell from 14.3 ps rms (seeds 1 to 3) to 4.5 ps rms, 2.95 to 5.42 ps by leaf (seeds 1 to 8), against the 4 ps target, which stays on the pending list. The skew bench then gave a worst slice of 10.7 to 14.1 ps over its three samples, inside the 20 ps row.
     - python3 -m flashadc.clock_phases with mismatch seeds at ss_cold (doc/clock_phases.rst); skew bench at ss_cold with 3 samples
   * - 19
     - The power estimate left out the sizes chosen for matching, about 12 mW on the fifty-times route.
     - blocks power on that route
     - The tap-driving NMOS stays at 2.1/0.13 um and is matched by the VTC buffer's full-rail edge, the auxiliary NMOS are 0.75/3 um, and their load was counted in the clock leaf (about 75 fF a slice) before the trees were sized. The main tree is the same cell at a quarter of the width, since it drives only the retiming latches.
     - power bench at tt; the clock's share from python3 -m flashadc.clock_phases and the muxes' from benches/blocks/output_mux.sp
   * - 20
     - The ss_cold decision budget asked for ten time constants of a NAND mutex that has only tens of mV of overdrive there.
     - loses margin on residual_threshold and dnl
     - The budget is the band of stale decisions about each threshold. The mutex devices are sized well above their wiring (τ = 102 ps), the requests arrive by 587 ps, and the band is under 0.002 LSB. A 2 ps race still takes 361 ps to reach the filter output, over the 150 ps line, and that line stays on the pending list.
     - make decision at ss_cold (doc/decision_path.rst)
   * - 21
     - Holding the input-to-x capacitance to the first circuit's figure allows three to four times the shared-input limit.
     - loses margin on inl and model_inl_agreement
     - The kick charge per side and edge is the figure. With one input device per node the starting and the resetting node move their devices in opposite directions, so the net charge over a conversion is under 0.1 fC and the peak 4 to 7 fC, about half of the first circuit's.
     - make candidates at tt, ss_cold and ff_hot (doc/vtc_candidates.rst); the linearity bench's ramp_array_distance_lsb at every corner
   * - 22
     - Leaf 16 of each clock tree carried plain capacitors.
     - none on a row
     - A dummy of kit gates draws a slice's charge per edge within 2 %.
     - tests/test_cells.py; python3 -m flashadc.leaf_load (doc/clock_phases.rst)
   * - 23
     - The documents gave V_k as the calibration reference; the residual figures assume V_k plus half a trim step.
     - loses margin on residual_threshold
     - The reference is documented as V_k + h_k, h_k per slice.
     - tests/test_bench.py (doc/calibration.rst, Reference levels)
