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

Figures of the edge-split converter on its schematic (kit transistors and cap_cmim, plain wire-load estimates, ngspice at 20 ps and reltol 1e-3, fixed seeds). Rows marked CI come from the CI rehearsals of 21 December, each a clean clone run with `bash .ci/run` with an empty HOME. The rehearsal of 471c6a9 finished its spec stage with every row met but model_inl_agreement, and the rehearsal of 2c1dc43, which differs from it only in the linearity bench (the 1 GHz ramp and the order of its runs) and in no cell, gave the same ramp, trim, skew and model figures where it had reported when this was written. The rehearsal of 5a300e9, which differs from 2c1dc43 in the 1 GHz ramp alone (0.5 LSB a sub-clock period in two segments), repeated the ramp, INL, model-agreement, residual, pre-trim, skew, SNDR, power and start-up figures below, gave 0 wrong codes on the tones at all three corners, caught all three planted faults and ended SIGNOFF OPEN on both configurations, with every failure on the pending list. The rehearsal of 5451025 (22 December), in which the model's tap delays run to the mutex's near-tie decision level (parameter format 6) and no cell changed, repeated every transistor figure below, met model_inl_agreement, gave the model rows marked 5451025 and ended SIGNOFF PASS on signoff/adc.toml, with all 18 rows met and all three planted faults caught (signoff/slice.toml stays OPEN on the first drawing). Rows marked sim come from `signoff sim signoff/adc.toml BENCH --corner C` on the same cells. doc/datasheet.rst gives the SNDR budget and the main curves.

| Row (specification) | Limit | Figure | Corners | Source | Status |
|---|---|---|---|---|---|
| conversion_typical: wrong codes, 390 MHz and 210 MHz tones | 0 | 0 | tt | CI (5a300e9) | met |
| conversion: wrong codes, same tones | 0 | 0, 0, 0 | tt, ss_cold, ff_hot | CI (5a300e9) | met |
| ramp_codes: codes seen on the ramp | 16 | 16 | tt | CI | met on the schematic |
| dnl: worst edge | 0.5 LSB | 0.125 LSB | tt | CI | met on the schematic |
| missing_codes | 0 | 0, 0, 0 | tt, ss_cold, ff_hot | CI | met |
| inl: worst edge | 0.75 LSB | 0.14, 0.18, 0.14 LSB | tt, ss_cold, ff_hot | CI | met |
| fast_missing_codes (stretch), 1 GHz clock | 0 | 0 (ramp of 0.5 LSB a sub-clock period) | tt | CI (5a300e9) | met |
| residual_threshold after trim, 3 mismatch samples | 0.25 LSB | 0.066 LSB in each sample at ss_cold, 0.066 to 0.084 LSB at ff_hot | ss_cold, ff_hot | CI | met |
| pretrim_sigma (stretch), 3 mismatch samples | reported | 0.22 to 0.32 LSB at ss_cold, 0.39 to 0.49 LSB at ff_hot | ss_cold, ff_hot | CI | reported |
| sampling_skew, 3 mismatch samples | 20 ps | 10.7 to 14.1 ps | ss_cold | CI | met |
| power, calibration idle | 10 mW | 9.57 mW | tt | CI (5a300e9) | met |
| startup: main-clock cycles | 4 | 0, 1, 0 in the start-up deck of the whole converter | tt, ss_cold, ff_hot | CI (5a300e9) | met |
| sndr: model, 390 MHz tone, 3 mismatch samples | 22 dB | 25.35 to 25.47, 24.92 to 25.03, 25.48 to 25.65 dB | tt, ss_cold, ff_hot | CI (5451025) | met |
| sndr_typical (stretch) | 24.5 dB | 25.35 to 25.47 dB | tt | CI (5451025) | met |
| model_inl_agreement: model against the transistor ramp | 0.2 LSB | 0.13, 0.10, 0.15 LSB | tt, ss_cold, ff_hot | CI (5451025) | met |
| calibration_errors, calibration_step, calibration_reset | 0, 1 step, 0 | 0, 0, 0; 0, 0, 0 over 12 parameter files | Icarus | CI (5a300e9); make calibration on the committed parameters | met |
| logic_setup_slack, logic_hold_slack, logic_route_violations | 0 ns, 0 ns, 0 | 0.64 ns, 0.116 ns, 0 | slow and fast Liberty | CI (5a300e9) | met |

The SNDR budget with the transistors' skew and sampling instants is in doc/datasheet.rst.

The nominal pre-trim errors are within 0.27 LSB at every corner, and both edges share a corner factor g of 0.98 (doc/pretrim.rst). No comparator ended at a rail code.

The VTC converts both edges through NMOS input devices, on two conversion nodes per side that run on complementary sub-clock phases. Two forms were compared on one slice at tt, ss_cold and ff_hot (doc/vtc_candidates.rst): one input device shared by both nodes, and one device per node. The shared form loses most of its gain to charge sharing between the node and the device's drain (0.11 ps/mV at tt, g of 0.83 at ss_cold), so each node has its own device. Its rising and falling comparators then sample within 3 ps of each other without mismatch at every corner, and the skew bench gives 4.6 to 6.2 ps worst slice at tt, ss_cold and ff_hot without mismatch (signoff sim of the skew bench with no samples). The two phases come from a divider with a differential slave, each through its own tree, with the devices on each phase's rising edge sized for matching. Their interval sits within 0.6 ps of one main period at every leaf and corner, with a mismatch sigma of 4.5 ps rms at ss_cold (doc/clock_phases.rst). Leaf 16 of each tree has no slice and carries a dummy of kit devices that draws the charge of a slice and its mux within 2 % per edge. The decision path meets its stale-decision band at ss_cold with the first drawing's wiring loads (0.0023 LSB against 0.05 LSB, doc/decision_path.rst), and the Pelgrom sum is 0.23 to 0.33 LSB per comparator at ss_cold, against 0.43 to 0.92 LSB for the first circuit (doc/mismatch.rst). The clock blocks, the output mux and the slice pass their block testbenches at six crossings of the supply, temperature, process and MIM ranges (doc/crossed_corners.rst).

The first drawing of the slice (layout/slice.py, `make layout`) predates the edge-split VTC. It still builds and is DRC-clean, but it cannot match the new schematic, so signoff/slice.toml fails its LVS, extraction, trim-range and fault checks, each on the pending list until the slice is drawn again. Until then the slice schematic carries the first drawing's decision-path wiring as capacitors (10 fF on each NAND output, 5 fF on each filter output, 15 fF on each tap port).

The transistor figures above come from the schematic (kit transistors and cap_cmim, plain wire-load estimates), simulated in ngspice, and the SNDR and agreement figures from the real-number model (rtl/adc_model.sv, doc/model.rst), whose parameters come from block runs on the same schematic at each corner. No converter figure comes from an extracted layout. The model follows the edge-split VTC from its own block runs, with the tap delays timed to the level at which the mutex decides a near tie (a run of the comparator alone) and the buffer's slope term at the current of the crossing. Its skew agrees with the skew bench within 7 ps, and its side instants (`make side-instants`) within 9.2 ps, but its comparators' sampling instants miss the skew bench's by up to 21, 28 and 14 ps at tt, ss_cold and ff_hot, because the transistors' instants lean towards slice 15 (doc/model.rst). The calibration logic (rtl/calibration.sv, doc/calibration.rst) sets all 30 codes in 1380 cycles at 200 MHz, and its codes equal an exhaustive search on the model at every parameter file. Rows that are not met are listed, with their reasons, in signoff/pending, which CI prints.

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

The benches' run lists follow the specification's rows. The linearity bench at the 1 GHz main clock, where only missing codes are judged, takes a ramp of 0.5 LSB a sub-clock period in two segments and neither the array thresholds nor the model, and at 800 MHz the model's block runs go beside the SAR. On the coarser ramp a code narrower than half an LSB on one edge can go unseen and then counts as missing, so the coarser ramp can fail a code but never pass one. The CPU minutes below are the largest CPU time that `ps` showed for each ngspice, vvp and Python process of a run, summed over the run's processes, sampled every 30 seconds in the CI rehearsal of 5451025 (22 December, clean clone, empty HOME, machine otherwise idle). A process that ended between samples loses up to half a minute. The wall minutes run from the first to the last sample of a run.

| Bench | Runs in CI | CPU minutes of each run | Wall minutes of each run |
|---|---|---|---|
| linearity | tt, ss_cold, ff_hot, tt at 1 GHz | 70 to 81 at 800 MHz, 20 at 1 GHz | 39 to 45 at 800 MHz, 26 at 1 GHz |
| tone | tt, ss_cold, ff_hot | 33 to 39 | 19 to 22 |
| trim | ss_cold and ff_hot, 3 samples each | 10 to 14 | 21 to 27 |
| skew | ss_cold, 3 samples | 13 to 14 | 26 to 27 |
| model | tt, ss_cold, ff_hot, 3 samples each | 8 to 11 | 7 to 11 |
| startup | tt, ss_cold, ff_hot | 4 to 5 | 5 to 6 |
| power | tt | 3 | 3 |
| planted faults | startup at three corners under the divider fault, model at nine runs under the tap fault, calibration under its fault | 19 for the three start-up runs, 68 for the nine model runs | 22 in all |

In that rehearsal the whole of `bash .ci/run` took 6309 s (105 minutes): about 7 minutes of build and pytest, 4753 s (79 minutes) for the spec stage of signoff/adc.toml with all 18 rows met, 1320 s (22 minutes) for its planted faults, all three caught, so that signoff/adc.toml ended SIGNOFF PASS, and under a minute for signoff/slice.toml. The rehearsal of 5a300e9 took 5926 s, with 4402 s for the spec stage. Each model parameter set now makes a comparator-alone near-tie run, and the model runs went from 5 to 7 CPU minutes to 8 to 11, in the spec stage and in the tap fault's nine runs. The benches used about 670 core-minutes, 580 of them in the spec stage, so on eight cores that stage cannot take much less than 73 minutes, and the three 800 MHz ramps (12 ngspice runs of about 18 CPU minutes) are over a third of it. A whole-converter run spends about 0.2 s of CPU a time point, 85 % of it in the transistor models' evaluation; a 10 ns ramp run at tt took 2859 Newton iterations on 697 time points, and with vntol at 1e-4 instead of 1e-6 it took 4 % fewer iterations and 5 % less time, too little to repeat the time-step comparison for, so the setting stays. The 65 minutes set for the edge-split converter's CI and the 30-minute aim are on the pending list (ci_time).
