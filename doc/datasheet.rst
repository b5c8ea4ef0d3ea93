modedge: 4-bit 800 MS/s time-based flash ADC
=============================================

modedge is a 4-bit flash ADC for the receive path of a short-reach optical link on IHP SG13G2. Fifteen slices sample the differential input on both edges of a 400 MHz sub-clock. Each slice converts its input to time in a pseudo-differential VTC, and a rising-edge and a falling-edge time comparator decide which side came first. A fixed cap_cmim imbalance on each comparator places its threshold, and a 5-bit cap_cmim bank trims it by about ±2 LSB. A divide-by-2 flip-flop, two fan-out-of-2 clock trees, and a 2:1 mux with a retiming latch per slice deliver the 15-bit thermometer word at 800 MS/s. A foreground calibration block at 200 MHz sets the 30 trim codes.

Unless a line says otherwise, the figures below come from one CI run of the project (``bash .ci/run`` on a clean clone, the rehearsal of 21 December on commit 1ab8317), with the converter simulated as a schematic in ngspice at 20 ps and reltol 1e-3 and the mismatch samples that signoff seeds itself. The slice is drawn, but the converter benches still simulate its schematic, because the drawn comparator decides too late near its threshold at ss_cold (see Open items).

SNDR budget
-----------

The budget is for a 390 MHz tone at -0.5 dBFS (7.55 LSB peak) at the worst corner, ss_cold (ss transistors, 1.14 V, -40 C, worst-case MIM). Each term is an rms error in LSB.

.. list-table::
   :header-rows: 1

   * - Term
     - LSB rms
     - Source
   * - quantization
     - 0.272
     - ideal 4-bit quantizer at this amplitude (measure.quantization_rms_lsb), 25.9 dB alone
   * - residual threshold error after trim
     - 0.055 to 0.059
     - trim bench, ss_cold, three mismatch samples, rms over the 30 comparators (schematic)
   * - rise-to-fall sampling skew
     - 0.40 to 0.48
     - skew bench, ss_cold, three mismatch samples, rms skew over the slices of 61 to 73 ps (schematic)
   * - VTC and comparator noise
     - 0.011
     - .noise estimate of the model bench at ss_cold, 0.30 mV rms at a VTC gate; ngspice has no periodic noise analysis, so this is an estimate
   * - jitter
     - 0.015
     - 1 ps rms of the clock source and 0.5 ps rms for the tree, the tree part an estimate that was not simulated
   * - total
     - 0.49 to 0.55
     - 19.7 to 20.8 dB

The model bench gives 24.11 to 24.60 dB at ss_cold over its three mismatch samples (model with parameters from block runs at that corner). The two figures disagree because the model places the falling comparators' sampling instants at the outer slices 60 to 85 ps later than the transistors do (doc/model.rst), so at slices 1 and 15 it sees -15 and -19 ps of skew where single-slice transistor runs without mismatch show -82 and -105 ps. The budget, which takes the skew from the transistors, is the figure to design against. It misses the specification's 22 dB, and the skew term alone carries the miss.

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

The calibration block (rtl/calibration.sv) drives the trim pins, cal_rise and cal_fall, and tells the system which reference to apply (ref_level). Its ports are in doc/calibration.rst.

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
     - 0
     - 0
     - transistors
   * - codes seen on the slow ramp
     - 16
     - 16
     - 
     - 
     - transistors
   * - DNL, worse edge
     - 0.5 LSB
     - 0.25
     - 
     - 
     - transistors
   * - missing codes
     - 0
     - 0
     - 0
     - 0
     - transistors
   * - INL, worse edge
     - 0.75 LSB
     - 0.33
     - 0.39
     - 0.46
     - transistors
   * - missing codes with a 1 GHz clock (stretch)
     - 0
     - 0
     - 
     - 
     - transistors
   * - residual threshold error after trim, 3 samples
     - 0.25 LSB
     - 
     - 0.12 to 0.16
     - 0.084 to 0.12
     - transistors
   * - pre-trim threshold sigma, 3 samples
     - reported
     - 
     - 0.58 to 0.89
     - 0.88 to 1.06
     - transistors
   * - rise-to-fall sampling skew, 3 samples
     - 20 ps
     - 
     - 114 to 131 (not met)
     - 
     - transistors
   * - power, calibration idle
     - 10 mW
     - 6.28
     - 
     - 
     - transistors
   * - start-up, main-clock cycles
     - 4
     - 0
     - 1
     - 0
     - transistors
   * - SNDR at 390 MHz, -0.5 dBFS, 3 samples
     - 22 dB
     - 24.79 to 25.17
     - 24.11 to 24.60
     - 25.37 to 25.64
     - model
   * - INL agreement with the ramp
     - 0.2 LSB
     - 0.18
     - 0.40 (not met)
     - 0.46 (not met)
     - model against transistors

The skew row is not met. The model's INL agreement is not met either, and both are on the pending list with these figures.

Curves
------

INL and DNL of the slow whole-converter ramp at tt, after the SAR trim, for the rising and the falling comparators (linearity bench, schematic):

.. image:: ramp_inl_dnl.png

Sampling instant of every comparator after its own sub-clock edge at ss_cold, three mismatch samples (skew bench, schematic). The rising comparators sample 70 to 115 ps after their edge at every threshold. The falling ones sample 40 to 80 ps after theirs near the centre and about 0 ps at the outer slices, where the weak side's PMOS is off and the decision rides on the strong side's early pull-up:

.. image:: sampling_instants.png

Spectrum of the model at ss_cold, 4096 words of a 390 MHz tone (model bench, first mismatch sample):

.. image:: model_spectrum.png

The drawn slice (layout/slice.py), 46.4 x 169.4 um, with the P and N halves mirrored about the clock spine and the trim MIMs over the comparators. It is DRC-clean, matches its schematic in LVS and meets its trim range at tt, ss_cold and ff_hot as an extracted netlist (``signoff run signoff/slice.toml``):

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

Between calibrations the block gates its own clock. Its idle power is 39 uW at the fast corner from the flow's power report (a toggling clock pin, the gate's latch held closed, leakage included), which adds 0.04 mW to the converter's 6.28 mW at tt.

Open items
----------

- The rise-to-fall skew is 114 to 131 ps at ss_cold against 20 ps. It is a property of the VTC, and three replacement VTCs did not meet it at every corner (doc/vtc_candidates.rst).
- The converter with the extracted slice gave 39 wrong codes at ss_cold, because the drawn trim bank is not binary around its middle code and, near its threshold, the drawn comparator's metastability filter passes the decision after the hold latch has shut. Every converter figure here is from the slice schematic.
- The model's thresholds lie up to 0.46 LSB from the transistors' ramp transitions, and its outer falling sampling instants do not follow the transistors'.
- signoff/pending lists every open item with its figure and reason.
