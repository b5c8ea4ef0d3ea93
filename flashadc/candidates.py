"""Single-slice comparison of VTC candidates: thresholds, sampling instants, skew, gain, g and kick charge."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from flashadc import spice
from flashadc.array import PHASES, phase_clocks
from flashadc.bench import OPTIONS, COMMON_MODE, INPUT_RESISTANCE, SAMPLE_LEAD, crossings
from flashadc.bench import spice_continued, trim_nodes
from flashadc.measure import LSB, THRESHOLDS, sampling_skew
from flashadc.pelgrom import Instance, read_cells, tokens
from flashadc.search import bisect_thresholds
from flashadc.taps import load as load_taps
from flashadc.taptable import TABLE

SLICES = (1, 8, 15)
EDGES = ("rise", "fall")
TRIM_CODE = 16
CLOCK_DELAY = 0.3e-9  # s, first source edge
DECISION_EDGE = 2  # the second edge of each kind decides, the third reads it
BRACKET = 8 * LSB  # the outer thresholds move by g at the corners
THRESHOLD_WIDTH = 0.02 * LSB
INSTANT_WINDOW = (-150e-12, 350e-12)  # s, about the leaf edge
INSTANT_WIDTH = 1e-12
SLOPE = 2 * np.pi * 390e6 * 7.55 * LSB  # V/s, the tone's peak slope
SPAN = 1.0 * LSB
GAIN_STEP = 2e-3  # V, differential
RAMPED = "both"  # input side that carries the ramp
OUTER = (1, 15)  # slices whose g and shared input node are given
SHARED_NODE = "d"  # drain of the input device that both edges share


def netlist(folder, cells):
    """Project cells, with any file of the same name in the candidate folder taking its place."""
    parts = []
    for name in spice.CELLS:
        own = Path(cells) / f"{name}.spice" if cells else None
        path = own if own and own.is_file() else spice.ROOT / "cells" / f"{name}.spice"
        if path.is_file():
            parts.append(path.read_text())
    path = Path(folder) / "cells.spice"
    path.write_text("".join(parts))
    return path


class Bench:
    """Copies of one slice, each on its own clock and input, one copy per (slice, edge)."""

    def __init__(self, setup, cells, copies, codes=None, table=TABLE):
        self.setup, self.copies = setup, copies
        # under signoff the cells come from its netlist, which may be the extracted slice alone
        self.netlist = setup.netlist if setup.under_signoff else netlist(setup.folder, cells)
        self.includes = [self.netlist]
        if ".subckt threshold_caps" not in Path(self.netlist).read_text().lower():
            # the threshold caps stay a schematic column beside the drawn slice, so the bench loads them itself
            self.includes.append(spice.ROOT / "cells" / "threshold_caps.spice")
        self.codes = codes or [TRIM_CODE] * len(copies)
        self.period = 2.0 / setup.corner.fclk
        taps = load_taps(table)
        self.taps = [taps[k] for k, _ in copies]
        self.edges = None
        self.count = 0

    def decision_start(self, edge):
        """Source edge of the deciding leaf edge, less a margin."""
        return CLOCK_DELAY + (DECISION_EDGE - 1 + (0.5 if edge == "fall" else 0.0)) * self.period - 50e-12

    def stop(self):
        return CLOCK_DELAY + (DECISION_EDGE + 0.5) * self.period + 0.3e-9

    def body(self, levels, control):
        corner = self.setup.corner
        lines = ["vdd vdd 0 {vdd}"]
        for index, ((k, _), level) in enumerate(zip(self.copies, levels)):
            trims = trim_nodes(self.codes[index]) + trim_nodes(self.codes[index])
            rise_tap, fall_tap = self.taps[index]
            lines += phase_clocks(corner, index, CLOCK_DELAY)
            lines += sources(index, level)
            lines += [f"rp{index} inp_source_{index} inp_{index} {INPUT_RESISTANCE}",
                      f"rn{index} inn_source_{index} inn_{index} {INPUT_RESISTANCE}",
                      spice_continued(f"xs{index} inp_{index} inn_{index} clk_r_{index} clk_f_{index}",
                                      trims + [f"trp_{index} trn_{index} tfp_{index} tfn_{index} "
                                               f"q_rise_{index} q_fall_{index}"], "vdd 0 slice"),
                      f"xt{index} trp_{index} trn_{index} tfp_{index} tfn_{index} 0 threshold_caps "
                      f"rise={rise_tap:.2f} fall={fall_tap:.2f}"]
        lines += [OPTIONS,
                  f".tran 20p {self.stop():.4e} uic", ".control", "run"] + control + [".endc"]
        return "\n".join(lines)

    def run(self, levels, control, name, expect=()):
        self.count += 1
        extra = "".join(f".include {path}\n" for path in self.includes[1:])
        return spice.run(replace(self.setup, netlist=self.netlist), name, extra + self.body(levels, control), expect)

    def leaf(self, index, edge):
        """The leaf node whose rising edge is this copy's own edge of that kind."""
        return f"clk_{PHASES[edge]}_{index}"

    def own_edges(self, time, clock, edge, name, index):
        """Rising edges of a leaf from just before the deciding one; two at least."""
        # the leaf starts from zero, so its first crossings are start-up, not edges
        times = crossings(time, clock, self.setup.corner.half, rising=True)
        times = times[times > self.decision_start(edge)]
        if times.size < 2:
            raise spice.SimulationError(f"{name}: copy {index} saw {times.size} {edge} edges")
        return times

    def decisions(self, levels, name):
        saved = []
        for index, (_, edge) in enumerate(self.copies):
            saved += [f"v({self.leaf(index, edge)})", f"v(q_{edge}_{index})"]
        self.run(levels, [spice_continued(f"wrdata {name}.txt", saved, "")], name)
        time, waves = spice.read_table(self.setup.folder / f"{name}.txt", 2 * len(self.copies))
        half = self.setup.corner.half
        found, edges = [], []
        for index, (_, edge) in enumerate(self.copies):
            clock, output = waves[:, 2 * index], waves[:, 2 * index + 1]
            times = self.own_edges(time, clock, edge, name, index)
            edges.append(times[0])
            found.append(int(np.interp(times[1] - SAMPLE_LEAD, time, output) > half))
        self.edges = edges
        return found

    def conversions(self, levels, name, shared):
        """Kick charge (C) into each input over the conversion after the deciding edge, net and at its
        peak, by (side, "net" or "peak"); with shared, the voltage of each VTC's shared input node at
        that edge (V) by side. One entry of each per copy."""
        flat = spice.slice_is_flat(self.netlist)
        saved = []
        for index, (_, edge) in enumerate(self.copies):
            other = "fall" if edge == "rise" else "rise"
            saved += [f"v({self.leaf(index, edge)})", f"v({self.leaf(index, other)})"]
            saved += [f"v(in{side}{where}_{index})" for side in ("p", "n") for where in ("_source", "")]
            if shared:
                saved += [f"v({spice.inner_node(f'xs{index}', (f'xvtc_{side}', SHARED_NODE), flat)})"
                          for side in ("p", "n")]
        self.run(levels, [spice_continued(f"wrdata {name}.txt", saved, "")], name)
        width = 8 if shared else 6
        time, waves = spice.read_table(self.setup.folder / f"{name}.txt", width * len(self.copies))
        half = self.setup.corner.half
        kicks, nodes = [], []
        for index, (_, edge) in enumerate(self.copies):
            columns = waves[:, width * index:width * (index + 1)]
            start = self.own_edges(time, columns[:, 0], edge, name, index)[0]
            ends = crossings(time, columns[:, 1], half, rising=True)
            ends = ends[ends > start]
            if ends.size == 0:
                raise spice.SimulationError(f"{name}: copy {index} has no edge of the other leaf after its own")
            kicks.append({(side, kind): measure(time, columns[:, 2 + 2 * number], columns[:, 3 + 2 * number],
                                                start, ends[0])
                          for number, side in enumerate(("p", "n"))
                          for kind, measure in (("net", kick_charge), ("peak", peak_charge))})
            if shared:
                nodes.append({side: level_at(time, columns[:, 6 + number], start)
                              for number, side in enumerate(("p", "n"))})
        return kicks, nodes


def sources(index, level):
    if isinstance(level, (int, float, np.floating)):
        return [f"vp{index} inp_source_{index} 0 {COMMON_MODE + level / 2:.7f}",
                f"vn{index} inn_source_{index} 0 {COMMON_MODE - level / 2:.7f}"]
    lines = []
    threshold = level[0][1] + SPAN
    for side, sign in (("p", 1), ("n", -1)):
        if RAMPED in ("p", "n") and side != RAMPED:
            lines.append(f"v{side}{index} in{side}_source_{index} 0 {COMMON_MODE + sign * threshold / 2:.7f}")
            continue
        scale = 2.0 if RAMPED in ("p", "n") else 1.0
        points = [f"{time:.6e} {COMMON_MODE + sign * (threshold + scale * (value - threshold)) / 2:.7f}"
                  for time, value in level]
        lines.append(spice_continued(f"v{side}{index} in{side}_source_{index} 0 pwl(", points, ")"))
    return lines


def ramp(edge_time, threshold, offset):
    """A ramp of the tone's slope crossing the threshold offset seconds after the deciding edge."""
    half = SPAN / SLOPE
    crossing = edge_time + offset
    return [(0.0, threshold - SPAN), (crossing - half, threshold - SPAN), (crossing + half, threshold + SPAN)]


# MEASUREMENTS
def arrivals(bench, levels, name):
    """req_p minus req_n at each copy's own mutex, second decision (ps)."""
    half = bench.setup.corner.half
    control = []
    for index, (_, edge) in enumerate(bench.copies):
        comparator = f"xs{index}.xcomp_{edge}"
        # timed from just before the deciding edge, past any request pulse of the start from zero
        start = bench.decision_start(edge)
        control += [f"meas tran a{index} when v({comparator}.req_p)={half} rise=1 td={start:.4e}",
                    f"meas tran b{index} when v({comparator}.req_n)={half} rise=1 td={start:.4e}",
                    f"let d{index} = (a{index} - b{index}) * 1e12", f'echo "delta_{index} = $&d{index}"']
    values = bench.run(levels, control, name, [f"delta_{index}" for index in range(len(bench.copies))])
    return np.array([values[f"delta_{index}"] for index in range(len(bench.copies))])


def size_taps(bench, rounds=6, tolerance=0.3):
    """Secant search of each copy's own tap, so that both requests meet at V_k (ps tolerance)."""
    levels = [THRESHOLDS[k - 1] for k, _ in bench.copies]
    side = [0 if edge == "rise" else 1 for _, edge in bench.copies]
    units = np.array([bench.taps[index][side[index]] for index in range(len(bench.copies))])
    history = []
    for step in range(rounds):
        for index in range(len(bench.copies)):
            pair = list(bench.taps[index])
            pair[side[index]] = float(units[index])
            bench.taps[index] = tuple(pair)
        residual = arrivals(bench, levels, f"taps_{step}")
        history.append((units.copy(), residual))
        if np.max(np.abs(residual)) < tolerance:
            return units
        if len(history) == 1:
            units = units - residual / 1.9
            continue
        (old_units, old_residual), _ = history[-2], None
        slope = (residual - old_residual) / np.where(np.abs(units - old_units) > 1e-6, units - old_units, np.nan)
        slope = np.where(np.isfinite(slope) & (slope > 0), slope, 1.9)
        units = units - residual / slope
    raise spice.SimulationError(f"tap search left {np.max(np.abs(residual)):.2f} ps after {rounds} rounds")


def thresholds(bench):
    state = {"step": 0}

    def decide(levels):
        state["step"] += 1
        return bench.decisions(levels, f"threshold_{state['step']}")

    nominal = np.array([THRESHOLDS[k - 1] for k, _ in bench.copies])
    return bisect_thresholds(decide, nominal - BRACKET, nominal + BRACKET, THRESHOLD_WIDTH)


def instants(bench, found):
    state = {"step": 0}
    bench.decisions(list(found), "edges")
    edges = list(bench.edges)

    def decide(offsets):
        state["step"] += 1
        levels = [ramp(edge, level, offset) for edge, level, offset in zip(edges, found, offsets)]
        return [1 - read for read in bench.decisions(levels, f"instant_{state['step']}")]

    count = len(bench.copies)
    return bisect_thresholds(decide, np.full(count, INSTANT_WINDOW[0]), np.full(count, INSTANT_WINDOW[1]),
                             INSTANT_WIDTH)


def gains(bench, found):
    """Request arrival difference at the mutex against the input (ps/mV)."""
    up = arrivals(bench, [level + GAIN_STEP / 2 for level in found], "gain_up")
    down = arrivals(bench, [level - GAIN_STEP / 2 for level in found], "gain_down")
    return list(np.abs(up - down) / (GAIN_STEP * 1e3))


def kick_charge(time, source, node, start, stop, resistance=INPUT_RESISTANCE):
    """Charge (C) that flows from the source through its resistor into the node between start and stop."""
    return running_charge(time, source, node, start, stop, resistance)[-1]


def peak_charge(time, source, node, start, stop, resistance=INPUT_RESISTANCE):
    """The running charge of largest size inside the window (C, signed)."""
    charge = running_charge(time, source, node, start, stop, resistance)
    return charge[np.argmax(np.abs(charge))]


def running_charge(time, source, node, start, stop, resistance=INPUT_RESISTANCE):
    time, source, node = (np.asarray(values, dtype=float) for values in (time, source, node))
    if time.ndim != 1 or time.size < 2 or source.shape != time.shape or node.shape != time.shape:
        raise spice.SimulationError("kick charge needs a time, a source and a node record of one length")
    if not np.all(np.isfinite(source)) or not np.all(np.isfinite(node)) or np.any(np.diff(time) <= 0):
        raise spice.SimulationError("kick charge record is garbled")
    if not time[0] <= start < stop <= time[-1]:
        raise spice.SimulationError(f"window {start:.4e} to {stop:.4e} s lies outside the record")
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    current = (np.interp(moments, time, source) - np.interp(moments, time, node)) / resistance
    return np.concatenate([[0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(moments))])


def level_at(time, wave, moment):
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.size < 2 or wave.shape != time.shape or not time[0] <= moment <= time[-1]:
        raise spice.SimulationError(f"record does not cover {moment:.4e} s")
    return float(np.interp(moment, time, wave))


def has_node(text, cell, node):
    """True when the subcircuit names the node among its ports or on an element."""
    cells = read_cells(text)
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell} in the cells")
    found = set(cells[cell].ports)
    for line in cells[cell].lines:
        if line[0] == "x":
            found |= set(Instance.read(line).nodes)
        elif line[0] in "crlv":
            found |= set(tokens(line)[1:3])
    return node.lower() in found


def g_factor(threshold, reference):
    """Threshold at a corner over the same threshold at tt."""
    if not np.isfinite(threshold) or not np.isfinite(reference):
        raise ValueError(f"threshold {threshold!r} or reference {reference!r} is not a number")
    if abs(reference) < LSB:
        raise ValueError(f"reference threshold {reference * 1e3:.1f} mV is too near zero for a ratio")
    return threshold / reference


def reference_file(cells, label):
    """Where the thresholds at tt are kept: beside the candidate's taps, or in the tt run folder."""
    return Path(cells) / "thresholds_tt.txt" if cells else Path(f"/tmp/candidates_{label}_tt") / "thresholds_tt.txt"


def read_reference(path, copies):
    """Thresholds at tt by (slice, edge), or None when the file is absent."""
    path = Path(path)
    if not path.is_file():
        return None
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 3 or words[1] not in EDGES:
            raise ValueError(f"{path}: line {line!r} is not slice, edge and threshold")
        found[int(words[0]), words[1]] = float(words[2])
    missing = [copy for copy in copies if copy not in found]
    if missing:
        raise ValueError(f"{path} has no threshold for {missing}")
    return found


def characterise(setup, cells, copies, saved):
    """Taps (sized at tt, or read back), thresholds, instants, deciding edges, gains and the conversion
    run at V_k of one group of copies."""
    bench = Bench(setup, cells, copies)
    if saved is not None:
        if setup.corner.name == "tt":
            units = size_taps(bench)
            saved.write_text(" ".join(f"{value:.3f}" for value in units) + "\n")
        # taps sized at tt hold at every corner, as the fixed caps do
        units = [float(word) for word in saved.read_text().split()]
        bench.taps = [(value, value) for value in units]
    shared = has_node(Path(bench.netlist).read_text(), "vtc", SHARED_NODE)
    kicks, nodes = bench.conversions([THRESHOLDS[k - 1] for k, _ in copies], "conversion", shared)
    found = thresholds(bench)
    moments = instants(bench, found)
    edges = list(bench.edges)
    return found, moments, edges, gains(bench, found), kicks, nodes, bench.count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cells", default=None, help="folder of candidate cell files")
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--label", default="candidate")
    parser.add_argument("--ramped", default="both", choices=("both", "p", "n"),
                        help="input side that carries the instant ramp, the other held at its threshold level")
    arguments = parser.parse_args(argv)
    global RAMPED
    RAMPED = arguments.ramped
    folder = Path(arguments.run_dir or f"/tmp/candidates_{arguments.label}_{arguments.corner}")
    groups = {edge: [(k, edge) for k in SLICES] for edge in EDGES}
    copies = groups["rise"] + groups["fall"]
    reference = reference_file(arguments.cells, arguments.label)
    try:
        setups = {edge: spice.setup(folder=folder / edge, corner=arguments.corner) for edge in EDGES}
        with ThreadPoolExecutor(len(EDGES)) as pool:
            jobs = {edge: pool.submit(characterise, setups[edge], arguments.cells, groups[edge],
                                      Path(arguments.cells) / f"taps_{edge}.txt" if arguments.cells else None)
                    for edge in EDGES}
            results = {edge: job.result() for edge, job in jobs.items()}
        if arguments.corner == "tt":
            reference.parent.mkdir(parents=True, exist_ok=True)
            levels = list(results["rise"][0]) + list(results["fall"][0])
            reference.write_text("".join(f"{k} {edge} {level:.6e}\n" for (k, edge), level in zip(copies, levels)))
        at_tt = read_reference(reference, copies)
    except (spice.SimulationError, ValueError) as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 1

    found, moments, edges, gain, kicks, nodes = ([value for edge in EDGES for value in results[edge][column]]
                                                 for column in range(6))
    print(f"{arguments.label} at {arguments.corner}, {results['rise'][6] + results['fall'][6]} runs")
    for (k, edge), level, moment, slope in zip(copies, found, moments, gain):
        print(f"slice {k:2d} {edge:4s}: threshold error {(level - THRESHOLDS[k - 1]) / LSB:+.3f} LSB, "
              f"instant {moment * 1e12:6.1f} ps, gain {slope:.3f} ps/mV")

    # skew from absolute instants, each falling edge one main period after its rising edge
    rise = [edges[copies.index((k, "rise"))] + moments[copies.index((k, "rise"))] for k in SLICES]
    fall = [edges[copies.index((k, "fall"))] + moments[copies.index((k, "fall"))] for k in SLICES]
    skew = sampling_skew(rise, fall, 1.0 / spice.CORNERS[arguments.corner].fclk)
    for k, value in zip(SLICES, skew.skews):
        print(f"skew slice {k} = {value * 1e12:.1f} ps")

    if at_tt is None:
        print(f"g: no thresholds at tt in {reference}")
    else:
        for (k, edge), level in zip(copies, found):
            if k in OUTER:
                print(f"g {edge} slice {k} = {g_factor(level, at_tt[k, edge]):.3f}")

    # the net charge is what the conversion leaves on the input, the peak what it holds there on the way
    for (k, edge), kick in zip(copies, kicks):
        print(f"kick slice {k} {edge}: " + ", ".join(
            f"{side} {kick[side, 'net'] * 1e15:+.2f} fC (peak {kick[side, 'peak'] * 1e15:+.2f} fC)" for side in ("p", "n")))
    if not nodes:
        print(f"the vtc has no node {SHARED_NODE}")
    for (k, edge), node in zip(copies, nodes):
        if k in OUTER:
            print(f"node {SHARED_NODE} slice {k} {edge} at its edge: p {node['p']:.3f} V, n {node['n']:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
