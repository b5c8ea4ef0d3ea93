"""Single-slice comparison of VTC candidates: thresholds, sampling instants, skew, gain and input capacitance."""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from flashadc import spice
from flashadc.bench import OPTIONS, CLOCK_EDGE, CLOCK_RESISTANCE, COMMON_MODE, INPUT_RESISTANCE, SAMPLE_LEAD, crossings
from flashadc.bench import spice_continued, trim_nodes
from flashadc.measure import LSB, THRESHOLDS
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
WIRE = 8e-15  # F, leaf wire as in the array
RAMPED = "both"  # input side that carries the ramp

# LEAF DRIVER
# the two last tree levels, so that the slice sees the leaf edge of the array
LEAF = ["xa_n{k} ca_{k} clk_source_{k} 0 0 sg13_lv_nmos w=1.4u l=0.13u",
        "xa_p{k} ca_{k} clk_source_{k} vdd vdd sg13_lv_pmos w=3.0u l=0.13u",
        "xb_n{k} clkb_{k} ca_{k} 0 0 sg13_lv_nmos w=2.1u l=0.13u",
        "xb_p{k} clkb_{k} ca_{k} vdd vdd sg13_lv_pmos w=4.9u l=0.13u"]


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
        corner, period = self.setup.corner, self.period
        lines = ["vdd vdd 0 {vdd}"]
        for index, ((k, _), level) in enumerate(zip(self.copies, levels)):
            trims = trim_nodes(self.codes[index]) + trim_nodes(self.codes[index])
            rise_tap, fall_tap = self.taps[index]
            lines += [f"vclk{index} clk_raw_{index} 0 pulse(0 {{vdd}} {CLOCK_DELAY:.4e} {CLOCK_EDGE:.1e} "
                      f"{CLOCK_EDGE:.1e} {period / 2 - CLOCK_EDGE:.4e} {period:.4e})",
                      f"rclk{index} clk_raw_{index} clk_source_{index} {CLOCK_RESISTANCE}"]
            lines += [line.format(k=index).replace(f"clkb_{index}", f"clk_{index}") for line in LEAF]
            lines += [f"cw{index} clk_{index} 0 {WIRE:.3e}"]
            lines += sources(index, level)
            lines += [f"rp{index} inp_source_{index} inp_{index} {INPUT_RESISTANCE}",
                      f"rn{index} inn_source_{index} inn_{index} {INPUT_RESISTANCE}",
                      spice_continued(f"xs{index} inp_{index} inn_{index} clk_{index}",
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

    def decisions(self, levels, name):
        saved = []
        for index, (_, edge) in enumerate(self.copies):
            saved += [f"v(clk_{index})", f"v(q_{edge}_{index})"]
        self.run(levels, [spice_continued(f"wrdata {name}.txt", saved, "")], name)
        time, waves = spice.read_table(self.setup.folder / f"{name}.txt", 2 * len(self.copies))
        half = self.setup.corner.half
        found, edges = [], []
        for index, (_, edge) in enumerate(self.copies):
            clock, output = waves[:, 2 * index], waves[:, 2 * index + 1]
            # the leaf starts from zero, so its first crossings are start-up, not edges
            times = crossings(time, clock, half, rising=edge == "rise")
            times = times[times > self.decision_start(edge)]
            if times.size < 2:
                raise spice.SimulationError(f"{name}: copy {index} saw {times.size} {edge} edges")
            edges.append(times[0])
            found.append(int(np.interp(times[1] - SAMPLE_LEAD, time, output) > half))
        self.edges = edges
        return found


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


def input_capacitance(setup, cells):
    """Gate-drain capacitance of the input devices (xm1, xm4) to x, one VTC at its switching point (F)."""
    path = netlist(setup.folder, cells)
    header = next(line for line in Path(path).read_text().splitlines() if line.lower().startswith(".subckt vtc "))
    # clocked switches on, x held at half supply, input at the common mode
    nodes = {"in": "in", "in_other": "in", "vdd": "vdd", "vss": "0", "clk": "half", "clk_b": "half", "window_r": "vdd", "window_fb": "0"}
    call = " ".join(nodes.get(port, f"free_{port}") for port in header.split()[2:])
    names = ["cgd_n", "cgdol_n", "cgd_p", "cgdol_p"]
    body = "\n".join([
        "vdd vdd 0 {vdd}", "vhalf half 0 {vdd/2}", f"vin in 0 {COMMON_MODE}", "vx xvtc.x 0 {vdd/2}", f"xvtc {call} vtc",
        ".control", "op",
        'echo "cgd_n = $&@n.xvtc.xm1.nsg13_lv_nmos[cgd]"', 'echo "cgdol_n = $&@n.xvtc.xm1.nsg13_lv_nmos[cgdol]"',
        'echo "cgd_p = $&@n.xvtc.xm4.nsg13_lv_pmos[cgd]"', 'echo "cgdol_p = $&@n.xvtc.xm4.nsg13_lv_pmos[cgdol]"',
        ".endc"])
    values = spice.run(replace(setup, netlist=path), "input_capacitance", body, names)
    return sum(abs(values[name]) for name in names)


def characterise(setup, cells, copies, saved):
    """Taps (sized at tt, or read back), thresholds, instants and gains of one group of copies."""
    bench = Bench(setup, cells, copies)
    if saved is not None:
        if setup.corner.name == "tt":
            units = size_taps(bench)
            saved.write_text(" ".join(f"{value:.3f}" for value in units) + "\n")
        # taps sized at tt hold at every corner, as the fixed caps do
        units = [float(word) for word in saved.read_text().split()]
        bench.taps = [(value, value) for value in units]
    found = thresholds(bench)
    return found, instants(bench, found), gains(bench, found), bench.count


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
    try:
        setups = {edge: spice.setup(folder=folder / edge, corner=arguments.corner) for edge in EDGES}
        capacitance = input_capacitance(setups["rise"], arguments.cells)
        with ThreadPoolExecutor(len(EDGES)) as pool:
            jobs = {edge: pool.submit(characterise, setups[edge], arguments.cells, groups[edge],
                                      Path(arguments.cells) / f"taps_{edge}.txt" if arguments.cells else None)
                    for edge in EDGES}
            results = {edge: job.result() for edge, job in jobs.items()}
    except (spice.SimulationError, ValueError) as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 1
    copies = groups["rise"] + groups["fall"]
    found = list(results["rise"][0]) + list(results["fall"][0])
    moments = list(results["rise"][1]) + list(results["fall"][1])
    gain = list(results["rise"][2]) + list(results["fall"][2])
    print(f"{arguments.label} at {arguments.corner}, {results['rise'][3] + results['fall'][3]} runs")
    for (k, edge), level, moment, slope in zip(copies, found, moments, gain):
        print(f"slice {k:2d} {edge:4s}: threshold error {(level - THRESHOLDS[k - 1]) / LSB:+.3f} LSB, "
              f"instant {moment * 1e12:6.1f} ps, gain {slope:.3f} ps/mV")
    for (k, edge), level in zip(copies, found):
        if k != 8:
            print(f"g {edge} slice {k} = {level / THRESHOLDS[k - 1]:.3f}")
    print(f"input_to_x_ff = {capacitance * 1e15:.2f}")
    for k in SLICES:
        rise = moments[copies.index((k, "rise"))]
        fall = moments[copies.index((k, "fall"))]
        print(f"skew slice {k} = {(fall - rise) * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
