VTC candidates
==============

Each slice now converts both edges through NMOS input devices. Each VTC side has two conversion nodes, x_r for the rising comparator and x_f for the falling one, each discharged while its own sub-clock phase is high. Both comparators therefore see the same kind of device at the same gate voltage, and the rise-to-fall skew is left to the clock phases and to mismatch. The plan offered two forms of the side, and we compared them on one slice before changing the converter.

- Shared input device. One input NMOS per side at the rail, with a clocked switch from each node onto its drain (node d). Its mismatch is common to both edges.
- One input device per node (the form in cells/vtc.spice). Each node has its own 4/0.5 um input NMOS at x with its clocked switch at the rail, as in the first circuit's pull-down. The node between the device and its switch follows the input while the switch is open, so it carries no charge from the other node's conversion.

Both forms have a clocked pull-up, a long-channel auxiliary inverter and an output buffer on each node. The shared form was run with a 0.75/3 um auxiliary NMOS and the comparator as it stood then (NAND mutex of 4 um NMOS and 3 um PMOS). The chosen form's figures are from the cells as they are now, with a 0.5/2 um auxiliary NMOS (the same W/L on less area, to save clock power) and a NAND mutex of 3 um NMOS and 2 um PMOS.

Method
------

``make candidates CELLS=FOLDER CORNER=C`` runs one slice with the threshold caps of slices 1, 8 and 15, a copy of the slice for each comparator, each copy on two complementary 50 ohm phase sources through the last two levels of the sub-clock tree, and its own 25 ohm input sources. Files in FOLDER stand in for the cells of the same name (doc/candidates/shared holds the shared form). At tt it sizes each copy's tap so that both requests reach the mutex together at V_k, and the other corners keep those taps. It then bisects each threshold with the trims at 16, bisects the sampling instant with a ramp of the 390 MHz tone's peak slope through that threshold, and takes the gain from a 2 mV step. The instant is given after the comparator's own leaf edge, and the skew is the falling instant less the rising one, from absolute times, less one main period. g is the outer threshold at the corner over the same threshold at tt. The kick is the charge through each 25 ohm source resistor from the comparator's own leaf edge to the other phase's next edge, net and at the peak of the running sum. Every figure is from the schematic, ngspice at 20 ps and reltol 1e-3, without mismatch, and the instants are bisected to 1 ps.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Target
     - One device per node, tt / ss_cold / ff_hot
     - Shared device, tt / ss_cold / ff_hot
   * - skew, slices 1, 8, 15 (ps)
     - 10
     - 0, 0, 0 / -3, 0, 2 / 0, 0, 0
     - 0, -1, 0 / -1, 0, 0 / 0, 0, 0
   * - lowest gain (ps/mV)
     - 0.3
     - 0.34 / 0.58 / 0.25
     - 0.11 / 0.20 / 0.06
   * - g, outer slices
     - 0.88 to 1.21
     - 1.000 / 0.976 to 0.981 / 1.013 to 1.015
     - 1.000 / 0.825 to 0.827 / 1.186
   * - sampling instant (ps)
     - 80 at ss_cold
     - 76 to 107 / 100 to 137 / 54 to 84
     - 64 to 87 / 99 to 123 / 34 to 60
   * - kick per side and edge, peak (fC)
     - a quarter of the first circuit's
     - 2.8 to 5.6 / 2.6 to 4.9 / 3.7 to 4.7
     - 1.7 to 2.5 / 1.1 to 1.9 / 2.4 to 3.2
   * - node d at its own edge, V_1 and V_15 (mV)
     - within 10 of ground
     - no such node
     - -37 to -61 / -26 to -59 / -42 to -59

The chosen form's threshold errors in these single-slice runs lie within 0.37 LSB of V_k at every corner, because the taps come from the slice array, whose leaf edges differ from the bench's. The shared form's outer thresholds move by 1.1 LSB at ss_cold and 1.5 LSB at ff_hot, which is its g.

What the runs showed
--------------------

- The shared form loses its gain to charge sharing. At each edge the switch connects x, charged to the supply, to d, which the other node's conversion left near ground and which carries the input device's linear-region gate-drain capacitance and the switches' junctions. x drops most of the way to its buffer's threshold before the input device has acted. With 2 um switches the gain was about 0.05 ps/mV at tt in a first single-slice run. The 0.5 um switches of the compared version give 0.11 ps/mV, because the small switch then sets much of the current. Its auxiliary inverter then carries a larger share of the current at ss_cold, and g falls to 0.83. Node d sits 26 to 61 mV below ground at each edge, pulled there by the switch's gate as its phase rises.
- The form with one device per node keeps the skew within 3 ps, the instant's bisection step being 1 ps and the time step 20 ps, and g within 2.5% of 1 at every corner, because the falling comparator's path is a copy of the rising one.
- Its gain falls to 0.25 ps/mV at slice 8 at ff_hot, under the 0.3 ps/mV floor. A weaker auxiliary inverter raises it, but moves g at ss_cold under 0.88 in single-slice runs of the VTC alone (a 0.5/4.5 um auxiliary NMOS put g near 0.79 at ss_cold, a 1/2.3 um one near 0.87 at ff_hot, both estimated from conversion and tap delays). The floor stays open.
- Its sampling instant is 100 to 137 ps at ss_cold, over the 80 ps target, because the x node needs about 200 ps to reach its buffer's threshold there.
- Its kick peaks at 2.6 to 5.6 fC per side and edge, against 13 to 15 fC for the first circuit's cells in a single-slice run at ss_cold that takes the running sum of the same current over each half period, so about a third of it and not a quarter. The net charge over a conversion is under 0.1 fC, because the node that starts its conversion and the node that resets move their input devices' sources and drains in opposite directions. The ramp-to-array distance of the linearity bench is the figure that counts (doc/pretrim.rst).

We chose one input device per node. The shared form fails g and the gain at ss_cold and the node-d check at every corner.

First circuit: a PMOS falling edge
----------------------------------

The first circuit converted the falling edge through a PMOS input device. Three attempts kept that device and changed its size, its place in the stack and its conversion window, and none kept the skew within 10 ps at every corner together with the falling g and the gain floor. The tables below are from those runs, with the method of that time (one clock per copy, the falling comparator on a local inverted clock).

Candidates
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Name
     - Structure
     - Input devices (um)
     - Auxiliary inverter (um)
   * - first
     - landed VTC: input device at x, clocked switch at the rail
     - n 4/0.5, p 8/0.25
     - n 0.3/0.13, p 0.6/0.13
   * - pulse
     - switch at x, input device at the rail, each switch driven by a window cut from its own sub-clock edge by a three-inverter delay and a NAND or NOR, source-node resets
     - n 2/1, p 6/1
     - n 0.4/1.5, p 1.2/1.5
   * - stack
     - switch at x, input device at the rail, no resets
     - n 4/0.5, p 8/0.25
     - n 0.3/0.13, p 0.6/0.13
   * - matched A
     - switch at x, input device at the rail, source-node resets on the inverted clock
     - n 2/1, p 6/1
     - n 0.4/1.5, p 1.2/1.5
   * - matched B
     - as matched A
     - n 2/1, p 3/0.5
     - as matched A
   * - matched C
     - as matched A
     - n 2/1, p 4/0.5
     - as matched A
   * - matched D
     - as matched A
     - n 2/1, p 8/0.25
     - as matched A
   * - matched E
     - as matched A
     - n 2/1, p 5.6/0.35
     - as matched A
   * - matched 3/1
     - as matched A
     - n 2/1, p 3/1
     - as matched A
   * - matched F
     - as matched D
     - n 2/1, p 8/0.25
     - n 0.4/1.5, p 2/1

Results
~~~~~~~

Skew is given for slices 1, 8 and 15, in ps. The gain is the lowest of the six comparators. g is for the falling comparators, normalised to tt. A candidate that missed the 10 ps target at tt was not run at the other corners.

.. list-table::
   :header-rows: 1

   * - Name
     - tt skew
     - ss_cold skew
     - ff_hot skew
     - Lowest gain (ps/mV), tt / ss_cold / ff_hot
     - Falling g, ss_cold / ff_hot
   * - first
     - -1.0, 2.0, -43.0
     - -82.0, -5.9, -104.5
     - 2.9, -2.9, -21.5
     - 0.33 / 0.36 / 0.20
     - 1.22 / 1.18
   * - pulse
     - -111.3, -117.2, -123.0
     - not run
     - not run
     - 0.46 / - / -
     - -
   * - stack
     - -21.5, -13.7, -41.0
     - not run
     - not run
     - 0.17 / - / -
     - -
   * - matched A
     - -115.2, -99.6, -109.4
     - not run
     - not run
     - 0.49 / - / -
     - -
   * - matched B
     - 1.0, 23.4, 11.7
     - no figure (threshold beyond 4 LSB)
     - -1.0, 16.6, 37.1
     - 0.48 / - / 0.38
     - - / 0.98
   * - matched C
     - -2.0, 2.0, 0.0
     - -42.0, 17.6, -206.1
     - 0.0, -4.9, 0.0
     - 0.49 / 0.22 / 0.43
     - 2.03 / 1.08
   * - matched D
     - 4.9, -11.7, 7.8
     - -12.7, 25.4, -99.6
     - 5.9, -20.5, 15.6
     - 0.46 / 0.52 / 0.22
     - 0.95 / 1.52
   * - matched E
     - 6.8, -1.0, 7.8
     - -25.4, 31.3, -214.8
     - not run
     - 0.49 / 0.28 / -
     - 1.52 / -
   * - matched 3/1
     - -82.0, -62.5, -82.0
     - not run
     - not run
     - 0.48 / - / -
     - -
   * - matched F
     - -6.8, -29.3, -75.2
     - not run
     - not run
     - 0.32 / - / -
     - -

The gate-drain capacitance of the two input devices at the switching point (x at half supply, input at 0.6 V, clocked switches on) is 6.4 fF in the landed VTC and 4.6 fF in the pulse candidate. With the input device at the rail (every candidate but first) that capacitance goes to the switch node, where the device sits in the linear region at the start of a conversion, and it reads 18 to 40 fF.

What the runs showed
~~~~~~~~~~~~~~~~~~~~

- The instant is set by more than the conversion time. Ramping one input alone (``--ramped p`` or ``n``) splits the landed VTC's instant by side. At ss_cold the weak side of the falling edge at the outer slices samples before the edge (-43 ps at slice 15 and -37 ps at slice 1), while the strong side samples 53 to 60 ps after it. In the landed VTC the node between the input device and its switch follows the input as a source follower while the switch is open and settles over nanoseconds, so the weak side carries the input of the previous half period into its decision. With the input device at the rail that node is reset and this memory goes, but the input device's gate then couples to the switch node, and so to x at the start of the conversion, in the linear region. That coupling acts on the input's slope and pulls the instant earlier. The larger the PMOS input device's gate area, the earlier the falling instant: 6, 3, 2 and 1.5 um2 (matched A, a PMOS of 3/1, C and B) gave -21, +20, +92 and +115 ps at slice 8, tt.
- Matched windows can be balanced at one corner. Matched C has at most 5 ps of skew at tt and ff_hot, but at ss_cold its falling gain at the outer thresholds collapses (0.22 ps/mV) and its falling g reaches 2.0, because the PMOS at the common mode sits only about 20 mV above threshold there. A stronger PMOS (matched D) fixes g at ss_cold and breaks it at ff_hot.
- At ss_cold the weak PMOS side with a long-channel auxiliary PMOS does not return x to the supply within the half period (about 0.97 V of 1.14 V at V_15 in a waveform of the VTC alone with a static input), which is a memory of its own. A stronger auxiliary PMOS (matched F) cures that and moves the falling instants 40 to 70 ps earlier at tt.
- The pulse-gated candidate, as drawn, gated only the switch at the rail side of x, and with its 6 um2 PMOS input device its falling comparators sampled before the edge. Its gain was good (0.46 ps/mV) and its input capacitance the lowest.
- Mismatch follows the slow edges. The Pelgrom sum (doc/mismatch.rst) of matched D at ss_cold gives 1.0 LSB for slice 15's falling comparator, mostly from the first inverter on the slow x node, against 0.92 LSB for the landed VTC.
