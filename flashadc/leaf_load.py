"""Clock charge per edge of a slice with its mux against the leaf dummy, and the converter's leaf edges:
python3 -m flashadc.leaf_load."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from flashadc import bench, spice, taptable, toplevel
from flashadc.array import (CLOCK_EDGE, CLOCK_RESISTANCE, COMMON_MODE, INPUT_RESISTANCE, crossings, input_sources,
                            trim_nodes)

SLICE = 8
INPUT = 18.75e-3  # V, half an LSB above the slice's threshold
PHASES = ("r", "f", "main")
EDGES = ("rise", "fall")
PERIODS = 3  # sub-clock periods before the one whose edges are read
PARALLEL_RUNS = 2


# LOADS
def slice_load(tag):
    """One slice at code 16 with its mux, whose select is on clk_r and whose copy is on clk_f."""
    rise, fall = taptable.load()[SLICE]
    clk_r, clk_f, clk_main = (f"clk_{phase}_{tag}" for phase in PHASES)
    lines = input_sources(tag, INPUT)
    lines += [f"rp{tag} inp_source_{tag} inp_{tag} {INPUT_RESISTANCE}",
              f"rn{tag} inn_source_{tag} inn_{tag} {INPUT_RESISTANCE}",
              " ".join([f"xs_{tag} inp_{tag} inn_{tag} {clk_r} {clk_f}", *trim_nodes(16), *trim_nodes(16),
                        f"trp_{tag} trn_{tag} tfp_{tag} tfn_{tag} q_rise_{tag} q_fall_{tag} vdd 0 slice"]),
              f"xt_{tag} trp_{tag} trn_{tag} tfp_{tag} tfn_{tag} 0 threshold_caps rise={rise:.2f} fall={fall:.2f}",
              f"xmux_{tag} q_rise_{tag} q_fall_{tag} {clk_r} {clk_main} 0 0 d_{tag} vdd 0 output_mux",
              *toplevel.select_copy(tag, clk_f, vss="0")]
    return lines


def dummy_load(tag):
    return [f"xdummy_{tag} clk_r_{tag} clk_f_{tag} clk_main_{tag} vdd 0 leaf_dummy"]


LOADS = {"slice": slice_load, "dummy": dummy_load}


# DECK
def timing(corner):
    """First rising edge and period of clk_r, clk_f and clk_main; clk_f rises one main period after clk_r."""
    main = 1.0 / corner.fclk
    return {"r": (main / 4, 2 * main), "f": (main / 4 + main, 2 * main), "main": (main / 4, main)}


def clocks(corner, tag):
    """clk_r, clk_f and clk_main of one load, each from its own pulse behind 50 ohm."""
    lines = []
    for phase, (start, period) in timing(corner).items():
        name = f"{phase}_{tag}"
        lines += [f"vclk_{name} clk_source_{name} 0 pulse(0 {{vdd}} {start:.4e} {CLOCK_EDGE:.1e} {CLOCK_EDGE:.1e} "
                  f"{period / 2 - CLOCK_EDGE:.4e} {period:.4e})",
                  f"rclk_{name} clk_source_{name} clk_{name} {CLOCK_RESISTANCE}"]
    return lines


def stop_time(corner):
    return (PERIODS + 2) * 2 / corner.fclk


def windows(corner):
    """Start and end of each phase's rising and falling edge in the sub-clock period after PERIODS."""
    last = PERIODS * 2 / corner.fclk
    found = {}
    for phase, (start, period) in timing(corner).items():
        # the main clock's edge after clk_f's, so every window ends inside the same sub-clock period
        begin = last + start - CLOCK_EDGE + (period if phase == "main" else 0.0)
        found[phase, "rise"] = (begin, begin + period / 2)
        found[phase, "fall"] = (begin + period / 2, begin + period)
    return found


def body(corner, loads):
    lines = ["vdd vdd 0 {vdd}"]
    for tag, build in loads.items():
        lines += clocks(corner, tag) + build(tag)
    lines += [".options method=gear reltol=1e-4", f".tran 2p {stop_time(corner):.4e}", ".control", "run"]
    for tag in loads:
        for (phase, edge), (start, stop) in windows(corner).items():
            if stop > stop_time(corner):
                raise ValueError(f"the {phase} {edge} window ends after the run")
            # the source's branch current flows into its plus node, so the charge into the pin is its negative
            name = f"q_{tag}_{phase}_{edge}"
            lines += [f"meas tran {name}_raw integ i(vclk_{phase}_{tag}) from={start:.4e} to={stop:.4e}",
                      f"let {name}_ff = -{name}_raw/{corner.vdd}*1e15",
                      f'echo "{name}_ff = ${name}_ff"'.replace("$", "$&")]
    lines.append(".endc")
    return "\n".join(lines)


def names(loads):
    return [f"q_{tag}_{phase}_{edge}_ff" for tag in loads for phase in PHASES for edge in EDGES]


def charges(values, loads):
    """Charge per edge over the supply (fF) by (load, phase, edge); a rising edge draws positive charge."""
    found = {}
    for tag in loads:
        for phase in PHASES:
            for edge in EDGES:
                name = f"q_{tag}_{phase}_{edge}_ff"
                if name not in values:
                    raise spice.SimulationError(f"no figure {name}")
                found[tag, phase, edge] = values[name]
    return found


def run(corner_name, folder, loads=None):
    loads = loads or LOADS
    setup = spice.setup(folder=folder, corner=corner_name)
    return charges(spice.run(setup, "leaf_load", body(setup.corner, loads), names(loads)), loads)


# LEAF EDGES IN THE CONVERTER
TREES = ("sub", "sub_f", "main")
EDGE_LEAVES = (1, 14, 15, 16)  # leaf 1 is the reference; 15 and 16 share the last driver's input
EDGE_FROM = 4e-9  # s, after the divider has settled
EDGE_STOP = 7.5e-9  # s


def saved_leaves():
    return [f"v(xadc.{tree}_{leaf})" for tree in TREES for leaf in EDGE_LEAVES]


def converter_body(setup):
    """The converter benches' whole-ADC deck at code 16 with the input at the common mode, at 2 ps."""
    sources = [f"vinp vinp_source 0 {COMMON_MODE}", f"vinn vinn_source 0 {COMMON_MODE}"]
    return bench.adc_body(setup, [(16, 16)] * 15, sources, EDGE_STOP, name="leaf_edges", saved=saved_leaves(),
                          step="2p", options=".options method=gear reltol=1e-4")


def leaf_offsets(time, waves, level, start=EDGE_FROM):
    """Each saved leaf's first rising crossing of level after start, less that of leaf 1 of its tree (ps)."""
    time, waves = np.asarray(time, dtype=float), np.asarray(waves, dtype=float)
    if waves.ndim != 2 or waves.shape != (time.size, len(TREES) * len(EDGE_LEAVES)) or not np.all(np.isfinite(waves)):
        raise spice.SimulationError("leaf edge record is garbled")
    edges = {}
    for column, (tree, leaf) in enumerate((tree, leaf) for tree in TREES for leaf in EDGE_LEAVES):
        found = crossings(time, waves[:, column], level)
        found = found[found > start]
        if found.size == 0:
            raise spice.SimulationError(f"leaf {tree}_{leaf} does not rise after {start:.3e} s")
        edges[tree, leaf] = found[0]
    return {(tree, leaf): (edges[tree, leaf] - edges[tree, EDGE_LEAVES[0]]) * 1e12
            for tree in TREES for leaf in EDGE_LEAVES[1:]}


def run_edges(corner_name, folder):
    setup = spice.setup(folder=folder, corner=corner_name)
    spice.run(setup, "leaf_edges", converter_body(setup))
    time, waves = spice.read_table(setup.folder / "leaf_edges_words.txt", len(saved_leaves()))
    return leaf_offsets(time, waves, setup.corner.vdd / 2)


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock charge per edge of a slice and its mux against the leaf dummy")
    parser.add_argument("--run-dir", default="/tmp/run_leaf_load")
    parser.add_argument("--corner", nargs="+", default=list(spice.CORNERS), choices=list(spice.CORNERS))
    arguments = parser.parse_args(argv)
    try:
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            charge_runs = [pool.submit(run, name, f"{arguments.run_dir}/{name}") for name in arguments.corner]
            edge_runs = [pool.submit(run_edges, name, f"{arguments.run_dir}/{name}_edges") for name in arguments.corner]
            results = dict(zip(arguments.corner, [job.result() for job in charge_runs]))
            edges = dict(zip(arguments.corner, [job.result() for job in edge_runs]))
    except (spice.SimulationError, RuntimeError, ValueError, OSError) as error:
        print(f"leaf_load: {error}", file=sys.stderr)
        return 1

    print("charge per edge over the supply (fF), slice and mux against the leaf dummy")
    for name, found in results.items():
        for phase in PHASES:
            for edge in EDGES:
                real, dummy = found["slice", phase, edge], found["dummy", phase, edge]
                print(f"{name:8s} {phase:5s} {edge:5s} slice {real:7.2f}  dummy {dummy:7.2f}  "
                      f"difference {100 * (dummy / real - 1):+6.1f} %")

    print()
    print(f"converter leaf edges from leaf 1 of each tree (ps), leaves {', '.join(map(str, EDGE_LEAVES[1:]))}")
    for name, found in edges.items():
        print(f"{name:8s} " + "  ".join(
            f"{tree} " + " ".join(f"{found[tree, leaf]:+6.2f}" for leaf in EDGE_LEAVES[1:]) for tree in TREES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
