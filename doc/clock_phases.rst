Sub-clock phases
================

Design
------

The slices convert on two complementary 400 MHz phases. clk_r rises on even main-clock edges and clk_f on odd ones, and each phase has its own fan-out-of-2 tree to the fifteen slices. The time between a clk_r leaf's rising edge and the clk_f leaf's next rising edge sets the spacing of the converter's samples, so the two paths are built alike from the divider's flip-flop to the leaves.

The divider is a static master-slave flip-flop with a differential slave. Two transmission gates pass the settled master nodes mb and mq into two identical inverters, q and qb, each with its own clocked keeper. Neither output is made from the other. Two identical drivers buffer them into clk_r and clk_f. D comes from the inverter of the s keeper, which carries QB away from the phase path, and the other keeper's inverter carries an identical dummy gate. The master keeper ties m to mq while the slave gates pass, so mb carries a dummy inverter of the same size as m's load. Without that dummy the divider's outputs were 1.3 ps apart at tt, against 0.6 ps with it. The clock input buffer and the main-clock replica path (copies of ckn, ckp, a slave gate, the q inverter and the driver) are as before, so clk_main follows the phases over the corners.

Only the rising edge of each leaf starts a conversion, so only the devices that carry it are sized for matching. These are the slave gates' PMOS, mb and mq, the q and qb NMOS, the drivers' PMOS and, through the tree, the NMOS of levels 1 and 3 and the PMOS of levels 2 and 4. In the kit a 0.13 um PMOS loses 1.8 % of its current to the 2 nm length error whatever its width, and at ss_cold a 0.26 um NMOS drives as much current per width as a 0.13 um one, because its threshold is 0.43 V against 0.53 V. The rising devices are therefore long, which gives them several times the gate area of the old ones. The NMOS are 0.26 to 0.5 um and the PMOS 0.18 to 0.26 um. The q inverters, which had the largest share of the old spread, are now 3.0/0.5 um NMOS, and their input node rises fast because mb, mq and the slave gates are three times wider. The devices that only reset a phase stay at 0.13 um and are made strong, so each phase falls before the other rises without a weak pull-up on the rising path. The drivers' 0.26 um PMOS keep that gap at ss_cold, where the long NMOS gain on the short PMOS. The clk_f slave gate's PMOS is 2.8 um against 2.4 um on the clk_r side, because the two slave halves draw from mb and mq, which differ in load, and equal gates left the clk_f leaves about 4 ps late at tt.

The last two tree levels are also the leaf drivers of the single-slice benches (LEAF in flashadc/array.py), so a slice sees the same edge there as in the converter. The tree devices of 2.4 um and more are drawn as two fingers with a shared drain, which cuts the drain capacitance that each level switches. The main tree uses the same cell with every width scaled by 0.25 (the cell's scale parameter), because its leaves drive only the retiming latches.

Loads
-----

Leaf 16 of each tree drives no slice. In the top level it carries a dummy of kit devices (cells/leaf_dummy.spice) and the same wire estimate as the other leaves. The dummy's gates copy the clock pins of a slice and its mux, which are the VTC switches, pull-ups and auxiliary devices and the comparators' enable inverters on each phase, the mux select (or its copy), and the retiming latch's clock inputs on the main leaf. Its copies hold their drains on a rail, while the slice's x and switch nodes swing under its clocked devices and add Miller charge, so one more NMOS and PMOS per phase make that charge up.

The table gives the charge per edge divided by the supply, from ``python3 -m flashadc.leaf_load``: one slice schematic at code 16 with its mux and the dummy, each phase through 50 ohm with 30 ps edges, ngspice at 2 ps and reltol 1e-4. The falling phase carries the select copy, which draws 0.5 fF less than the mux's own select.

.. list-table::
   :header-rows: 1

   * - Corner
     - Slice and mux, clk_r, clk_f, main (fF)
     - Dummy, clk_r, clk_f, main (fF)
   * - tt
     - 49.9, 49.4, 2.73
     - 50.1, 50.1, 2.71
   * - ss_cold
     - 45.7, 45.2, 2.63
     - 45.9, 45.9, 2.58
   * - ff_hot
     - 54.3, 53.8, 2.84
     - 54.6, 54.6, 2.84

The dummy is within 2 % of a slice and its mux on every phase, edge and corner. A slice draws part of its charge after its leaf has crossed half supply, while the dummy draws all of it on the edge, so in the whole converter leaf 16 rises 6.9 to 7.5 ps after leaf 1 and its sibling, leaf 15, 0.22 to 0.27 ps before it (same tool, the whole-converter deck of the converter benches with the output loads, at code 16 with the input at the common mode, 2 ps and reltol 1e-4). On the main tree leaves 15 and 16 rise within 0.2 ps of leaf 1.

The testbench loads every leaf of both sub trees, leaf 16 included, with 75 fF for the slice, 8 fF of wire and a mux select gate (0.5/0.13 um NMOS and 0.8/0.13 um PMOS), which is the mux's own gate on a rising leaf and its copy on a falling leaf. The 75 fF is about 1.5 times the charge of a slice pin, so the testbench's leaf edges are slower than the converter's.

Results
-------

All figures are schematic figures, simulated by ``python3 -m flashadc.clock_phases`` (benches/blocks/clock_divider.sp, divider and three trees with the loads above, supply ramp and 50 ohm clock, ngspice at 2 ps and reltol 1e-4). The interval is the clk_r leaf's rising edge to the clk_f leaf's next rising edge, less one main period. The overlap is the time both leaves stay above the switch threshold around a rising edge, and a negative overlap is a gap. The threshold is that of a 2/0.13 um lv NMOS at 50 mV drain bias. The sigma is the sample deviation of each leaf's interval over the kit's mismatch sections with seeds 1 to 8. The edges are the 10 to 90 % times of leaf 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - Switch threshold (V)
     - Interval, every leaf (ps)
     - Worst overlap (ps)
     - Leaf rise, fall (ps)
     - Interval sigma (ps)
     - Start-up in this bench (main cycles)
   * - tt
     - 0.451
     - -0.51
     - -65.4
     - 131, 99
     - not run
     - 0
   * - ss_cold
     - 0.521
     - +0.47
     - -30.4
     - 145, 127
     - 2.95 to 5.42 by leaf, 4.52 rms
     - 1
   * - ff_hot
     - 0.372
     - -0.45
     - -79.0
     - 115, 86
     - not run
     - 0

The targets are an interval within 3 ps and an overlap below 3 ps at every corner, and both are met. Without mismatch the intervals are equal at all fifteen leaves. Each phase is high for 46 % (tt), 48 % (ss_cold) and 45 % (ff_hot) of its period. The mismatch samples keep a gap of at least 18 ps.

The mismatch target is a sigma of 4 ps at every leaf, and it is not met. The sigma fell from 10.2 to 17.3 ps by leaf (14.3 rms, over seeds 1 to 3) to 2.95 to 5.42 ps (4.52 rms, over seeds 1 to 8). Of that, the divider's outputs differ with a sigma of 2.96 ps over the eight seeds, and the trees add 2.9 ps rms. Two sibling leaves of one sample differ by 1.7 ps rms. Within one sample the fifteen intervals spread by 5 to 13 ps. A smaller sigma needs still larger rising devices in the trees, and the converter's power row leaves no room for them.

The divider's planted fault (D taken from the keeper that carries Q) was run in this bench at tt, where the phases never toggled for eight cycles in a row and the start-up figure was 999 cycles.

The clock blocks draw 3.60 mW at tt in this bench (divider 0.39 mW, rising tree 1.37 mW, falling tree 1.37 mW, main tree 0.47 mW). The main tree is the sub trees' cell with every width scaled by 0.25, since it drives only the retiming latches. At full size it drew 1.29 mW, as much as a sub tree, because it runs at 800 MHz.
