Design failures
===============

Each entry is a failure met while building the converter, with its cause and the fix. Figures come from schematic runs in ngspice.

Tap nodes did not reset
-----------------------

The outer slices' tap nodes carry up to 190 fF. With a 1 um PMOS in the first comparator inverter they had only reached 0.9 V by the next decision at tt, so more tap capacitance moved the crossing earlier instead of later and the tap search diverged. The PMOS is now 4 um, and the node is back at the rail well before the next edge.

Taps sized on an ideal clock
----------------------------

The first taps were sized with a 30 ps pulse on the slice clock. In the slice array the sub-clock tree gives edges of about 75 ps, and the outer thresholds then moved by more than 0.25 LSB. flashadc/taps.py now sizes the taps in the slice array, with the divider, the tree and the 25 ohm input sources.

Taps balanced at the wrong node
-------------------------------

The taps were first chosen so that both tap nodes crossed half supply together. The loaded side has the slower edge, so it crosses the second inverter's threshold later, and the SAR on the array needed codes from 7 to 23 at tt (about 1 LSB of error at slices 1 and 15). The search now times the two requests at the mutex inputs, and the same run needs codes from 14 to 17.

Top level lost its supply and trims in ngspice
----------------------------------------------

ngspice matches only the first 100 ports of a subcircuit call against parameter names. Past that, a port or a connected node that shares its name with a parameter (the decks define vdd) becomes that parameter's value, and the node is named {vdd}. With 172 ports the top level first lost its supply, so the whole converter was dead, and after the supplies moved ahead of the hundredth port the falling comparators' set trim bits, tied to vdd in the bench, floated. The falling words then read 2 to 3 codes high on a static input while every rising word was right. The supplies now come right after the clock in the port list, and the benches drive set trim bits from their own source (trim_high).

Time step too coarse for thresholds
-----------------------------------

At ss_cold a 20 ps step moved slice 15's falling threshold by up to 0.11 LSB against a 1 ps reference (doc/timestep.rst), where 5 ps and reltol 1e-4 stay within 0.02 LSB. The CI benches still run at 20 ps and 1e-3 to fit the CI time, so their thresholds carry an error of that size, and the item stays on the pending list.

Sub-clock leaf edges against power
----------------------------------

The sub-clock tree's leaf edges are about 75 ps at tt. Edges near 50 ps needed leaf inverters two to three times wider and about 1 mW more in the two trees, which the 1.5 mW clock budget did not allow. The budget was kept, and the slice clock load was cut instead (the VTC clock switches went from 4 and 8 um to 2 and 4 um).

Testbench traps
---------------

- In an ngspice control block ``>`` redirects output. A start-up count written with it reported toggling from 1.35 ns and wrote a stray file. The decks use ``gt``, ``lt`` and ``eq``.
- Vectors made before ``linearize`` are gone after it, so a check could read nothing and still print zero errors. Every figure now has its own vector and a missing one prints empty, which fails.
- The output mux testbench stopped at 18 ns with 'timestep too small' on a supply branch. The ground is now tied directly, and the check fails when the run ends early.

Falling thresholds drift at ss_cold
-----------------------------------

At ss_cold with every trim at 16, slice 15's falling threshold lay 4.06 LSB above its nominal level and the rising one 1.07 LSB above (ideal clock, no mismatch). The pull-up VTC's gain falls faster with the corner than the tap delay per fF does, so the ratio g is outside the range that the trim can cover. This is open; the plan's remedy is to move the imbalance to a node whose delay tracks the VTC gain.

Operating point hung at ss_cold
-------------------------------

The first slice-array run at ss_cold spent more than 30 minutes in gmin stepping without reaching an operating point, so every bench at that corner would have run out of time. The latches and the divider have no preferred state, which makes the DC solution hard to find and of no use. Every transient now starts from zero with uic, and the decisions and words of the first sub-clock periods are never read.

Parallel runs rewrote .spiceinit
--------------------------------

In the rehearsal of CI, one of four ramp segments at ff_hot stopped with 'Unable to find definition of model' and the whole linearity run at that corner gave no figure. The four segments share a run folder, and each rewrote .spiceinit as it started, so one ngspice read a partly written file and loaded no OSDI model. The file is now written once, and replaced whole when it changes.

Start-up run outlived the CI limit
----------------------------------

The first CI run of the whole specification did not finish within its 120 minutes. The start-up deck was the only whole-converter run without uic, and at ss_cold each time step cost about twelve times more than from a zero start (729 s against 60 s for the first 12 ns of the schematic deck at ss_cold, run alone with and without uic), so that corner ran for most of an hour and ran again under the planted divider fault. The deck now starts from zero with uic, which matches its supply ramp from 0 V. The 210 MHz tone was also cut to 32 samples in one record and the 390 MHz tone to two records of 32, which shortens the tone bench by a third.

Trim search truncated to a whole step
-------------------------------------

The SAR keeps a bit when the comparator reads 1 at its reference, so it ends on the highest code whose threshold lies below V_k and leaves up to one whole trim step of error. A trim unit moves a threshold by 0.15 to 0.18 LSB at tt and more at ss_cold, and the first CI rehearsal gave a worst residual of 0.2531 LSB (ss_cold, second mismatch sample) against the 0.25 LSB limit. The SAR now compares against V_k plus half a trim step, taken for each slice from the local slope of the tap table, so it rounds to the nearest code. The same six mismatch samples then gave 0.084 to 0.159 LSB (``signoff sim signoff/adc.toml trim --corner ss_cold,ff_hot --samples 3``, schematic, 20 ps and reltol 1e-3).

Sampling skew, attempt 1: pulse-gated input window
---------------------------------------------------

Each VTC's clocked switches were driven by a window cut from their own sub-clock edge by a three-inverter delay and a NAND or NOR in the slice, with the switch at x and the input device at the rail (NMOS 2/1 um, PMOS 6/1 um) and long-channel auxiliary inverters. At tt the rising comparators sampled 84 to 95 ps after their edge and the falling ones 23 to 38 ps before it, a skew of -111 to -123 ps (doc/vtc_candidates.rst, single-slice runs of the schematic). The window held the rising instants in place, but the PMOS input device's gate couples to the switch node while it is in the linear region, and that slope term moved the falling instant before the edge. A miss at tt, so the other corners were not run.

Sampling skew, attempt 2: matched windows
-----------------------------------------

The same VTC without the window (switches on the sub-clock) gave -100 to -115 ps at tt. Shrinking the PMOS input device's gate area brought the edges together: with 4/0.5 um (matched C) the skew was within 5 ps at tt and ff_hot. At ss_cold the PMOS sits about 20 mV above threshold at the common mode, the falling gain at the outer thresholds fell to 0.22 ps/mV, the falling g reached 2.0 (an outer threshold 7.8 LSB away with the trims at 16), and slice 15's skew was -206 ps. A miss at ss_cold.

Sampling skew, attempt 3: matched windows with a stronger PMOS
--------------------------------------------------------------

With an 8/0.25 um PMOS input device (matched D) the falling g at ss_cold came back to 0.95, but it rose to 1.52 at ff_hot, and the skew was -100 ps at slice 15, ss_cold, and -20.5 ps at slice 8, ff_hot. At ss_cold the long-channel auxiliary PMOS did not return x to the supply within the half period on the weak side. A stronger auxiliary PMOS (matched F) fixed that and moved the falling instants 40 to 70 ps earlier at tt (-75 ps at slice 15). Its Pelgrom sum also gave 1.0 LSB for slice 15's falling comparator, from the first buffer inverter on the slow x node. After three attempts the skew row stays on the pending list with the landed VTC's figure, and the converter keeps the landed VTC.

Drawn slice misses its trim range
---------------------------------

The first drawing of the slice (layout/slice.py) is DRC-clean and matches the schematic in LVS, but its extracted netlist makes 6, 7 and 1 wrong decisions at tt, ss_cold and ff_hot in the trim-range bench, where the schematic makes none (``signoff run signoff/slice.toml``). At tt every comparator reads 1 at both trim codes. The extraction puts 584 fF of wiring on the slice, about 21 fF on each NAND output and 11 fF on each filter output of the comparators, where the mutex was sized for a few fF of device load. Runs of the bench on copies of the extracted netlist passed with every wiring capacitance halved and still failed at 70%, and removing the caps of the NAND outputs or of the filter outputs alone left 2 wrong decisions. Four floorplan revisions took the NAND outputs from about 87 fF to 21 fF.

The second drawing packs each comparator's second inverters, gated set stage, filter and NAND pair in a row pair beside the clock spine, runs their nets over their own devices, and puts a quiet track between the two grants. The NAND outputs fell to 9.5 to 11.6 fF, the filter outputs to 4.7 fF, the slice's wiring to 484 fF and its area from 9183 to 7415 um2, and the wrong decisions to 0, 4 and 0 at tt, ss_cold and ff_hot. At ss_cold the filter output now reaches the gated latch as its clock closes it, so the latch keeps its state from start-up. The bench passes at ss_cold on copies of the extracted netlist with every wiring capacitance scaled to 70%, makes one wrong decision at 75%, and still fails with the grants alone cut to 25%, so about 27% has to come off the whole decision path. A third revision moved the rising comparator's banks below the rows, which cut its tap trunk from about 95 to 50 um and the taps to 18 to 19 fF, and lifted the tap trunks to Metal5, which changed nothing measurable. The slice's wiring fell to 459 fF, but the rising grants picked up 4.5 fF from vdd in the new row order and the wrong decisions stayed at 0, 4 and 0, so that revision was not kept. The next drawing crosses the spine with one track per grant and moves the clock tracks away from the grants and q_rise, which still pick up 1.6 to 3 fF from clk and clk_b. Until then the converter benches simulate the slice schematic.

The extracted slice was also put into the converter once, outside CI, by giving the slice its layout key in signoff/adc.toml (``signoff sim signoff/adc.toml tone --corner ss_cold --samples 0``, extracted slice, every other block schematic). The tone bench gave 49 wrong codes on the 390 MHz tone and 29 on the 210 MHz full-scale tone at ss_cold, 78 in all, where the schematic gives none, so the layout key was taken out again and the converter stays on the schematic.

Waveforms of the failing trim-range cases at ss_cold show where the half period goes. For slice 15's falling comparator at code 31 the clock falls at 1.68 ns, the local inverted clock rises 117 ps later, the VTC outputs rise 425 and 620 ps after the clock edge, the tap nodes add 267 and 481 ps, and the requests reach the mutex 18 ps apart. The filter output rises 247 ps after the grant, at 2.92 ns, only 144 ps before the inverted clock falls at 3.06 ns, and the gated reset stage (0.5 um stacked NMOS) does not pull its node down in that time. Slice 1's rising comparator at code 0 misses the same way, with its set node low for only 190 ps before the clock closes the latch. The requests withdraw 460 to 560 ps after the closing edge, so the latch window can end later than it does. Two changes were tried on copies of the extracted netlist at ss_cold: the latch enables taken from a two-inverter delay of the slice clock (0.5/1 um inverters) left 3 wrong decisions, and that delay together with the hold latch's devices at twice their width left 1 (slice 15's rising comparator at code 31, whose requests arrive 5 ps apart, so its threshold sits at the end of the trim range at ss_cold). Neither is in the schematic or the drawing yet, because the row has had its three recorded drawings and waits for the rest of the specification.

Drawn slice, fourth drawing: later latch window and taps on the extracted slice
-------------------------------------------------------------------------------

The two latch changes went into the schematic and the drawing together. Each half of a comparator takes its latch enable from its own two-inverter delay of the comparator clock (0.5/1 um), and the stacked NMOS of the gated set and reset stages went from 0.5 to 1 um. The drawing puts the four inverters in the first-inverter rows, which were the shortest, so the slice kept its 46.4 um width and grew from 159.8 to 169.4 um in height (7860 um2). With the taps of the schematic, the extracted slice then made 1, 0 and 1 wrong decisions at ss_cold, tt and ff_hot, each at an end of the trim range.

Two causes lay in the taps. The drawing adds 13 to 18 fF of fixed wiring on each tap port and about 7 fF between each tap and its own bank's bottom plates, which raises the VTC's share of the arrival difference, so the outer slices needed 7% (rising) to 25% (falling) more tap units at tt. The extracted requests also pulse once as the run starts from zero, and the tap search counted that pulse as the first decision, so it timed the first real decision instead of the second and did not converge. The search now times the first request edge after one sub-clock period, and for the drawn slice it runs on the extraction (``make taps-drawn``) and takes, for each comparator, the middle of the taps found at tt, ss_cold and ff_hot. The falling taps of slice 1 lie at 54.6, 49.2 and 44.6 units at those corners, so the middle leaves about 5 units to each end of the window instead of 10 at ff_hot. With those taps the extracted slice made no wrong decision at any of the three corners (``signoff run signoff/slice.toml``, SIGNOFF PASS). In the converter, which simulates the schematic, the enable inverters cost 0.40 mW (5.88 to 6.28 mW at tt, CI rehearsals on commits a669a2a and 1ab8317). The ramp's worst INL at ss_cold went from 0.51 to 0.64 LSB against 0.75 LSB on 2a89b00, whose top-level taps came from the earlier search, and was 0.39 LSB on 1ab8317 with the taps sized again by the current search. Every other row kept its verdict.

Drawn trim bank is not binary
-----------------------------

With the drawn slice and its taps in the converter (the slice's layout key in signoff/adc.toml, ``signoff sim signoff/adc.toml tone --corner ss_cold --samples 0``), the tone bench gave 39 wrong codes at ss_cold, against 78 before the latch change and none on the schematic. The SAR had set every rising comparator to code 15 and most falling ones to 16. Timing the request race in the slice array at fixed codes (ss_cold, extracted slice, every slice at the same code) showed one cause: a code step around the middle moved the race by 1.3 to 3.0 ps, except the step from 15 to 16, which moved it by 9 to 15 ps. On the schematic the same steps are 3.8 to 4.6 ps. A switched-off bit's bottom plate floats, so its MIM loads the tap through the plate's own parasitic capacitance. In that drawing each bit's bottom-plate net, shared by its units and wired to one switch in a row under the banks, carried 3.7 to 13 fF to ground and to the neighbouring plates and tracks, and that part did not scale with the bit (about 3.7 fF against 1.95 fF of MIM for bit 0). The low bits lost most of their weight, so bit 4 outweighed the four below it by about three units. Removing the bottom plates' capacitance to the supplies, to the other banks or to the other bits of the same bank, one group at a time on copies of the extracted netlist, left a 15-to-16 step of 5 to 17 ps, so no single group was the cause.

A drawing that gave every unit its own 0.15 um switch under its bottom plate, with the drain stacked straight up to the plate and the gate on one of two code lines under each row of units, was tried next. Every unit then carried the same wiring, so a bit weighed its units' count, the switch row went, and the slice shrank to 45.8 x 151.9 um (6951 um2). Its code steps at ss_cold were 3.2 to 4.3 ps from 14 to 17, the middle one included, and with re-sized taps it met its trim range at the three corners (``signoff run signoff/slice.toml``, SIGNOFF PASS). It was not kept, for two reasons. The schematic has to match it in LVS, and 31 switches a bank doubled the run time of the slice array (48.6 s against 24.5 s for one run at ss_cold), which would take CI well past its limit while the converter simulates the schematic. And the converter with that drawing still gave 33 wrong codes at ss_cold (13 on the 390 MHz tone, 20 on the full-scale tone), and its SAR again ended at 15 on every rising comparator. Static runs of the slice array at ss_cold with every slice at one code show the rising comparators of all slices changing their decision between codes 15 and 16, where the taps put their thresholds at codes 14 to 18. The waveforms of slice 8 at ss_cold show where the time goes: the requests arrive 590 ps after the sub-clock edge, the grant falls 120 ps later, and the metastability filter takes 430 to 560 ps to pass it, because its 0.5 um PMOS now drives the 1 um set stage. The set node then falls only 60 ps before the latch enable, so a decision near the threshold is lost and the latch keeps its state. For slice 15 near its threshold the two requests cross together while their taps cross 77 ps apart, and the filter took 1.1 ns. Copies of the extracted netlist with a 1 um filter PMOS and two more enable inverters moved the flips but did not give the pattern of the taps. The decision path of the drawn comparator at ss_cold has to get faster (the filter, and the slow request edges of the loaded taps), and the bank needs wiring that scales with each bit, before the converter can take the drawn slice. The slice keeps its shared-bit bank, and the converter benches simulate the slice schematic with taps sized on it.

Model thresholds miss the ramp
------------------------------

The model's thresholds lay 0.21, 0.43 and 0.43 LSB from the transistors' ramp transitions at tt, ss_cold and ff_hot (linearity bench, CI rehearsal of 20 December, model with format 2 parameters) against 0.2 LSB. Two causes were found by comparing the model without its kickback term with the array thresholds, and its kickback term with the ramp-to-array distance. The outer thresholds lie 0.3 to 0.7 LSB inside the array's at ss_cold and ff_hot even without kickback, because the request race at half supply does not say when the mutex decides a near tie, and the kickback term is about 1.6 times the transistors' on the falling edge at ss_cold. Three attempts are recorded in doc/model.rst. The best of them, a charge to threshold that moves with the gate voltage, gave 0.20, 0.35 and 0.42 LSB offline but an SNDR of 19.41 dB on one ff_hot mismatch sample, so it was not kept either. That sample's runs still had the leaf-edge fault described below, so the attempt is to be judged again. The model stayed at its first parameter format and the row on the pending list. On the edge-split VTC the row was met once the tap delays were timed to the level at which the mutex decides a near tie, from a run of the comparator alone, and the buffer's slope term took the current at the crossing: 0.128, 0.097 and 0.149 LSB at tt, ss_cold and ff_hot (CI rehearsal of 5451025, doc/model.rst, Sampling instant attempt 3).

Model edges shifted by a start-up glitch
----------------------------------------

In the CI rehearsal of 20 December the model bench gave 22.85 dB on the second ff_hot mismatch sample, against 25.5 dB on the others, with one comparator left at a rail code. The planted tap fault then stopped the same sample's run with "the trim does not slow its tap", so signoff counted no value and the fault check failed. In that sample the sub-clock leaf of the characterisation transient passed through half supply at 0 ns as the run started from zero, and the extraction took its edges by index, so it read the low trim code twice and the second input level at the wrong edge. Edges before the bench clock's first edge are now dropped. The same sample then gave 25.5 dB, and the fault gave 15.1 to 15.8 dB at ff_hot on all three samples (``signoff sim signoff/adc.toml model --corner ff_hot --samples 3``, on the project and on a patched copy).

Shared input device lost the gain
---------------------------------

The first edge-split VTC shared one input NMOS per side between its two conversion nodes, with 2 um switches from each node onto the device's drain, as the plan's shared form has it. At each edge the switch connects x, charged to the supply, to the drain node, which the previous conversion left near ground and which carries the input device's linear-region gate-drain capacitance and three junctions. x fell most of the way to its buffer's threshold by charge sharing alone, and the gain was 0.03 to 0.05 ps/mV at tt in single-slice runs of the VTC. Smaller switches gave 0.11 ps/mV (doc/vtc_candidates.rst), because the switch then sets the current. The converter uses one input NMOS per node, at x, with its switch at the rail.

Mutex too slow with the drawn wiring at ss_cold
-----------------------------------------------

With the first circuit's mutex (1 um NMOS stacks, 0.5 um PMOS) and the first drawing's wiring on its outputs (10 fF each), a near-tie run of the comparator alone at ss_cold gave a regeneration time constant of 200 to 280 ps. A race of 1 ps was granted about 1.56 ns after the bench's clock edge, after the hold latch had shut, so the latch would have kept the previous decision over an estimated 0.15 to 0.2 LSB about each threshold (races under about 2 ps at 0.7 ps/mV). The NAND devices are now 3 um NMOS and 2 um PMOS, the filter PMOS 1 um and the request inverters 0.6/2 um, which brings τ to 114 ps and the stale band under 0.003 LSB (doc/decision_path.rst).

Sampling skew, edge-split VTC, attempt 1: divider mismatch
----------------------------------------------------------

With both edges converted through NMOS input devices and each comparator started by its own phase's leaf, the skew bench at ss_cold with three mismatch samples gave a worst slice of 19.3, 13.3 and 25.6 ps against the 20 ps limit (``signoff sim signoff/adc.toml skew --corner ss_cold --samples 3``, schematic, 20 ps and reltol 1e-3, with the first two-phase divider and trees and the slice before its mutex and auxiliary inverters were resized for power). Within each sample the slices share most of their skew (about -13, +6 and -18 ps), and the divider's two outputs alone differ by -9.9, +4.7 and -16.6 ps over the same three seeds in the clock bench (doc/clock_phases.rst), so the divider's near-minimum slave and driver devices carry the miss. The trees add a spread of about 10 ps across the slices of one sample. The devices that carry each phase's rising edge, in the divider and in both trees, were then sized for matching (doc/clock_phases.rst), and the same bench gave 14.1, 10.7 and 13.0 ps on the same three samples.

Power over its limit with the edge-split slice
----------------------------------------------

The first edge-split converter drew 10.22 mW at tt against the 10 mW limit (``signoff sim signoff/adc.toml power --corner tt``, schematic). A single-slice run with the comparators on their own supply put 0.41 mW of each slice's 0.50 mW in the two comparators, and showed that the wiring allowance of the first drawing costs about 0.06 mW a slice and the mutex sized for a 102 ps time constant about 0.08 mW a slice. The auxiliary NMOS (0.75/3 um) made about a third of each clock leaf's 75 fF. The mutex went back to 3 um NMOS and 2 um PMOS (τ 114 ps, still a stale band under 0.003 LSB at ss_cold) and the auxiliary NMOS to 0.5/2 um, the same W/L on less than half the area. The same power run then gave 9.19 mW.


Crossed slice runs on the drawn slice's taps
--------------------------------------------

The first ``make crossed`` on the edge-split cells gave 1 wrong decision at ss_cold_high and 3 at ss_cold_mim_bcs for the slice. The slice block simulated the slice schematic, but the slice bench still loaded the taps sized for the first drawing (flashadc/tables/threshold_taps_drawn.csv), which sit about 15 units short at the outer slices, so the trim range was spent before the crossing moved anything. The crossed runs now pass the schematic's own tap table to the slice bench, and every crossing passes (doc/crossed_corners.rst).

Model sampling instants on the edge-split VTC
---------------------------------------------

The model integrates each side's current from the leaf's half-supply crossing and samples 17 to 51 ps earlier than the skew bench without mismatch (worst comparator at ff_hot and ss_cold), against the 10 ps asked for. The switch turns on over the leaf's edge, and the node crossing times at two static levels fit t = s + Q / I with a start s of 29 to 61 ps that hardly moves with the level. A model with that start brought the worst instant error to +23, -20 and +26 ps at tt, ss_cold and ff_hot, but moved its thresholds 0.28, 0.32 and 0.21 LSB from the ramp (CI rehearsal of 3a25ed1), against 0.21, 0.19 and 0.17 LSB without it, because the kickback falls mostly before the start. It was not kept (doc/model.rst, Sampling instant attempt 1). The transistors' instants also lean towards slice 15, because a side's instant depends on whether its own gate rises or falls (26 ps apart on the strong side at tt in single-slice runs), and neither form of the model has a term for that. The node between each input device and its switch was the first suspect. Attempt 2 (``make side-instants``) timed each VTC side from its own output edge. There the direction moves the instant by 1 to 20 ps, and the model's equations follow it, so the 26 ps arise after the VTC output. There the strong side's request moves only about 0.07 ps per ps of ramp offset, so they amount to about 1 ps of request time, and the mutex does not resolve the race at the requests' half-supply crossings; which term gives them is not measured yet. A soft start from the input device's measured current, tried offline at tt, brought the worst side error from -19 to -13 ps and gave no direction dependence, so it was not built (doc/model.rst, Sampling instant attempt 2). Attempt 3 was built (parameter format 6). The buffer's slope term now takes the current at the crossing, because x slews into the buffer at that current, and the tap delays run to the level at which the mutex decides a near tie, which a run of the comparator alone gives (0.646, 0.708 and 0.605 vdd at tt, ss_cold and ff_hot). The side instants came within 9.2 ps at every corner and the model's code-16 thresholds within 0.10 and 0.07 LSB of the slice array at tt and ss_cold, but the instants against the skew bench are still 21, 28 and 14 ps off at tt, ss_cold and ff_hot. The transistors' lean towards slice 15 remains, and no form of the model has a term for it (doc/model.rst, Sampling instant attempt 3).

Near-tie run failed under mismatch and under the tap fault
----------------------------------------------------------

The first form of the model's near-tie run bisected the race on eight copies of the comparator over +-250 ps in four stages. With a sample's mismatch loaded, every copy drew its own offset, so the winners did not change once over the races and the seeded parameter files stopped. With the planted tap fault (the p-side tap nmos at half width) the flip of slice 15 lay beyond +250 ps at tt and ss_cold, which would have stopped the fault's model runs rather than failed their SNDR. The run now takes the kit's plain sections in place of their mismatch forms, since the level belongs to the mutex's design and a sample's own offsets are the drawn o, and it bisects over +-600 ps in five stages. The faulted model bench then gave 17.95 dB at tt (``signoff sim signoff/adc.toml model --corner tt --samples 0`` on a patched copy).

Plain capacitors on the unused clock leaves
-------------------------------------------

Leaf 16 of each clock tree drives no slice, and the generated top level loaded it with plain SPICE capacitors (75 fF on each sub-clock leaf, 5 fF on the main leaf). They are loads that the chip must build, not wire estimates, and the kit has devices for them. No bench checked for plain elements in the product, so nothing caught them. tests/test_cells.py now fails on any element of cells/ that is neither a kit device, a cell of the project nor a cw_ wire estimate. The generator (flashadc/toplevel.py) loads leaf 16 of all three trees with cells/leaf_dummy.spice and the same wire estimates as the other leaves. Its gates copy a slice's clock pins and its mux's select and latch clock. A first form with copies alone drew 5 to 6 % less than a slice and its mux on the sub-clock phases and 11 to 13 % more on the main clock (``python3 -m flashadc.leaf_load``). The slice's x and switch nodes swing under its clocked devices, which adds Miller charge that copies with their drains on a rail do not draw. One NMOS and one PMOS per phase now make that up, and the latch's clocked NMOS copy is narrower because its source sits off the rail. The dummy then draws within 2 % of a slice and its mux at every phase and edge at tt, ss_cold and ff_hot. The 75 fF had been about 1.5 times a slice pin's charge. In the whole converter at tt, ss_cold and ff_hot, leaf 15 of both sub trees rose 0.70 to 0.85 ps ahead of leaf 1 and leaf 16 16 to 28 ps behind it, where the same run now gives 0.22 to 0.27 ps and 6.9 to 7.5 ps (the converter run of ``python3 -m flashadc.leaf_load``, and a one-off copy of it with the three capacitors put back). The remaining lag of leaf 16 arises because a slice draws part of its charge after its leaf has crossed half supply.
