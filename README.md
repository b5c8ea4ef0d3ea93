# modedge: 4-bit, 800 MS/s time-based flash ADC on IHP SG13G2

modedge is the ADC of the receive path of a short-reach optical link. Fifteen slices sample the differential input on both edges of a 400 MHz sub-clock, so the converter delivers 800 MS/s from a clock tree that runs at half rate. The sub-clock comes as two complementary phases, clk_r and clk_f, each rising on a main-clock edge. Each slice converts its input to time in a pseudo-differential VTC whose sides each have two conversion nodes, one per phase. Each node is discharged through its own NMOS input device while its phase is high, with a clocked pull-up, an auxiliary clocked inverter that bounds the conversion time, and an output buffer. The rising comparator races the two sides' clk_r nodes and the falling comparator their clk_f nodes, so both edges convert through the same kind of device. A fixed cap_cmim imbalance on each comparator's inputs places its threshold, and a 5-bit binary-weighted cap_cmim bank trims it. A divide-by-2 flip-flop with a differential slave gives both phases, each with its own fan-out-of-2 inverter tree, and a 2:1 mux with a retiming latch per slice outputs the 15-bit thermometer code on the main clock.

```
 vinp,vinn ──┬──────────┬─── ... ──┐           clk 800 MHz
          ┌──┴───┐   ┌──┴───┐   ┌──┴────┐   ┌────┴─────┐
          │slice1│   │slice2│   │slice15│   │ divider  │─► clk_r ─► FO2 tree ─┐
          │VTC R F│  │      │   │       │   │  Q, QB   │─► clk_f ─► FO2 tree ─┴► slices, mux selects
          └┬──┬──┘   └──────┘   └───────┘   └──────────┘   clk_main ─► FO2 tree ─► retiming latches
  threshold caps   q_rise, q_fall ─► output mux + retiming ─► d_k
```

Full scale is 0.6 Vpp differential at 0.6 V common mode (one LSB is 37.5 mV), from a 1.2 V supply (1.14 to 1.26 V) over -40 to 85 C. Bit d_k is 1 when vinp - vinn exceeds (k - 8) x 37.5 mV, and the code is the count of ones.

## Results

Figures of the edge-split converter on its schematic (kit transistors and cap_cmim, plain wire-load estimates, ngspice at 20 ps and reltol 1e-3, fixed seeds). Rows marked CI come from the CI rehearsal of 7a2d525 (22 December), a clean clone run with `bash .ci/run` with an empty HOME. It met all 18 rows of signoff/adc.toml, caught all three planted faults and ended SIGNOFF PASS on signoff/adc.toml (signoff/slice.toml stays OPEN on the first drawing). doc/datasheet.rst gives the SNDR budget and the main curves, from earlier rehearsals on cells that differ only in the load of the unused clock leaves.

| Row (specification) | Limit | Figure | Corners | Source | Status |
|---|---|---|---|---|---|
| conversion_typical: wrong codes, 390 MHz and 210 MHz tones | 0 | 0 | tt | CI | met |
| conversion: wrong codes, same tones | 0 | 0, 0, 0 | tt, ss_cold, ff_hot | CI | met |
| ramp_codes: codes seen on the ramp | 16 | 16 | tt | CI | met on the schematic |
| dnl: worst edge | 0.5 LSB | 0.125 LSB | tt | CI | met on the schematic |
| missing_codes | 0 | 0, 0, 0 | tt, ss_cold, ff_hot | CI | met |
| inl: worst edge | 0.75 LSB | 0.14, 0.20, 0.14 LSB | tt, ss_cold, ff_hot | CI | met |
| fast_missing_codes (stretch), 1 GHz clock | 0 | 0 (ramp of 0.5 LSB a sub-clock period) | tt | CI | met |
| residual_threshold after trim, 3 mismatch samples | 0.25 LSB | 0.066 LSB in each sample at ss_cold, 0.084 LSB in each sample at ff_hot | ss_cold, ff_hot | CI | met |
| pretrim_sigma (stretch), 3 mismatch samples | reported | 0.25 to 0.37 LSB at ss_cold, 0.40 to 0.42 LSB at ff_hot | ss_cold, ff_hot | CI | reported |
| sampling_skew, 3 mismatch samples | 20 ps | 8.9 to 12.1 ps | ss_cold | CI | met |
| power, calibration idle | 10 mW | 9.56 mW | tt | CI | met |
| startup: main-clock cycles | 4 | 0, 1, 0 in the start-up deck of the whole converter | tt, ss_cold, ff_hot | CI | met |
| sndr: model, 390 MHz tone, 3 mismatch samples | 22 dB | 25.33 to 25.48, 24.93 to 24.96, 25.44 to 25.62 dB | tt, ss_cold, ff_hot | CI | met |
| sndr_typical (stretch) | 24.5 dB | 25.33 to 25.48 dB | tt | CI | met |
| model_inl_agreement: model against the transistor ramp | 0.2 LSB | 0.13, 0.09, 0.12 LSB | tt, ss_cold, ff_hot | CI | met |
| calibration_errors, calibration_step, calibration_reset | 0, 1 step, 0 | 0, 0, 0; 0, 0, 0 over 12 parameter files | Icarus | CI; make calibration on the committed parameters | met |
| logic_setup_slack, logic_hold_slack, logic_route_violations | 0 ns, 0 ns, 0 | 0.64 ns, 0.116 ns, 0 | slow and fast Liberty | CI | met |

The SNDR budget with the transistors' skew and sampling instants is in doc/datasheet.rst.

The nominal pre-trim errors are within 0.27 LSB at every corner, and both edges share a corner factor g of 0.98 (doc/pretrim.rst). No comparator ended at a rail code.

The VTC converts both edges through NMOS input devices, on two conversion nodes per side that run on complementary sub-clock phases. Two forms were compared on one slice at tt, ss_cold and ff_hot (doc/vtc_candidates.rst): one input device shared by both nodes, and one device per node. The shared form loses most of its gain to charge sharing between the node and the device's drain (0.11 ps/mV at tt, g of 0.83 at ss_cold), so each node has its own device. Its rising and falling comparators then sample within 3 ps of each other without mismatch at every corner, and the skew bench gives 1.5 to 2.6 ps worst slice at tt, ss_cold and ff_hot without mismatch (signoff sim of the skew bench with no samples, 22 December). The same run on the cells with plain capacitors on the unused clock leaves gave 6.2 ps at tt, with the rising instants of slices 9 to 15 between 1 ps later and 8 ps earlier. The leaves of slices 9 to 14 carry the same loads in both netlists, so most of that difference is the bench's 20 ps time step responding to the changed netlist rather than the circuit. The two phases come from a divider with a differential slave, each through its own tree, with the devices on each phase's rising edge sized for matching. Their interval sits within 0.6 ps of one main period at every leaf and corner, with a mismatch sigma of 4.5 ps rms at ss_cold (doc/clock_phases.rst). Leaf 16 of each tree has no slice and carries a dummy of kit devices that draws the charge of a slice and its mux within 2 % per edge. The decision path meets its stale-decision band at ss_cold with the first drawing's wiring loads (0.0023 LSB against 0.05 LSB, doc/decision_path.rst), and the Pelgrom sum is 0.23 to 0.33 LSB per comparator at ss_cold, against 0.43 to 0.92 LSB for the first circuit (doc/mismatch.rst). The clock blocks, the output mux and the slice pass their block testbenches at six crossings of the supply, temperature, process and MIM ranges (doc/crossed_corners.rst).

The first drawing of the slice (layout/slice.py, `make layout`) predates the edge-split VTC. It still builds and is DRC-clean, but it cannot match the new schematic, so signoff/slice.toml fails its LVS, extraction, trim-range and fault checks, each on the pending list until the slice is drawn again. Until then the slice schematic carries the first drawing's decision-path wiring as capacitors (10 fF on each NAND output, 5 fF on each filter output, 15 fF on each tap port).

The transistor figures above come from the schematic (kit transistors and cap_cmim, plain wire-load estimates), simulated in ngspice, and the SNDR and agreement figures from the real-number model (rtl/adc_model.sv, doc/model.rst), whose parameters come from block runs on the same schematic at each corner. No converter figure comes from an extracted layout. The model follows the edge-split VTC from its own block runs, with the tap delays timed to the level at which the mutex decides a near tie (a run of the comparator alone) and the buffer's slope term at the current of the crossing. Its skew agrees with the skew bench within 5 ps, and its side instants (`make side-instants`) within 9.2 ps, but its comparators' sampling instants miss the skew bench's by up to 22, 29 and 13 ps at tt, ss_cold and ff_hot, because the transistors' instants lean towards slice 15 (doc/model.rst). The calibration logic (rtl/calibration.sv, doc/calibration.rst) sets all 30 codes in 1380 cycles at 200 MHz, and its codes equal an exhaustive search on the model at every parameter file. Rows that are not met are listed, with their reasons, in signoff/pending, which CI prints.

## Ports of the top level (cells/adc.spice)

| Port | Direction | Meaning |
|---|---|---|
| vinp, vinn | in | differential input, 0.45 to 0.75 V each |
| clk | in | 800 MHz main clock |
| vdd, vss | supply | 1.2 V and ground |
| trim_rise_K_B, trim_fall_K_B | in | trim code bit B of slice K's rising and falling comparator (code 16 is the design centre, a higher code raises the threshold) |
| cal_rise, cal_fall | in | hold every mux on the rising (falling) comparators for calibration; both 0 in normal operation |
| d_1 .. d_15 | out | thermometer code, retimed on the main clock |

The supplies follow the clock in the port list, ahead of the 150 trim bits, because ngspice reads a port past the hundredth that shares its name with a parameter (vdd) as that parameter. For the same reason a testbench must not tie trim bits to a node named vdd.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; cells/adc.spice is generated by flashadc/toplevel.py |
| benches/ | plain ngspice decks (start-up, power) and block testbenches |
| flashadc/ | measurements, searches, bench runner and its search controller, sizing and tap tables, single-slice candidate runs, sampling instants by VTC side, decision-path, clock-phase and leaf-load benches, Pelgrom sum, crossed corners (pytest in tests/) |
| layout/ | the slice's layout script (gdstk, with the kit's PCells through KLayout) |
| rtl/ | the real-number model (adc_model.sv) with its per-corner parameter files (rtl/params, generated by `make model-params`), and the calibration logic (calibration.sv) |
| tb/ | the calibration testbench around the model and the calibration reset test, in Icarus |
| flow/ | the OpenROAD flow script for the calibration logic, with its configuration, constraints and hooks |
| signoff/ | adc.toml (the converter), slice.toml (the drawn slice), the locked limits and the pending list |
| doc/ | datasheet, design review, failure notes, model and calibration notes, time-step, pre-trim, VTC candidate (with the shared-input candidate's cell in doc/candidates/shared), decision-path, clock-phase, mismatch and crossed-corner notes, and the datasheet's plots (generated by `python3 -m flashadc.figures` from a CI run folder) |

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, KLayout (for the kit's PCells), Icarus Verilog 13 (the model and the calibration testbenches), Yosys with read_slang and OpenROAD with the OpenROAD flow scripts under FLOW_HOME (the calibration logic's flow), Python 3 with numpy, pytest and gdstk (matplotlib only for the datasheet's plots), and `signoff`, the sign-off command installed on these machines. signoff runs every bench at its corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

On a fresh machine with the kit and the tools above, two commands do the set-up and run:

```
python3 -m pip install numpy pytest gdstk && make tone CORNER=tt   # main job: the whole converter on a 390 MHz and a 210 MHz tone at tt, printing its codes
bash .ci/run                                                 # tests: installs what it uses, runs pytest, signoff and prints signoff/pending
```

`make check` is the test command (pytest, then `signoff run` on signoff/adc.toml and signoff/slice.toml, then the pending list). Other targets: `make tables` (gm/ID and delay tables), `make taps` (fixed threshold imbalance of the top level), `make taps-drawn` (the drawn slice's, on its extraction), `make netlist` (top level), `make timestep` (time-step comparison, doc/timestep.rst), `make pretrim` (pre-trim errors at three corners), `make candidates CELLS=folder CORNER=name` (one slice's thresholds, sampling instants, skew and gain with the cell files of a folder in place of the project's), `make pelgrom CORNER=name` (mismatch sum, doc/mismatch.rst), `make decision` (the decision path at ss_cold, doc/decision_path.rst), `make side-instants CORNER=name` (each VTC side's sampling instant from its own output edge, transistors against the model's equations, doc/model.rst), `python3 -m flashadc.clock_phases` (the two phases' interval, overlap and mismatch at the leaves, doc/clock_phases.rst), `python3 -m flashadc.leaf_load` (the clock charge per edge of a slice and its mux against the leaf dummy, and the converter's leaf edges, doc/clock_phases.rst), `make crossed` (block testbenches at crossed corners, doc/crossed_corners.rst), `make model CORNER=name` (the model's block runs, trim and 390 MHz tone), `make model-params` (the committed parameter files), `make calibration` (the calibration testbench and reset test) and `make flow` (the calibration logic through OpenROAD).

The trim, skew, tone and linearity benches search trim codes and thresholds through a bench-side controller (flashadc/controller.py). It drives an interactive ngspice over a pipe, halts the array run between sub-clock periods and sets each trim bit's source and each slice's input source for the next step, so that a whole search pays its start-up once. The trim bench is one such run per sample. `python3 -m flashadc.controller_check` compares the controller's codes and thresholds with fresh runs of the array.

## CI time

The benches' run lists follow the specification's rows. The linearity bench at the 1 GHz main clock, where only missing codes are judged, takes a ramp of 0.5 LSB a sub-clock period in two segments and neither the array thresholds nor the model, and at 800 MHz the model's block runs go beside the SAR. On the coarser ramp a code narrower than half an LSB on one edge can go unseen and then counts as missing, so the coarser ramp can fail a code but never pass one. The CPU minutes below are the largest CPU time that `ps` showed for each ngspice, vvp and Python process of a run, summed over the run's processes, sampled every 30 seconds in the CI rehearsal of 7a2d525 (22 December, clean clone, empty HOME, machine otherwise idle). A process that ended between samples loses up to half a minute. The wall minutes run from the first to the last sample of a run.

| Bench | Runs in CI | CPU minutes of each run | Wall minutes of each run |
|---|---|---|---|
| linearity | tt, ss_cold, ff_hot, tt at 1 GHz | 66 to 76 at 800 MHz, 19 at 1 GHz | 37 to 42 at 800 MHz, 24 at 1 GHz |
| tone | tt, ss_cold, ff_hot | 24 to 27 | 15 to 17 |
| trim | ss_cold and ff_hot, 3 samples each | 10 to 12 | 21 to 25 |
| skew | ss_cold, 3 samples | 11 to 12 | 22 to 24 |
| model | tt, ss_cold, ff_hot, 3 samples each | 6 to 9 | 6 to 9 |
| startup | tt, ss_cold, ff_hot | 6 to 7 | 8 to 10 |
| power | tt | 3 | 3 |
| planted faults | startup at three corners under the divider fault, model at nine runs under the tap fault, calibration under its fault | 15 for the three start-up runs, 49 for the nine model runs | 17 in all |

In that rehearsal the whole of `bash .ci/run` took 5350 s (89 minutes): about 4 minutes of build and pytest, 4091 s (68 minutes) for the spec stage of signoff/adc.toml with all 18 rows met, 1030 s (17 minutes) for its planted faults, all three caught, so that signoff/adc.toml ended SIGNOFF PASS, and under a minute for signoff/slice.toml. The benches used about 570 core-minutes, 505 of them in the spec stage, and the three 800 MHz ramps (12 ngspice runs of 13 to 16 CPU minutes) are about a third of that stage. The rehearsal of 5451025 took 6309 s, with 4753 s for the spec stage and about 670 core-minutes, on benches and cells that differ from these only in the load of the unused clock leaves. A whole-converter run spends about 0.2 s of CPU a time point, 85 % of it in the transistor models' evaluation; a 10 ns ramp run at tt took 2859 Newton iterations on 697 time points, and with vntol at 1e-4 instead of 1e-6 it took 4 % fewer iterations and 5 % less time, too little to repeat the time-step comparison for, so the setting stays. A later clean-clone run of a38d129 (23 December, eight cores, machine otherwise idle) took 2869 s (48 minutes), with 2209 s for the spec stage and 531 s for the planted faults; the clean-clone runs of 3f99675, 8f17d1e (twice) and 24b0433, on the same benches and cells (the commits after 3f99675 change documents, one test and the pending list only), took 5503, 6583, 3478 and 4369 s, so the wall time of the same work varies by more than a factor of two between runs, and the table above was not sampled again. The 65 minutes set for the edge-split converter's CI is met in two runs of six, and the 30-minute aim in none; ci_time stays on the pending list.
