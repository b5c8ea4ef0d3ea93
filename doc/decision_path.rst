Decision path at ss_cold
========================

Each comparator must finish its decision inside its own half sub-clock period, because the hold latch shuts two inverter delays after the opposite phase's edge, before the requests withdraw. ss_cold at 1.14 V is the slow end. There Vtn + |Vtp| leaves the NAND mutex only tens of millivolts of overdrive at its metastable point, so a near tie regenerates slowly, and the budget is set as a band of inputs about each threshold where the latch could keep a stale decision.

The slice schematic carries the wiring that the first drawing's extraction put on the decision path (10 fF on each NAND output, 5 fF on each filter output, 15 fF on each tap port), so these figures hold for a drawing of the same density.

Method
------

``make decision`` (python3 -m flashadc.decision at ss_cold) makes three kinds of run, all on the schematic in ngspice at 5 ps (near tie) or 20 ps (slice runs) and reltol 1e-3, without mismatch:

- The comparator alone, driven by two copies of the VTC output buffer from 300 ps ramps, with races of 0.3 to 30 ps either way. The delay from the later request to the winner's filter output is fitted against the natural log of the race, and the slope gives the regeneration time constant τ.
- One slice with the threshold caps of slices 1, 8 and 15 at V_k, one copy a comparator, with every trim at 16 and again at 31 (the largest tap). Times are given after the comparator's own leaf edge at half supply.
- The same copies, each threshold bisected to 0.002 LSB twice, once with the decision before it held at V_k - 1 LSB and once at V_k + 1 LSB. The difference is the band in which the latch keeps the previous decision.

Results
-------

Run of 21 December on the edge-split VTC (schematic, ss_cold, no mismatch).

.. list-table::
   :header-rows: 1

   * - Event after the leaf edge
     - Budget
     - Figure
   * - VTC outputs at half supply, at V_k
     - about 300 ps
     - 158 to 311 ps (slices 1 and 15), 203 ps (slice 8)
   * - both requests at the mutex, largest tap
     - 700 ps, about 500 ps preferred
     - 529 ps at most (slice 1, trim 31)
   * - filter output after a race of 2 ps
     - 150 ps more
     - 405 ps more (τ = 114 ps)
   * - band of stale decisions about V_k
     - 0.05 LSB
     - 0.0023 LSB at most (slice 1, falling)

The decision for a 2 ps race takes more than twice its budget line, because τ stays above 100 ps at this corner even with the mutex devices sized well above their wiring (3 um NMOS and 2 um PMOS in each NAND). It still lands within the half period, and a race of 0.3 ps is granted 661 ps after the later request. Larger NAND devices (4 um and 3 um) brought τ to 102 ps and the 2 ps race to 361 ps, but cost about 0.6 mW over the fifteen slices, which the power row could not spare. The band, which is the figure that the trim and the ramp see, is met with a wide margin.

The mutex was first sized as in the first circuit (1 um NMOS, 0.5 um PMOS). With the extracted wiring its τ came to 200 to 280 ps at ss_cold, and a 1 ps race was granted after the latch had shut. doc/failures.rst keeps that case.
