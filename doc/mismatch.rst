Mismatch of the slice
=====================

The trim window assumes a pre-trim threshold sigma of at most 0.2 LSB, with no device in the race contributing more than 0.07 LSB referred to the input. We check that with a Pelgrom sum over every MOS device of a slice, taken from the kit's own mismatch terms, and compare it with the mismatch part of the trim bench's pre-trim errors. The landed slice is two to five times over the budget.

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

``make pelgrom CORNER=C`` runs one slice on its own 50 ohm clock source, inputs through 25 ohm, trims at 16, with the threshold caps of slices 1, 8 and 15 and a static input at V_k. Each device in turn gets a 2 mV gate offset (a series source in a cloned copy of its subcircuit) and a 1% width change, and the change of the request arrival difference at each comparator's mutex is referred to the input through the slice's time gain from a 2 mV input step. A device's contribution is the root sum of its threshold term and its combined current-factor, width and length term. Devices with no path to a mutex input are screened out and reported as outside the race. One corner takes 2 to 3 minutes.

Landed slice
------------

Sigma referred to the input, LSB, rising / falling comparator, from ``make pelgrom`` at each corner on the landed cells (schematic, 20 ps and reltol 1e-3):

.. list-table::
   :header-rows: 1

   * - Slice
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - 0.62 / 0.64
     - 0.70 / 0.92
     - 0.60 / 0.59
   * - 8
     - 0.44 / 0.42
     - 0.43 / 0.52
     - 0.45 / 0.44
   * - 15
     - 0.62 / 0.64
     - 0.70 / 0.92
     - 0.60 / 0.59

The largest single contributions, worst slice, in LSB:

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Comparator
     - tt
     - ss_cold
     - ff_hot
   * - auxiliary inverter nmos (xma_n)
     - 0.3/0.13
     - rising
     - 0.44
     - 0.54
     - 0.46
   * - auxiliary inverter pmos (xma_p)
     - 0.6/0.13
     - falling
     - 0.35
     - 0.54
     - 0.29
   * - comparator input inverter nmos (xi1p_n, xi1n_n)
     - 1.6/0.13
     - falling
     - 0.34
     - 0.51
     - 0.30
   * - comparator input inverter nmos (xi1p_n, xi1n_n)
     - 1.6/0.13
     - rising
     - 0.30
     - 0.34
     - 0.24
   * - falling buffer nmos on x (xbf1_n)
     - 0.5/0.13
     - falling
     - 0.23
     - 0.32
     - 0.23
   * - rising buffer pmos on x (xbr_p)
     - 1/0.13
     - rising
     - 0.13
     - 0.11
     - 0.14

The input devices contribute under 0.1 LSB and the trim switches under 0.01 LSB. Every device on the list above acts on a slow edge, where a small change of current or trip point moves a crossing by several picoseconds: the auxiliary inverter bounds the weak side's conversion, and the first inverter of the comparator discharges a tap of up to 110 ps.

Against the pre-trim errors
---------------------------

The trim bench's three mismatch samples gave a pre-trim sigma over the 30 comparators of 0.63 to 1.12 LSB at ss_cold and 0.76 to 1.13 LSB at ff_hot (CI rehearsal of the landed design), against 0.64 and 0.80 LSB without mismatch (doc/pretrim.rst). The mismatch part, the root of the difference of squares, is then 0 to 0.92 LSB at ss_cold and 0 to 0.80 LSB at ff_hot. The Pelgrom sum's root mean square over the six comparators it computes is 0.72 LSB at ss_cold and 0.55 LSB at ff_hot, inside both ranges. Three samples leave a wide range, so this shows no factor-of-two error in the sum and no more.

Candidate VTCs
--------------

The same sum on matched D of doc/vtc_candidates.rst (long-channel auxiliary inverter, PMOS input device at the rail) gave 0.26 / 0.23 LSB at slice 8 and 0.41 / 1.00 LSB at slice 15 (ss_cold). The long auxiliary inverter takes its own term below 0.16 LSB, but the weak side's x node is then slower, and the falling buffer's nmos on it reaches 0.84 LSB. A slice that meets 0.2 LSB needs the x node's slowest edge to be faster at the buffer's trip point, and a comparator input inverter with about fifty times the present gate area, or a tap discharged by a device whose current error counts for less.
