Mismatch of the slice
=====================

The trim window assumes a pre-trim threshold sigma of at most 0.2 LSB, with no device in the race contributing more than 0.07 LSB referred to the input. We check that with a Pelgrom sum over every MOS device of a slice, taken from the kit's own mismatch terms, and compare it with the mismatch part of the trim bench's pre-trim errors. The edge-split slice is one and a half times over that budget at its outer slices, against two to five times for the first circuit.

Kit terms
---------

``flashadc/pelgrom.py`` reads the terms from the kit's model files at run time (sg13g2_moslv_mismatch.lib for the values, sg13g2_moslv_mod_mismatch.lib for the scaling). The threshold and current-factor terms scale as one over the square root of the gate area, the width and length terms are absolute.

.. list-table::
   :header-rows: 1

   * - Device
     - A_VT (mV um)
     - Current factor (% um)
     - Width error (nm)
     - Length error (nm)
   * - sg13_lv_nmos
     - 3.9
     - 0.5
     - 4
     - 2
   * - sg13_lv_pmos
     - 2.2
     - 0.33
     - 4
     - 2

Method
------

``make pelgrom CORNER=C`` runs one slice on two complementary 50 ohm phase sources, inputs through 25 ohm, trims at 16, with the threshold caps of slices 1, 8 and 15 and a static input at V_k. Each device in turn gets a 2 mV gate offset (a series source in a cloned copy of its subcircuit) and a 1% width change, and the change of the request arrival difference at each comparator's mutex is referred to the input through the slice's time gain from a 2 mV input step. A device's contribution is the root sum of its threshold term and its combined current-factor, width and length term. Devices with no path to a mutex input are screened out and reported as outside the race. One corner takes 2 to 3 minutes.

Edge-split slice
----------------

Sigma referred to the input, LSB, rising / falling comparator, from ``make pelgrom CORNER=ss_cold`` on the cells as they are now (schematic, 20 ps and reltol 1e-3). tt and ff_hot were not run on these cells.

.. list-table::
   :header-rows: 1

   * - Slice
     - ss_cold
   * - 1
     - 0.33 / 0.33
   * - 8
     - 0.23 / 0.23
   * - 15
     - 0.33 / 0.33

The largest single contributions at ss_cold, in LSB:

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Slices 1 and 15
     - Slice 8
   * - comparator input inverter nmos on the loaded tap (xi1p_n at slice 15, xi1n_n at slice 1)
     - 2.1/0.13
     - 0.26
     - 0.13
   * - comparator input inverter nmos on the other tap
     - 2.1/0.13
     - 0.11
     - 0.13
   * - VTC input device of the node that races (xmi_r or xmi_f)
     - 4/0.5
     - 0.12
     - 0.07
   * - request inverter pmos (xi2n_p)
     - 2/0.13
     - 0.07
     -
   * - auxiliary inverter nmos (xan_r, xan_f)
     - 0.5/2
     - 0.05
     -

The tap-driving NMOS carries a current error of about 2% whatever its edge, and the tap it discharges holds about seven LSB of imbalance at the outer slices, so its term is about 0.26 LSB there. A larger device at the same W/L loads the VTC buffer and costs power, and a longer one no longer tracks the VTC over the corners (g near 0.79 at ss_cold with 4.5/0.26 um), so it stays at 2.1/0.13 um and the trim takes up the error. (The g of 0.79 is an estimate from the conversion and tap delays of single-slice runs.) The auxiliary inverters, which led the first circuit's sum at 0.54 LSB, now give 0.05 LSB.

The same sum on the shared-input form (doc/candidates/shared) at ss_cold, with the comparator as it stood then, gave 0.64 LSB at slices 1 and 15 and 1.03 LSB at slice 8, because that form's low gain refers every device's error to a larger input.

Against the pre-trim errors
---------------------------

The trim bench's three mismatch samples at ss_cold gave a pre-trim sigma over the 30 comparators of 0.28, 0.32 and 0.22 LSB (CI rehearsal of 21 December, schematic), against 0.072 LSB without mismatch (doc/pretrim.rst). The mismatch part, the root of the difference of squares, is then 0.27, 0.31 and 0.21 LSB. The Pelgrom sum's root mean square over the six comparators it computes is 0.30 LSB at ss_cold, inside that range. At ff_hot the first sample gave 0.42 LSB against 0.12 LSB without mismatch, a mismatch part of 0.40 LSB, for which no Pelgrom sum was run. Three samples leave a wide range, so this shows no factor-of-two error in the sum and no more.

Skew
----

Each comparator starts on its own phase's leaf, so the mismatch part of the rise-to-fall skew is the difference of the two clock paths plus the difference of the two nodes' conversions. The clock part was taken over eight mismatch seeds rather than summed: the phase interval's sigma at ss_cold is 2.95 to 5.42 ps by leaf, 4.52 ps rms, of which the divider's two outputs give 2.96 ps (doc/clock_phases.rst). The skew bench's three samples at ss_cold are in the README.

First circuit
-------------

The first circuit's slice (PMOS falling edge, minimum auxiliary inverters, 1.6/0.13 um tap-driving NMOS) summed to 0.44 to 0.64 LSB at tt, 0.43 to 0.92 LSB at ss_cold and 0.44 to 0.60 LSB at ff_hot, led by the auxiliary inverters (0.54 LSB at ss_cold), the comparator input inverters (0.51 LSB) and the falling buffer's nmos on x (0.32 LSB).
