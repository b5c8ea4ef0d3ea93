Real-number model
=================

The model (rtl/adc_model.sv) converts like the circuit: fifteen slices, each with a p and an n VTC side and a rising and a falling time comparator, a 2:1 mux per slice and a retiming latch on the main clock. It is built only from block runs at the corner it stands for, and it is never given a measured threshold, so its thresholds, its INL and its sampling instants are predictions.

Equations
---------

Each VTC side has two conversion nodes. x_r converts while clk_r is high and x_f while clk_f is high, and each discharges through its switch and an NMOS input device, with its own pull-up, auxiliary inverter and output buffer. Both edges therefore follow the same equation. On every rising edge of the clk_r leaf the 30 rising-edge nodes, and on every rising edge of the clk_f leaf the 30 falling-edge nodes, each integrate their own current over time with the input as it arrives:

.. math::

   Q_s = \int_0^{t_s} I_s\bigl(v_s(\tau) + k_s(V, \tau) + n_s\bigr)\, d\tau

where I_s is the current that discharges the node against its gate voltage, v_s the pin voltage, k_s the kickback on the shared input at differential level V and time tau after the edge of the node's own leaf, n_s a Gaussian gate noise drawn once per conversion, and Q_s the charge that takes the node to half supply. The integral runs in 5 ps steps, each taking the input at its midpoint, and the last step is cut at the crossing. The buffer's delay falls as x slews faster, and x slews at the current of the moment it crosses, so the VTC output arrives at

.. math::

   a_s = t_s + \tau_s + \frac{Q_{b,s}}{I_s(t_s)}

where I_s(t_s) is the current of the step in which the node crosses. At a static level it is the conversion's mean current Q_s / t_s.

The comparator adds each first inverter's delay up to the mutex's decision level on its request,

.. math::

   d_p = t_0 + k_p\,(C_p + c\,C_u), \qquad d_n = t_0 + k_n\,C_n + o

with C_p the fixed imbalance of that slice (threshold_caps with its base unit), c the trim code, C_u one trim unit, C_n the n tap with its dummy bank at code 16, and o the offset of the second inverters and NAND inputs. The comparator reads 1 when the in_p side arrives first. A near tie between a fast and a slow request is decided where both cross one level L well above half supply, so the delays run to each request's crossing of L, which a run of the comparator alone gives (Parameters). Both comparators take the p-side VTC on in_p, as in the slice, so a higher code raises the threshold on both edges. The decision is stored when every side has arrived, or 1.15 ns after the edge.

Every rising edge of clk raises the clk_r leaf and the clk_f leaf in turn, each after its own measured delay and with Gaussian jitter, and drops the other leaf at the same moment. The model starts with clk_r low. The mux select is the clk_r leaf, cal_rise and cal_fall hold it as in the output mux, and d follows the mux while the main-clock leaf is high.

Parameters
----------

Every parameter comes from a fresh run at the corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST under signoff. With a sample's mismatch loaded, every VTC side and every comparator gets its own figures, because all of them come from one deck in which each is its own instance.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Run
   * - I_s, 21 points from 0.40 to 0.80 V
     - A
     - staircase of the gate voltage with the edge's clock high and the other low, the edge's node held at 0.75 vdd by a source through 1 milliohm and the other node at vdd, every side of the 15-slice array
   * - Q_s
     - fC
     - I_s times the time from the rising edge of the node's own leaf to the node at half supply, in a transient of the same array with each slice at its own V_k, clk_r and clk_f coming from complementary bench pulses through 50 ohm and a clock tree each
   * - tau_s, Q_b,s
     - ps, fC
     - same transient, node crossing to the VTC output crossing at V_k and at 2 LSB from V_k towards the centre
   * - L
     - fraction of vdd
     - the comparator alone, without mismatch, on the taps of slices 1 and 15 at code 16, each input driven by a copy of the VTC output buffer from a 300 ps ramp; the race between the ramps is bisected to 0.07 ps in five runs of eight races over +-600 ps, and L is the level both requests cross together at the flip, averaged over the two slices
   * - t_0, k_p, k_n
     - ps, ps/fF
     - same transient, VTC output to the request's crossing of L at trim codes 8 and 24 (p side) and the dummy bank (n side), counted from the side's mean output time
   * - C_p, C_n, C_u
     - fF
     - cap_cmim area and perimeter terms of the corner, at the sizes that cells/adc.spice gives threshold_caps; with an extracted
       slice, C_p and C_n also take the wiring on its tap ports and C_u the drawn units with their wiring to the tap
   * - k_s, 41 points at 25 ps
     - mV
     - whole converter at -5.5, 0 and +5.5 LSB with the centre codes, input pin less its source
   * - leaf delays
     - ps
     - same run, clk rising edge to the rising edges of the clk_r and clk_f leaves, and clk to the main-clock leaf
   * - o
     - ps
     - drawn with the row's seed from the kit's Pelgrom threshold terms, over the tap and request slews of the transient
   * - VTC noise
     - mV rms
     - .noise of one VTC with clk_r high and x_r held, input-referred, up to 1/(2 x mean conversion); x_f has the same devices
   * - comparator noise
     - ps rms
     - .noise of the first inverter at its trip point up to 1/(2 x mean tap delay), over the VTC output's slew
   * - jitter
     - ps rms
     - the bench's 1 ps and 0.5 ps for the tree, taken from the SNDR budget and not simulated here

We take the staircase as a transient because the array's operating point at ss_cold did not converge in a DC sweep within minutes. The nodes x_r and x_f are brought out of copies of vtc and slice that the runner writes from the netlist, so the hold sources can reach them. The tap delay runs to the mutex input because the second inverter trips well above half supply and the two taps fall at different rates. Delays to the tap's own half-supply crossing put the model's outer thresholds 1.2 LSB from the transistors at tt, and delays to the requests' half-supply crossings left them 0.27 LSB inside. L comes out at 0.646, 0.708 and 0.605 vdd at tt, ss_cold and ff_hot, within 0.002 between slices 1 and 15, and ramps of 150 ps at tt and 120 ps at ff_hot in place of 300 ps moved it by 0.003 at most (one-off runs of an earlier form of the same bench, four stages over +-250 ps). It is a property of the NAND, so a sample's own comparator mismatch stays in o. The trim chord is taken between codes 8 and 24, because the tap delay bends with its capacitance and a chord between codes 0 and 31 left 0.1 to 0.2 LSB at code 16.

Ports and files
---------------

.. list-table::
   :header-rows: 1

   * - Port or parameter
     - Meaning
   * - PARAMETERS
     - parameter file, the model's view of one corner and mismatch draw
   * - NOISE
     - 0 turns jitter and noise off
   * - SEED
     - seed of the jitter and noise draws
   * - vinp, vinn
     - real, V, each 0.45 to 0.75 V about 0.6 V
   * - clk
     - main clock, 800 MHz
   * - trim_rise, trim_fall
     - comparator k reads bits [5k-1 -: 5], code 16 is the centre
   * - cal_rise, cal_fall
     - hold every mux on the rising or the falling comparators
   * - d[15:1]
     - thermometer word, retimed on the main clock

The files under rtl/params are written by ``make model-params`` (tt, ss_cold and ff_hot, nominal and seeds 1 to 3) and committed. Their first line names the generator. Each entry is one line: grid, clock delays, jitter, noise, trim unit, kickback tables, one line per VTC side (Q_s, tau_s, Q_b,s and the logarithm of the current on the grid) and one per comparator (t_0, k_p, k_n, o, C_p, C_n). The files are of format 6, in which kind 1 is the x_f discharge, the clock line's second value the clk_f leaf's rising delay, the tap delays run to L, and a comment line gives L. Format 4 timed the tap delays to half supply and took the buffer's slope term at the mean current. Format 2 held the earlier VTC's pull-up, format 3 was the unkept attempt 2 under Agreement attempts, and format 5 the unkept sampling instant attempt 1. The model stops with $fatal on a missing, short or other-format file, and flashadc.model.read_parameters raises on the same faults.

Model bench
-----------

``python3 -m flashadc.model sndr`` is the command bench named model. It makes the parameters, trims all 30 comparators with the SAR of the transistor benches (start at 16, five steps from the MSB, keep a bit when the comparator reads 1 at V_k plus half a trim step, with cal_rise or cal_fall holding the edge) on a noise-free copy of the model, and converts a 390.04 MHz tone at 7.55 LSB peak with noise on. The SNDR comes from a coherent FFT of 4096 words (1997 cycles). The bench also prints the model's pre-trim errors and their sigma, and each comparator's sampling instant after its own leaf's rising edge, found as the skew bench does with a ramp of the tone's slope. It also prints the skew as the skew bench counts it, the falling instant less the rising one less one main period, which in the model is the difference of the instants plus the clk_f leaf's delay less the clk_r leaf's. ``python3 -m flashadc.model instants FILE`` prints the same lines for a parameter file, at the SAR codes of the equations or, with ``--code N``, at one code for every comparator.

With NOISE at 0 the model keeps the arrivals of the last conversion of each edge kind and reuses them while the input stays at the level they were taken at, because the trim codes act only after the integration. A level change during a reused conversion integrates the steps so far at the kept level and goes on live. The calibration testbench gave the same lines on all 12 parameter files with and without the reuse, and its run over them went from about 10 minutes to under a minute.

Figures of the edge-split VTC
-----------------------------

These are model figures on the slice schematic with the edge-split VTC and the top level of the two sub-clock trees, with the project's own header. The first table runs the model bench's SAR, tone and FFT in Icarus on each committed parameter file of ``make model-params`` (format 6, nominal and seeds 1 to 3, 22 December), with the tap table sized for this VTC. The pre-trim sigma is taken over all 30 comparators at code 16, as the model bench prints it.

.. list-table::
   :header-rows: 1

   * - Parameter files
     - SNDR (dB)
     - Model pre-trim sigma (LSB)
     - Largest residual after the SAR (LSB)
     - Skew, fall less rise less one main period (ps)
   * - tt nominal
     - 25.47
     - 0.12
     - 0.07
     - -0.9 to 0.0
   * - ss_cold nominal
     - 25.05
     - 0.08
     - 0.07
     - -1.6 to +1.4
   * - ff_hot nominal
     - 25.69
     - 0.14
     - 0.07
     - -1.9 to +0.5
   * - tt, seeds 1 to 3
     - 25.35 to 25.47
     - 0.18 to 0.21
     - 0.07
     - -11.5 to +6.3
   * - ss_cold, seeds 1 to 3
     - 24.92 to 25.03
     - 0.15 to 0.19
     - 0.07 to 0.08
     - -10.4 to +7.1
   * - ff_hot, seeds 1 to 3
     - 25.48 to 25.65
     - 0.22 to 0.25
     - 0.06 to 0.07
     - -10.9 to +6.5

The format 4 files, which timed the tap delays to half supply and took the buffer's slope term at the mean current, gave 25.29 to 25.47 dB at tt, 24.61 to 25.06 dB at ss_cold and 25.54 to 25.64 dB at ff_hot in the same runs.

Both edges discharge a node through the same kind of device from a leaf edge of the same shape, so the model's skew is mostly the difference between the two leaf delays. With mismatch that difference is the kickback run's slice-1 leaves, which the model gives to every slice, so the sample rows' skews are one tree's draw and not a spread over slices.

The sampling instants are compared without mismatch, each comparator at the trim code that the skew bench's SAR gave it, so the model and the transistors are timed on the same taps. The transistor figures come from the skew bench (``signoff sim signoff/adc.toml skew --corner C --samples 0``, schematic, 20 ps and reltol 1e-3, instants bisected to 1 ps), run on 22 December at each corner. The model's come from its equations on the committed nominal parameter files (``model.sampling_instant`` in Python, as the model bench finds them).

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew bench, slices 1 / 8 / 15, rising (ps)
     - Skew bench, all 30 (ps)
     - Format 4, all 30 (ps)
     - Worst error, format 4 (ps)
     - Format 6, all 30 (ps)
     - Worst error, format 6 (ps)
   * - tt
     - 72 / 73 / 100
     - 69 to 103
     - 54 to 69
     - -35
     - 67 to 84
     - -21
   * - ss_cold
     - 119 / 101 / 131
     - 94 to 131
     - 64 to 87
     - -51
     - 84 to 115
     - -28
   * - ff_hot
     - 57 / 58 / 77
     - 49 to 77
     - 52 to 61
     - -17
     - 59 to 70
     - +14

The model's skews stay within 7 ps of the skew bench's. The instants themselves do not agree within the 10 ps asked for. The transistors' instants rise from slice 1 to slice 15 by 27, 12 and 21 ps at tt, ss_cold and ff_hot, because the skew bench's ramp always rises and a side's instant depends on whether its own gate rises or falls (attempts 1 and 2 below). The model's instants are symmetric about slice 8 in both formats. Format 6 lies 10 to 12 ps late at slice 1 and 16 to 20 ps early at slice 15 at tt, 2 to 4 ps and 23 ps early at ss_cold, and 13 ps late and 5 to 7 ps early at ff_hot. Because the skews agree, the model's SNDR still carries the converter's skew, but its instant-spread term is smaller than the transistors' (the datasheet's budget takes that term from the skew bench).

On the cells with the leaf dummy and their regenerated nominal files, the same comparison (skew bench of 22 December on those cells) gives worst errors of -22, -29 and +13 ps at tt, ss_cold and ff_hot, and skews within 5 ps. The bench's instants there span 69 to 104, 97 to 133 and 51 to 76 ps. Against the earlier cells, its rising instants at tt moved by -1 to +8 ps at slices 9 to 15 and every other instant by 1 ps at most. The leaves of slices 9 to 14 carry the same loads in both netlists, so most of that is the bench's 20 ps time step responding to the changed netlist.

Sampling instant attempt 1: a conversion start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switch turns on over the leaf's 115 to 145 ps edge, so part of each conversion takes time that the input does not move. The node crossing times at V_k and at 2 LSB from V_k in the characterisation transient fit t = s_s + Q_s / I_s with a start s_s of 39 to 51 ps at tt, 50 to 61 ps at ss_cold and 29 to 43 ps at ff_hot, nearly the same at every level. A parameter format 5 carried s_s, and each side integrated its current from s_s on. Its figures, without mismatch, against the skew bench of 21 December (``signoff sim signoff/adc.toml skew --corner tt,ss_cold,ff_hot --samples 0``, instants after the comparator's own leaf edge, worst comparator of either edge):

.. list-table::
   :header-rows: 1

   * - Corner
     - Skew bench, slices 1, 8, 15 (ps)
     - Model without the start (ps)
     - Worst error (ps)
     - Model with the start (ps)
     - Worst error (ps)
   * - tt
     - 72, 73, 100
     - 54 to 70
     - -34
     - 80 to 95
     - +23
   * - ss_cold
     - 119, 101, 131
     - 64 to 87
     - -51
     - 93 to 119
     - -20
   * - ff_hot
     - 57, 58, 77
     - 52 to 62
     - -17
     - 70 to 82
     - +26

The start halved the worst instant error at tt and ss_cold and overshot at ff_hot. The model's SNDR on the 12 parameter files stayed within 0.2 dB (25.17 to 25.65 dB). In the CI rehearsal of 3a25ed1 the linearity bench's model_inl_error_lsb went from 0.21, 0.19 and 0.17 LSB to 0.28, 0.32 and 0.21 LSB at tt, ss_cold and ff_hot. The kickback falls mostly in the first tens of ps after the edge, and the start took that part out of the race. The attempt was not kept, and the parameter files stayed at format 4.

The rest of the error is not in either form. The transistors' instants rise from slice 1 to slice 15, while the model's are symmetric about slice 8. Single-slice runs at tt (``python3 -m flashadc.candidates --corner tt --ramped p`` and ``--ramped n``, trims at 16) split the instant by side. The strong side samples at 68 ps when its gate rises (p at slice 15) and at 42 ps when it falls (n at slice 1), and the weak side at 98 ps rising and 108 ps falling. A side therefore samples differently by the direction of its own input, and the skew bench's ramp always rises. The node between the input device and its switch was the first suspect; attempt 2 below rules it out and places the direction dependence in the comparator. With a tone both directions occur, and slice k on a falling input mirrors slice 16 - k on a rising one, so the instant spread of the datasheet's budget, taken over all 30 rising-ramp instants, spans about the same range.

Sampling instant attempt 2: the sides alone, and a soft start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make side-instants CORNER=C`` (flashadc/side_instants.py) measures the instant of one VTC side alone, from its own output edge rather than from the comparator's decision. The ramp has the tone's slope and moves one gate by +-1 LSB, as in the single-slice runs above. The transistors' instant is interpolated between seven ramp offsets 30 ps apart, in one run of slices 15 and 1 for each ramped side (schematic, trims at 16, no mismatch). The model's instant comes from its equations on the corner's nominal parameter file, with the same ramp on the same gate. Runs of 22 December, on the committed tool:

.. list-table::
   :header-rows: 1

   * - Corner
     - Strong side, gate rising / falling: transistors (ps)
     - Model (ps)
     - Weak side, gate rising / falling: transistors (ps)
     - Model (ps)
   * - tt
     - 55.7 / 57.4
     - 43.6 / 44.1
     - 99.8 / 93.0
     - 82.2 / 75.3
   * - ss_cold
     - 71.6 / 73.0
     - 50.0 / 50.0
     - 146.2 / 125.8
     - 105.1 / 89.5
   * - ff_hot
     - 43.7 / 44.8
     - 42.1 / 42.1
     - 73.9 / 71.2
     - 72.4 / 69.0

At the side's own output the direction barely matters: the strong side moves by 1 to 2 ps between a rising and a falling gate, and the weak side by 3 to 20 ps, earlier when its gate falls. The model's equations give the same direction and about the same size (0 and 3 to 16 ps). What the model misses at this level is a delay that grows with the corner and with the conversion time: 12 to 18 ps at tt, 22 to 41 ps at ss_cold and 1.5 to 3 ps at ff_hot. The large direction dependence of the single-slice decisions (68 against 42 ps on the strong side at tt, re-run on this commit's cells with the same result) therefore does not arise in the VTC: the same sides give 55.7 and 57.4 ps at their outputs. Taken against those decisions, something after the VTC output adds +13 and -16 ps to the strong side's rising and falling instants at tt, and -1 and +15 ps to the weak side's. A one-off run at tt on the schematic (not kept) saved both request nodes of the rising comparator in the same ramps. The ramped strong side's request moved only 11 ps over ramp offsets of 20 to 200 ps, about 0.07 ps for each ps of offset, and the weak side's 45 ps, about 0.25 ps per ps, while the held side's request stayed within 0.3 ps. A one-sided instant on the strong side is therefore ill-conditioned: 1 ps of arrival moves it by about 14 ps, and the +13 and -16 ps correspond to about 1 ps of request time. At the nominal V_15 the two requests crossed half supply 0.6 ps apart, while the slice's threshold lies 0.273 LSB from V_15 (about 4.6 ps of differential gain), so the mutex does not resolve the race at the requests' half-supply crossings; the requests' edges differ in shape, the strong side's tap carrying the larger imbalance. Which of these gives the direction dependence is not measured yet, and the model's tap delays hold neither the edge shapes nor the mutex's own resolution. The source node between the input device and its switch is not the cause. In the skew bench's ramps, which begin after the leaf edge, that node sits at the level the static input gave it when the switch turns on.

The soft start was tried offline, at tt only. A copy of the VTC schematic with a 0 V source in series with each input device's drain (a one-off run, not kept) gave the device's current after the leaf edge at V_1, V_8 and V_15. It is 6 to 21 % of the model's current at the same gate over the first 20 ps, while x rises about 0.26 V above the supply with the clock edge and the source node discharges from 0.35 to 0.57 V, and 21 to 52 % from about 60 ps on. Python copies of the model's equations took that measured fraction as a weight on each side's current, with Q_s refitted so that each static conversion kept its time. The side instants became 60 / 60 ps on the strong side and 88 / 83 ps on the weak side, against 56.8 / 58.3 and 101.0 / 94.2 ps from the transistors. The worst side error at tt went from -19 to -13 ps. The weight gives the model no direction dependence, and it does not touch what arises after the VTC output, so it was not built into the model. The parameter files stayed at format 4.

Sampling instant attempt 3: the current at the crossing and the mutex's decision level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two terms were built into the model, each from its own block run, and the parameter files went to format 6.

- The delay that grows with the corner is the buffer's slope term. It was taken at the conversion's mean current, which weighs the input evenly over the conversion, while x slews into the buffer at the current of the moment it crosses. Q_b,s is up to 0.50, 0.58 and 0.43 of Q_s at tt, ss_cold and ff_hot, so that share of each side's sensitivity sits at the end of the conversion. With the term at the crossing step's current, the side instants of ``make side-instants`` (the same ramps and transistor figures as attempt 2) came to within 9.2 ps at every corner.
- The comparator-alone near-tie run of Parameters found the mutex deciding where both requests cross L = 0.646, 0.708 and 0.605 vdd. At that flip the requests crossed half supply 5.1 to 5.2 ps apart at tt, 8.5 to 9.1 ps at ss_cold and 2.9 to 3.0 ps at ff_hot on slices 1 and 15 (one-off runs of an earlier form of the bench, four stages over +-250 ps), the heavy tap's request being the late one. Timing the tap delays to L moves the model's outer thresholds out by about 0.2 LSB at tt and ss_cold and 0.15 LSB at ff_hot. At tt that is most of the 0.27 LSB by which the transistors' outer thresholds lie outside V_k, which the model had no term for.

.. list-table::
   :header-rows: 1

   * - Corner
     - Side instants, worst error, format 4 (ps)
     - Format 6 (ps)
     - Code-16 thresholds against the array, worst, format 4 (LSB)
     - Format 6 (LSB)
     - Skew bench instants, worst error, format 4 (ps)
     - Format 6 (ps)
   * - tt
     - -17.7
     - +3.4
     - 0.28
     - 0.10
     - -35
     - -21
   * - ss_cold
     - -41.1
     - -7.9
     - 0.13
     - 0.07
     - -51
     - -28
   * - ff_hot
     - -2.7
     - +9.2
     - 0.18
     - 0.27
     - -17
     - +14

The side instants are the four cases of attempt 2 at each corner. The code-16 thresholds are the model's equations with every code at 16 against the slice array's pre-trim errors of doc/pretrim.rst (``make pretrim``, schematic, bisected to 0.05 LSB). The skew bench instants are those of the comparison above. Without its kickback term, the format 6 model lies within 0.07 and 0.06 LSB of the array at tt and ss_cold, where each slice of the array has its own input source and so its own kickback only.

At ff_hot the array's pre-trim errors are not monotonic. They run from -0.11 LSB at slice 1 to +0.17 LSB at slices 5 and 6 and -0.17 LSB at slices 10 and 11, where the model's, in either format, rise steadily from slice 1 to slice 15. The decision level moves the model's outer thresholds 0.15 LSB further out there, so format 6 misses the array by 0.27 LSB at slices 3 to 6 and 10 to 12. What bends the transistors' thresholds towards the centre at ff_hot is not in the model and was not isolated.

Against the transistor ramp, the linearity bench's model_inl_error_lsb went from 0.214, 0.188 and 0.172 LSB with format 4 to 0.128, 0.097 and 0.149 LSB at tt, ss_cold and ff_hot (CI rehearsal of 5451025, schematic), inside the specification's 0.2 LSB at every corner. There the model takes the converter's shared input and its kickback, which the code-16 comparison with the array leaves out, and ff_hot agrees better than that comparison suggests.

The instants keep the transistors' lean towards slice 15, which neither term gives. A one-sided ramp's direction dependence after the VTC output (attempt 2) is an odd function of the ramp's slope, so it comes from a term of second order in the input, such as the request edge's shape against the level of the ramp at the decision. The model's tap delays are constant for a code and hold no such term. Three attempts are now recorded, and the instant agreement stays on the pending list with the format 6 figures.

The model bench itself (``CORNER=C python3 -m flashadc.model sndr``, its own block runs) was run before the tap table was sized for this VTC. It gave 25.33 dB at tt and 24.78 dB at ss_cold, with slice 15's rising comparator at code 31 and residuals of 0.34 and 0.52 LSB there. With the planted fault (the p-side tap-driving nmos of every comparator at half width, on a copy of the project, same tap table) it gave 19.09 dB at tt, with all 30 SAR codes at 0.

Figures of the earlier VTC
--------------------------

The figures in this section and in the three after it were taken with the earlier VTC, whose falling edge pulled x up through a PMOS input device, and with parameter files of format 2. The model bench was run with ``signoff sim signoff/adc.toml model --corner C --samples 0`` on the slice schematic, and at ss_cold and ff_hot also with ``--samples 2 --seed 1``. The CPU time covers the block runs (two ngspice processes), the Icarus run and the FFT.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR (dB)
     - Model pre-trim sigma (LSB)
     - Largest residual after the SAR (LSB)
     - CPU (core-minutes)
   * - tt
     - 25.09
     - 0.09
     - 0.14
     - 2.7
   * - ff_hot
     - 25.51
     - 0.56
     - 0.12
     - 2.8
   * - ss_cold, samples 10001 and 10002
     - 24.54, 24.23
     - 1.44, 1.71
     - 0.22, 0.19
     - 2.9 each
   * - ff_hot, samples 10001 and 10002
     - 25.57, 25.57
     - 0.85, 1.27
     - 0.11, 0.11
     - 2.9 each

With the planted fault (the p-side tap-driving nmos of every comparator at half width) the bench gave 15.3 dB at tt, with the SAR codes of slices 10 to 15 at 0.

The committed files with seeds 1 to 3 are draws of the kit's mismatch sections with those seeds in the project's own header, so they are not the draws of the CI samples, which signoff seeds itself.

The model's noise terms are .noise estimates: 0.41, 0.31 and 0.52 mV rms at a VTC's gate (tt, ss_cold, ff_hot) and 0.03 to 0.04 ps rms on a comparator's race, against the 3 mV the SNDR budget allows. The tree's jitter is the budget's 0.5 ps and was not simulated.

Without the kickback term, the model's pre-trim errors at ss_cold run from -1.80 to +1.76 LSB on the falling comparators, where the slice array gave -1.93 to +1.93 LSB (Pre-trim errors, Errors by slice), and from +0.09 to -0.14 LSB on the rising ones against -0.22 to +0.22 LSB. The kickback term spreads the falling thresholds by another 0.8 LSB at the outer slices, against about 0.5 LSB between the ramp and the array thresholds in the transistor runs at ss_cold, so the model's ss_cold figures may be pessimistic about the trim range.

Agreement with the ramp
-----------------------

The linearity bench prints model_inl_error_lsb, the largest distance between the model's static thresholds at the transistors' trim codes and the ramp's transitions, with the ramp's bracket of +-0.0625 LSB beside it. In the CI rehearsals of 20 and 21 December (commits 07d3183 and a669a2a) it gave 0.21, 0.43 and 0.43 LSB at tt, ss_cold and ff_hot. The rest of this section and the figures under Agreement attempts are offline: the model's equations in Python with a nominal parameter file, at the trim codes, against the ramp transitions and array thresholds that the linearity bench printed in one CI run on the schematic at tt, ss_cold and ff_hot. With the parameter files of format 2 they were 0.21, 0.43 and 0.43 LSB, all three on the falling edge (rising edge 0.08, 0.27 and 0.21 LSB).

Two terms carry most of that distance:

- Without the kickback term the model's outer thresholds already lie 0.3 to 0.7 LSB inside the array's at ss_cold and ff_hot, and about 0.2 LSB at tt. At V_k and trim codes 8 and 24 the model reproduces the request race of its own characterisation transient within 1 ps, so the equations are not at fault there. That transient and the array's bisection disagree by 5 to 10 ps at the outer comparators at ss_cold, with the heavy tap's side deciding later in the array than the half-supply crossings of the requests say.
- The kickback term moves the falling thresholds at ss_cold by -0.80 to +0.80 LSB, where the ramp lies -0.45 to +0.50 LSB from the array. The term acts through each side's current against its gate voltage, and on the slow side that current moves far less with the gate than the conversion does (see Equations).

Timing the requests at 0.65 vdd instead of half supply removes most of the first term at ss_cold and ff_hot and raises tt to 0.26 LSB. A level chosen that way would be fitted to the array, so it is not used, and the mutex's decision level in a near tie remains open.

Sampling instants
-----------------

The model's instants at ss_cold, nominal parameters, code 16, after the sub-clock leaf edge, against the skew bench's on the schematic (earlier runs):

.. list-table::
   :header-rows: 1

   * - Comparators
     - Model (ps)
     - Skew bench (ps)
   * - rising, all slices
     - 66 at the centre to 84 at the ends
     - 73 to 100, nearly flat
   * - falling, centre
     - 100
     - 70
   * - falling, slices 1, 2, 14 and 15
     - 63 to 72
     - 0 to 12
   * - worst skew, fall minus rise
     - +33 at the centre, -19 at slice 15
     - -8 at the centre, -79 and -102 at the ends

The rising instants agree within about 20 ps. The falling ones do not. The model weighs the input over each side's integration from the leaf's half-supply crossing, while in the circuit the strong PMOS side at the outer thresholds starts pulling up early in the falling clock edge and decides within a few ps of it. The model therefore understates the skew at the outer slices by 60 to 85 ps, and its SNDR does not carry the sampling_skew miss. A model that tracks it needs the pull-up's current against the clock's voltage as well as the input's, which these block runs do not give.

The same comparison at all three corners uses the single-slice runs of the landed VTC in doc/vtc_candidates.rst (slices 1, 8 and 15, trims at 16, no mismatch, schematic) against the model's equations with the nominal parameter files at code 16 (``model.sampling_instant`` in Python). Skew is the falling instant less the rising one, in ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, slices 1, 8, 15
     - Single-slice run, slices 1, 8, 15
   * - tt
     - +6.8, +15.1, +4.9
     - -1.0, +2.0, -43.0
   * - ss_cold
     - -14.6, +33.2, -18.6
     - -82.0, -5.9, -104.5
   * - ff_hot
     - -2.4, +1.0, -21.0
     - +2.9, -2.9, -21.5

At ff_hot the model follows the transistors within 6 ps. At tt it misses slice 15 by 48 ps, and at ss_cold every slice by 39 to 86 ps, always with the model's falling comparator sampling too late, which is the weak-PMOS case described above.

Agreement attempts
------------------

Every figure below is model_inl_error_lsb from the offline check described under Agreement with the ramp, against that one CI run's ramp (schematic), larger edge first and the other edge in parentheses. No parameter was fitted to the ramp or to the array.

.. list-table::
   :header-rows: 1

   * - Model
     - tt (LSB)
     - ss_cold (LSB)
     - ff_hot (LSB)
   * - format 2, before the attempts
     - 0.21 (0.08)
     - 0.43 (0.27)
     - 0.43 (0.21)
   * - 1, requests timed at the winning NAND's half-supply crossing
     - not run
     - 1.40 (0.52)
     - not run
   * - 2, charge that moves with the gate voltage (format 3, not kept)
     - 0.20 (0.11)
     - 0.35 (0.33)
     - 0.42 (0.19)
   * - 3, kickback less the slice's own share
     - 0.20 (0.09)
     - 0.39 (0.32)
     - 0.40 (0.18)

Attempt 1 took the request level at which the mutex decides from the characterisation transient itself, with the NAND outputs saved: the winning request's voltage as its own NAND output falls through half supply, averaged over the 60 decisions. That level came out at 0.961 vdd at ss_cold and moved the outer thresholds the other way, past the array's. A straight-line fit of the winner's NAND delay against the request's inverse slew over the same decisions gives the equivalent of 0.85 vdd. The uncontested NAND delay therefore overstates how late a slow request decides in a near tie. The attempt was reverted after the ss_cold run.

Attempt 2 let the charge to threshold move with the gate voltage u_s of the first step, Q_s = Q_0,s + C_s (u_s - g_s), with C_s taken from the conversions at the two levels of the characterisation transient, which were already simulated. On the slow side of an outer slice the transistors' conversion moves about ten times further with the gate than the staircase current alone gives (falling edge, slice 1, n side, ss_cold: 247 to 236 ps for a 37.5 mV gate step, against 247 to 246 ps from the current), and C_s came out near 23 fF there. It brought the falling kickback part at ss_cold from about ±0.80 to ±0.60 LSB, against ±0.45 to 0.50 LSB between the ramp and the array, and left the gain error without kickback nearly as it was, so the rising edge at ss_cold moved from 0.27 to 0.33 LSB. The SAR codes of the Icarus model and of the Python equations agreed on all 30 comparators at tt, ss_cold and ff_hot. With mismatch it did not hold up: the model bench at ff_hot with three samples (``signoff sim signoff/adc.toml model --corner ff_hot --samples 3``) gave 19.41 dB on the second sample, where format 2 then gave 22.85 dB, with a pre-trim sigma of 2.07 LSB and one comparator left outside the trim range. Those runs still took the sub-clock edges by index and read a start-up glitch in that sample as an edge (doc/failures.rst, Model edges shifted by a start-up glitch), so the attempt was judged on wrong parameters for that sample. It was not kept, and the parameter files stay at format 2; it is the first to try again with the fixed extraction.

Attempt 3 scaled the kickback tables by 14/15 in the Python equations only, because the characterisation transient already holds each slice's own kickback through its own 25 Ω source. It did not help at ss_cold and was not carried into the SystemVerilog model.

The model does not meet 0.2 LSB at ss_cold and ff_hot. The remaining distance is mostly the mutex's decision in a near tie, which neither the half-supply request race nor an uncontested NAND delay gives. On the edge-split VTC that level comes from a run of the comparator alone, in which the race is bisected to its flip (format 6, Sampling instant attempt 3).
