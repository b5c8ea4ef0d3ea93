modedge: 4-bit 800 MS/s time-based flash ADC
=============================================

modedge is a 4-bit flash ADC for the receive path of a short-reach optical link on IHP SG13G2. Fifteen slices sample the differential input on both edges of a 400 MHz sub-clock, given as two complementary phases. Each slice converts its input to time in a pseudo-differential VTC with one conversion node per phase on each side, each discharged through its own NMOS input device, and a rising-edge and a falling-edge time comparator decide which side came first. A fixed cap_cmim imbalance on each comparator places its threshold, and a 5-bit cap_cmim bank trims it by about ±2 LSB at the centre slices and by less toward slices 1 and 15, where the VTC's gain is higher. A divide-by-2 flip-flop with a differential slave, a fan-out-of-2 clock tree per phase and one for the main clock, and a 2:1 mux with a retiming latch per slice deliver the 15-bit thermometer word at 800 MS/s. A foreground calibration block at 200 MHz sets the 30 trim codes.

Unless a line says otherwise, the figures below come from one CI run of the project (``bash .ci/run`` on a clean clone, the rehearsal of 21 December on commit 6d71377, whose ramp, trim and skew figures the rehearsals of 471c6a9, 2c1dc43, 5a300e9 and 5451025 repeated), with the converter simulated as a schematic in ngspice at 20 ps and reltol 1e-3 and the mismatch samples that signoff seeds itself. The model's figures and the plots come from the rehearsal of 22 December on commit 5451025, in which the model's tap delays run to the mutex's near-tie decision level (doc/model.rst). The slice is not drawn in its edge-split form yet, so every converter figure is from the slice schematic, which carries the first drawing's decision-path wiring as capacitors. Those runs loaded the unused 16th leaf of each clock tree with plain capacitors, where the cells now carry a dummy of kit devices (cells/leaf_dummy.spice). The rehearsal of 7a2d525 on the current cells met every row, and its figures are in the README.

SNDR budget
-----------

The budget is for a 390 MHz tone at -0.5 dBFS (7.55 LSB peak) at the worst corner, ss_cold (ss transistors, 1.14 V, -40 C, worst-case MIM). Each term is an rms error in LSB, one figure per mismatch sample, from ``python3 -m flashadc.figures`` (its budget function) on the runs named beside each term, last run on the rehearsal of 5451025, which repeated the trim and skew figures.

.. list-table::
   :header-rows: 1

   * - Term
     - LSB rms
     - Source
   * - quantization
     - 0.272
     - ideal 4-bit quantizer at this amplitude (measure.quantization_rms_lsb), 25.9 dB alone
   * - residual threshold error after trim
     - 0.036 to 0.040
     - trim bench, ss_cold, three mismatch samples, rms over the 30 comparators (schematic, the rehearsal's run)
   * - rise-to-fall sampling skew
     - 0.037 to 0.039
     - skew bench, ss_cold, three mismatch samples, rms skew over the slices of 5.6 to 6.0 ps (schematic, ``signoff sim`` of the skew bench on the rehearsal's cells)
   * - sampling instant against threshold and slice
     - 0.159 to 0.162
     - the same skew runs, rms spread of all 30 instants about their mean of 12.2 to 12.4 ps
   * - VTC and comparator noise
     - 0.011
     - .noise estimate of the model bench at ss_cold, 0.28 mV rms at a VTC gate, three mismatch samples (rehearsal of 5451025); ngspice has no periodic noise analysis, so this is an estimate
   * - jitter
     - 0.015
     - 1 ps rms of the clock source and 0.5 ps rms for the tree, the tree part an estimate that was not simulated
   * - total
     - 0.320 to 0.322
     - 24.43 to 24.49 dB

The budget meets the specification's 22 dB with about 2.4 dB to spare. The spread of the sampling instants over the thresholds, about 95 ps at the centre and 130 ps at the outer slices, is now its largest term after quantization, and the skew, which carried the first circuit's miss (0.40 to 0.48 LSB), has fallen to a tenth of that. The model bench gives 24.92 to 25.03 dB over the three ss_cold samples in the rehearsal of 5451025, about 0.5 dB above the budget, which the model's narrower spread of instants accounts for in part. The model's skew agrees with the skew bench within 7 ps, but its instants spread over less than the transistors' (doc/model.rst), so its SNDR leaves out part of the instant term and is expected to read high by a fraction of a dB.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input, 0.45 to 0.75 V each about a 0.6 V common mode
   * - clk
     - in
     - 800 MHz main clock
   * - vdd, vss
     - supply
     - 1.2 V low-voltage MOS supply and ground
   * - trim_rise_K_B, trim_fall_K_B
     - in
     - bit B of the trim code of slice K's rising and falling comparator; code 16 is the design centre and a higher code raises the threshold
   * - cal_rise, cal_fall
     - in
     - hold every mux on the rising or the falling comparators during calibration; both 0 in normal operation
   * - d_1 to d_15
     - out
     - thermometer word, retimed on the main clock; d_k is 1 when vinp - vinn exceeds (k - 8) x 37.5 mV

The calibration block (rtl/calibration.sv) drives the trim pins, cal_rise and cal_fall, and tells the system which reference to apply (ref_level). For comparator k that reference is V_k = (k - 8) x 37.5 mV plus half a trim step of slice k, not V_k itself, and the residual figures below hold only for it. The levels of each slice and the block's ports are in doc/calibration.rst (Reference levels, Ports).

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.14 to 1.26 V, 1.2 V typical
   * - temperature
     - -40 to 85 C
   * - full scale
     - 0.6 Vpp differential at 0.6 V common mode, 1 LSB = 37.5 mV
   * - sample rate
     - 800 MS/s from an 800 MHz clock, 1 ps rms jitter
   * - source
     - 25 ohm on each input, 50 ohm and 30 ps edges on the clock
   * - load
     - one sg13g2_buf_1 on each d_k
   * - calibration clock
     - 200 MHz; a full calibration takes 1380 cycles (6.9 us)

Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -40 C, worst-case passives) and ff_hot (ff, 1.26 V, 85 C, best-case passives).

Results
-------

CI marks the rehearsal of 6d71377 and the later ones that repeated its figures, sim a ``signoff sim`` run of one bench on the same cells, block a block testbench. A blank cell is a corner the row does not set. The tone at ss_cold and ff_hot and the start-up deck of the whole converter met their rows in the rehearsal of 471c6a9, whose run folder was not kept, so their figures are not given.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - From
   * - wrong codes, 390 and 210 MHz tones
     - 0
     - 0
     -
     -
     - transistors, sim
   * - codes seen on the slow ramp
     - 16
     - 16
     -
     -
     - transistors, CI
   * - DNL, worse edge
     - 0.5 LSB
     - 0.125
     -
     -
     - transistors, CI
   * - missing codes
     - 0
     - 0
     - 0
     - 0
     - transistors, CI
   * - INL, worse edge
     - 0.75 LSB
     - 0.14
     - 0.18
     - 0.14
     - transistors, CI
   * - ramp-to-array distance (plan target 0.1 LSB)
     - 
     - 0.094
     - 0.150
     - 0.110
     - transistors, CI
   * - missing codes with a 1 GHz clock (stretch)
     - 0
     - 0
     -
     -
     - transistors, CI (5a300e9, ramp of 0.5 LSB a sub-clock period)
   * - residual threshold error after trim, 3 samples
     - 0.25 LSB
     -
     - 0.066
     - 0.066 to 0.084
     - transistors, CI
   * - pre-trim threshold sigma, 3 samples
     - reported
     -
     - 0.22 to 0.32
     - 0.39 to 0.49
     - transistors, CI
   * - rise-to-fall sampling skew, 3 samples
     - 20 ps
     -
     - 10.7 to 14.1
     -
     - transistors, CI
   * - rise-to-fall skew without mismatch (plan target 10 ps)
     -
     - 6.2
     - 5.0
     - 4.6
     - transistors, sim
   * - power, calibration idle
     - 10 mW
     - 9.57
     -
     -
     - transistors, sim
   * - start-up, main-clock cycles
     - 4
     - 0
     - 1
     - 0
     - transistors, block
   * - SNDR at 390 MHz, -0.5 dBFS, 3 samples
     - 22 dB
     - 25.35 to 25.47
     - 24.92 to 25.03
     - 25.48 to 25.65
     - model, CI (5451025)
   * - INL agreement with the ramp
     - 0.2 LSB
     - 0.13
     - 0.10
     - 0.15
     - model against transistors, CI (5451025)

The power splits into about 3.6 mW for the divider and the three trees, 0.29 mW for the fifteen muxes (block testbenches at tt) and the rest, about 5.7 mW, for the fifteen slices, of which the comparators take about four fifths in a single-slice run.

Curves
------

INL and DNL of the slow whole-converter ramp at tt, after the SAR trim, for the rising and the falling comparators (linearity bench, schematic, the rehearsal's run):

.. image:: ramp_inl_dnl.png

Sampling instant of every comparator after its own leaf edge at ss_cold, three mismatch samples (skew bench, schematic, ``signoff sim signoff/adc.toml skew --corner ss_cold --samples 3`` on the cells of the rehearsal). Both edges sample about 95 ps after their edge at the centre slices and about 130 ps at the outer ones:

.. image:: sampling_instants.png

Spectrum of the model at ss_cold, 4096 words of a 390 MHz tone (model bench, first mismatch sample, rehearsal of 5451025, 24.92 dB):

.. image:: model_spectrum.png

The first drawing of the slice (layout/slice.py), 46.4 x 169.4 um, with the P and N halves mirrored about the clock spine and the trim MIMs over the comparators. It predates the edge-split VTC and is shown as it stands; it is DRC-clean but does not match the present schematic:

.. image:: slice_layout.png

Calibration logic
-----------------

The calibration block walks the 30 comparators and runs a five-step SAR on each, reading d_k three times through a two-flop synchronizer and keeping a bit on a majority of ones. Its testbench around the model compares every code with an exhaustive search on the model at the three corners and three mismatch draws each. The OpenROAD flow closes it at 200 MHz at the kit's slow and fast corners with a 5% derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - From
   * - errors in the testbench around the model (12 parameter files)
     - 0
     - Icarus, model
   * - worst code distance from an exhaustive search
     - 0 trim steps (limit 1)
     - Icarus, model
   * - outputs unknown after reset
     - 0
     - Icarus reset test
   * - setup slack, slow and fast corners, 5% derate
     - 0.64 ns
     - OpenROAD flow, routed
   * - hold slack, same
     - 0.116 ns
     - OpenROAD flow, routed
   * - detailed-route violations
     - 0
     - OpenROAD flow
   * - cells after synthesis
     - 580
     - Yosys in the flow
   * - idle power, fast corner
     - 39 uW
     - flow's power report

Between calibrations the block gates its own clock. Its idle power is 39 uW at the fast corner from the flow's power report (a toggling clock pin, the gate's latch held closed, leakage included), which adds 0.04 mW to the converter's 9.57 mW at tt.

Open items
----------

- The slice is not drawn in its edge-split form. The first drawing predates it and fails its own configuration's LVS, extraction, trim-range and fault checks.
- The model's sampling instants miss the skew bench's by up to 21, 28 and 14 ps at tt, ss_cold and ff_hot, although its skew agrees within 7 ps, because the transistors' instants lean towards slice 15 and the model's are symmetric (doc/model.rst).
- The clock phases' mismatch sigma is 4.5 ps rms at ss_cold against a 4 ps target, the lowest VTC gain 0.25 ps/mV at ff_hot against 0.3 ps/mV, and the sampling instant 100 to 137 ps at ss_cold against 80 ps. These targets of the plan are on the pending list with their figures.
