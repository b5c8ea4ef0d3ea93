VTC candidates for the sampling instant
=======================================

The landed VTC samples the rising and falling edges at different instants, and at ss_cold the outer slices' falling comparators sample up to 100 ps earlier than the rising ones. We compared two families of replacement VTC on one slice before changing the converter: pulse-gated input windows and matched conversion windows. None met the targets at all three corners, so the converter keeps the landed VTC and the skew row stays on the pending list.

Method
------

``python3 -m flashadc.candidates --cells FOLDER --corner C`` runs one slice with the threshold caps of slices 1, 8 and 15, a copy of the slice for each comparator under test, each copy on its own 50 ohm clock source through the last two inverter levels of the sub-clock tree and its own 25 ohm input sources. Files in FOLDER stand in for the cells of the same name. At tt it first sizes each copy's tap so that both requests reach the mutex together at V_k, and the other corners keep those taps, as the fixed caps would. It then bisects each threshold with the trims at 16, bisects the sampling instant with a ramp of the 390 MHz tone's peak slope through that threshold (as the skew bench does), and takes the gain from a 2 mV step at the threshold. The instant is given after the slice's own clock edge at half supply, and the skew is the falling instant less the rising one. g is the outer threshold at the corner divided by the same threshold at tt, with the taps sized at tt.

Every figure below is from the schematic (kit transistors and cap_cmim), ngspice at 20 ps and reltol 1e-3, without mismatch. One candidate at one corner is 50 to 58 runs and about 4 minutes on two cores.

Candidates
----------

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
-------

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
--------------------

- The instant is set by more than the conversion time. Ramping one input alone (``--ramped p`` or ``n``) splits the landed VTC's instant by side. At ss_cold the weak side of the falling edge at the outer slices samples before the edge (-43 ps at slice 15 and -37 ps at slice 1), while the strong side samples 53 to 60 ps after it. In the landed VTC the node between the input device and its switch follows the input as a source follower while the switch is open and settles over nanoseconds, so the weak side carries the input of the previous half period into its decision. With the input device at the rail that node is reset and this memory goes, but the input device's gate then couples to the switch node, and so to x at the start of the conversion, in the linear region. That coupling acts on the input's slope and pulls the instant earlier. The larger the PMOS input device's gate area, the earlier the falling instant: 6, 3, 2 and 1.5 um2 (matched A, a PMOS of 3/1, C and B) gave -21, +20, +92 and +115 ps at slice 8, tt.
- Matched windows can be balanced at one corner. Matched C has at most 5 ps of skew at tt and ff_hot, but at ss_cold its falling gain at the outer thresholds collapses (0.22 ps/mV) and its falling g reaches 2.0, because the PMOS at the common mode sits only about 20 mV above threshold there. A stronger PMOS (matched D) fixes g at ss_cold and breaks it at ff_hot.
- At ss_cold the weak PMOS side with a long-channel auxiliary PMOS does not return x to the supply within the half period (about 0.97 V of 1.14 V at V_15 in a waveform of the VTC alone with a static input), which is a memory of its own. A stronger auxiliary PMOS (matched F) cures that and moves the falling instants 40 to 70 ps earlier at tt.
- The pulse-gated candidate, as drawn, gated only the switch at the rail side of x, and with its 6 um2 PMOS input device its falling comparators sampled before the edge. Its gain was good (0.46 ps/mV) and its input capacitance the lowest.
- Mismatch follows the slow edges. The Pelgrom sum (doc/mismatch.rst) of matched D at ss_cold gives 1.0 LSB for slice 15's falling comparator, mostly from the first inverter on the slow x node, against 0.92 LSB for the landed VTC.

Next
----

The next attempt should keep the input device at the rail with its reset, size both input devices to the same gate area, finish x with a delayed pull device rather than a stronger auxiliary inverter, and take the x-node buffer's mismatch into the Pelgrom sum from the start.
