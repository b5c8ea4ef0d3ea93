# modedge: 4-bit, 800 MS/s time-based flash ADC on IHP SG13G2

modedge is the ADC of the receive path of a short-reach optical link. Fifteen slices sample the differential input on both edges of a 400 MHz sub-clock, so the converter delivers 800 MS/s from a clock tree that runs at half rate. Each slice converts its input to time in a pseudo-differential VTC (clocked pull-down for the rising edge, clocked pull-up for the falling edge, and an auxiliary clocked inverter that bounds the conversion time), and two time comparators decide which side arrived first. A fixed cap_cmim imbalance on each comparator's inputs places its threshold, and a 5-bit binary-weighted cap_cmim bank trims it. A divide-by-2 flip-flop feeds two fan-out-of-2 inverter trees, and a 2:1 mux with a retiming latch per slice outputs the 15-bit thermometer code on the main clock.

```
 vinp,vinn ──┬──────────┬─── ... ──┐           clk 800 MHz
          ┌──┴───┐   ┌──┴───┐   ┌──┴────┐   ┌────┴─────┐
          │slice1│   │slice2│   │slice15│   │ divider  │─► clk_sub ─► FO2 tree ─► slices, mux selects
          │VTC R F│  │      │   │       │   └──────────┘   clk_main ─► FO2 tree ─► retiming latches
          └┬──┬──┘   └──────┘   └───────┘
  threshold caps   q_rise, q_fall ─► output mux + retiming ─► d_k
```

Full scale is 0.6 Vpp differential at 0.6 V common mode (one LSB is 37.5 mV), from a 1.2 V supply (1.14 to 1.26 V) over -40 to 85 C. Bit d_k is 1 when vinp - vinn exceeds (k - 8) x 37.5 mV, and the code is the count of ones.

## Results

Figures from the CI rehearsal of 21 December on commit 1ab8317, a clean clone of this project run with `bash .ci/run` with an empty HOME (schematic of the converter, ngspice at 20 ps and reltol 1e-3, fixed seeds). The slice schematic no longer carries its wire allowance, which went when the slice was drawn. doc/datasheet.rst gives the same figures with the SNDR budget and the main curves.

| Row (specification) | Limit | Figure | Corners | Status |
|---|---|---|---|---|
| conversion_typical: wrong codes, 390 MHz and 210 MHz tones | 0 | 0 | tt | met |
| conversion: wrong codes, same tones | 0 | 0, 0, 0 | tt, ss_cold, ff_hot | met |
| ramp_codes: codes seen on the ramp | 16 | 16 | tt | met on the schematic |
| dnl: worst edge | 0.5 LSB | 0.25 LSB | tt | met on the schematic |
| missing_codes | 0 | 0, 0, 0 | tt, ss_cold, ff_hot | met |
| inl: worst edge | 0.75 LSB | 0.33, 0.39, 0.46 LSB | tt, ss_cold, ff_hot | met |
| fast_missing_codes (stretch), 1 GHz clock | 0 | 0 (INL 0.33 LSB) | tt | met |
| residual_threshold after trim, 3 mismatch samples | 0.25 LSB | 0.12 to 0.16 LSB, 0.084 to 0.12 LSB | ss_cold, ff_hot | met |
| pretrim_sigma (stretch), 3 mismatch samples | reported | 0.58 to 0.89 LSB, 0.88 to 1.06 LSB | ss_cold, ff_hot | reported |
| sampling_skew, 3 mismatch samples | 20 ps | 114 to 131 ps | ss_cold | not met after three VTC attempts, pending |
| power, calibration idle | 10 mW | 6.28 mW | tt | met |
| startup: main-clock cycles | 4 | 0, 1, 0 | tt, ss_cold, ff_hot | met |
| slice_trim_range, drawn slice (extracted) | 0 decisions | 0, 0, 0 | tt, ss_cold, ff_hot | met (signoff run signoff/slice.toml, fourth drawing) |
| sndr: model, 390 MHz tone, 3 mismatch samples | 22 dB | 24.79 to 25.17, 24.11 to 24.60, 25.37 to 25.64 dB | tt, ss_cold, ff_hot | met on the model, which understates the outer slices' skew (see below) |
| sndr_typical (stretch) | 24.5 dB | 24.79 to 25.17 dB | tt | met on the model |
| model_inl_agreement: model against the transistor ramp | 0.2 LSB | 0.18, 0.40, 0.46 LSB | tt, ss_cold, ff_hot | not met, pending |
| calibration_errors, calibration_step, calibration_reset | 0, 1 step, 0 | 0, 0, 0 over 12 parameter files | Icarus | met |
| logic_setup_slack, logic_hold_slack, logic_route_violations | 0 ns, 0 ns, 0 | 0.64 ns, 0.116 ns, 0 | slow and fast Liberty, 5% derate | met |

The worst pre-trim error in those samples is 3.0 LSB (ss_cold, third sample), and no comparator ended at a rail code. The nominal pre-trim errors and the factor g at three corners are in doc/pretrim.rst.

The linearity bench also bisects the slice-array thresholds at the same trims. The ramp's transitions lay up to 0.32 LSB (tt), 0.43 LSB (ss_cold) and 0.42 LSB (ff_hot) from them. In an earlier rehearsal with the wire allowance they lay 0.27, 0.45 and 0.38 LSB away, compressed towards zero on the rising edge at every corner, by up to 5% of the threshold at the outer slices, and spread outwards on the falling edge at ss_cold by up to 6%. The whole converter shares one input node and one 25 ohm source among fifteen slices, where the array gives each slice its own, so VTC kickback is the first suspect. The model comparison will have to carry this difference.

One slice is drawn (layout/slice.py, `make layout`): every transistor and MIM is a kit PCell made by KLayout, placed and wired by gdstk, with the P and N halves mirrored about the clock spine and the inputs on the outer edges. signoff/slice.toml judges it alone. The drawing is DRC-clean, matches the schematic in LVS, and its swapped-input fault is caught. The extracted netlist meets the trim range at tt, ss_cold and ff_hot (signoff run signoff/slice.toml, SIGNOFF PASS), with each comparator's hold latch open two inverter delays past its clock edge and the drawn slice's own taps, sized on its extraction in the middle of the three corners (flashadc/tables/threshold_taps_drawn.csv, `make taps-drawn`). In the converter the drawn slice still fails at ss_cold, where its trim bank is not binary around the middle code and its metastability filter passes a near-threshold decision after the latch has shut (doc/failures.rst). Until both are mended, the converter benches simulate the slice schematic with taps sized on it (flashadc/tables/threshold_taps.csv, `make taps`).

![Slice layout](doc/slice_layout.png)

The VTC was not changed. Two families of replacement VTC, pulse-gated input windows and matched conversion windows, were compared on one slice at tt, ss_cold and ff_hot, and none kept the skew within 10 ps at every corner together with the falling comparators' factor g and the gain floor (doc/vtc_candidates.rst, with the three recorded attempts in doc/failures.rst). The Pelgrom sum over the slice (doc/mismatch.rst) puts the pre-trim mismatch at 0.42 to 0.92 LSB per comparator, led by the minimum auxiliary inverters and the comparators' input inverters, which agrees with the trim bench's samples. The clock blocks, the output mux and the slice were run at six crossings of the supply, temperature, process and MIM ranges (doc/crossed_corners.rst), and the slice misses its trim range at one of them.

The transistor figures above come from the schematic (kit transistors and cap_cmim, plain wire-load estimates), simulated in ngspice, and the SNDR and agreement figures from the real-number model (rtl/adc_model.sv, doc/model.rst), whose parameters come from block runs on the same schematic at each corner. No converter figure comes from an extracted layout yet. The model's SNDR meets 22 dB, but its falling comparators sample 60 to 85 ps later than the transistors' at the outer slices, so it carries only part of the sampling_skew miss. The budget with the transistors' skew at ss_cold gives 19.7 to 20.8 dB (doc/datasheet.rst), and that is the figure to design against. The calibration logic (rtl/calibration.sv, doc/calibration.rst) sets all 30 codes in 1380 cycles at 200 MHz, and its codes equal an exhaustive search on the model at every parameter file. Rows that are not met are listed, with their reasons, in signoff/pending, which CI prints.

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
| flashadc/ | measurements, searches, bench runner and its search controller, sizing and tap tables, single-slice candidate runs, Pelgrom sum, crossed corners (pytest in tests/) |
| layout/ | the slice's layout script (gdstk, with the kit's PCells through KLayout) |
| rtl/ | the real-number model (adc_model.sv) with its per-corner parameter files (rtl/params, generated by `make model-params`), and the calibration logic (calibration.sv) |
| tb/ | the calibration testbench around the model and the calibration reset test, in Icarus |
| flow/ | the OpenROAD flow script for the calibration logic, with its configuration, constraints and hooks |
| signoff/ | adc.toml (the converter), slice.toml (the drawn slice), the locked limits and the pending list |
| doc/ | datasheet, design review, failure notes, model and calibration notes, time-step, pre-trim, VTC candidate, mismatch and crossed-corner notes, and the datasheet's plots (generated by `python3 -m flashadc.figures` from a CI run folder) |

## Tools

The project needs ngspice 45 with the kit's OSDI models, the IHP SG13G2 kit under PDK_ROOT, KLayout (for the kit's PCells), Icarus Verilog 13 (the model and the calibration testbenches), Yosys with read_slang and OpenROAD with the OpenROAD flow scripts under FLOW_HOME (the calibration logic's flow), Python 3 with numpy, pytest and gdstk (matplotlib only for the datasheet's plots), and `signoff`, the sign-off command installed on these machines. signoff runs every bench at its corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

## Use

On a fresh machine with the kit and the tools above, two commands do the set-up and run:

```
python3 -m pip install numpy pytest gdstk && make tone CORNER=tt   # main job: the whole converter on a 390 MHz and a 210 MHz tone at tt, printing its codes
bash .ci/run                                                 # tests: installs what it uses, runs pytest, signoff and prints signoff/pending
```

`make check` is the test command (pytest, then `signoff run` on signoff/adc.toml and signoff/slice.toml, then the pending list). Other targets: `make tables` (gm/ID and delay tables), `make taps` (fixed threshold imbalance of the top level), `make taps-drawn` (the drawn slice's, on its extraction), `make netlist` (top level), `make timestep` (time-step comparison, doc/timestep.rst), `make pretrim` (pre-trim errors at three corners), `make candidates CELLS=folder CORNER=name` (one slice's thresholds, sampling instants, skew and gain with the cell files of a folder in place of the project's), `make pelgrom CORNER=name` (mismatch sum, doc/mismatch.rst), `make crossed` (block testbenches at crossed corners, doc/crossed_corners.rst), `make model CORNER=name` (the model's block runs, trim and 390 MHz tone), `make model-params` (the committed parameter files), `make calibration` (the calibration testbench and reset test) and `make flow` (the calibration logic through OpenROAD).

The trim, skew, tone and linearity benches search trim codes and thresholds through a bench-side controller (flashadc/controller.py). It drives an interactive ngspice over a pipe, halts the array run between sub-clock periods and sets each trim bit's source and each slice's input source for the next step, so that a whole search pays its start-up once. The trim bench is one such run per sample. `python3 -m flashadc.controller_check` compares the controller's codes and thresholds with fresh runs of the array.

## CI time

The CI rehearsal of 21 December on commit 1ab8317 (`bash .ci/run` on a clean clone with an empty HOME, eight cores, every part built) took 36 minutes (2150 s): 0.9 of pytest, 27 in the converter's spec check, 7 in its three planted-fault checks and under a minute for the drawn slice's configuration. It ended SIGNOFF OPEN on the converter, with every failure on the pending list, and SIGNOFF PASS on the drawn slice. The rehearsal on commit 2a89b00, with the tap table of the earlier search, took 42 minutes, and the one on a669a2a 45. The one before that, on commit 07d3183, took 73 minutes (58 in the spec check), when the calibration testbench's model integrated every edge even at a static input, and ended SIGNOFF FAIL on the model fault (doc/failures.rst). That clone had no shared folder beside it, so its lock check was not applicable.

| Bench | Runs in CI | Wall minutes of each run in the rehearsal | Priced core-minutes each |
|---|---|---|---|
| linearity | tt, ss_cold, ff_hot, tt at 1 GHz | 23 to 26 | about 33, plus about 3 for the model's block runs |
| trim | ss_cold and ff_hot, 3 samples each | 12 to 13 | about 5 (one controlled run) |
| skew | ss_cold, 3 samples | 6 to 12 | about 5 (one controlled run) |
| tone | tt, ss_cold, ff_hot | 6 to 7 | about 11 |
| model | tt, ss_cold, ff_hot, 3 samples each, and again under its planted fault | 1 to 2 | about 3 (block runs on two cores, Icarus, FFT) |
| calibration | once, and again under its planted fault | under 1 | about 1 (12 parameter files in Icarus) |
| flow | once | 3 | about 8 (OpenROAD on four cores for 2 minutes) |
| startup | tt, ss_cold, ff_hot, and again under the divider fault | not read | about 3.5 |
| power | tt | not read | about 1.2 |
| slice (drawn) | tt, ss_cold, ff_hot | under 0.5 | under 0.5 |

The wall minutes are read from the times of each run's command files in the run folder of the rehearsal on a669a2a (on 1ab8317 the four ramps took 18 to 20 minutes), on a machine loaded by the other benches; the deck benches keep no such files, so theirs were not read. The core-minutes are priced from each bench's run list at the rates of single runs on an unloaded machine, so they are estimates, not measurements. signoff runs the benches side by side, and the four whole-converter ramps are the longest single runs.
