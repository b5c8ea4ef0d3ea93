"""Time-step and reltol comparison of slice thresholds at ss_cold (make timestep)."""
import argparse
import math
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from flashadc import spice, taps
from flashadc.array import PHASES, phase_clocks
from flashadc.bench import CLOCK_EDGE, COMMON_MODE, INPUT_RESISTANCE, SAMPLE_LEAD, crossings, spice_continued, trim_nodes
from flashadc.measure import LSB, THRESHOLDS
from flashadc.search import bisect_thresholds

CORNER = "ss_cold"
SLICES = (15,)  # outer threshold, the hardest case
EDGES = ("rise", "fall")
TRIM_CODE = 16
TOLERANCE_LSB = 0.02
# At ss_cold with the trims at 16, the falling threshold of slice 15 lies more than 3 LSB above
# its nominal level, so the bracket is wide and costs two more bisection steps.
BRACKET = 8 * LSB  # V, each side of the nominal threshold
WIDTH = 0.005 * LSB  # V
PARALLEL_RUNS = 2

# SUB-CLOCK TIMING
CLOCK_DELAY = 0.3e-9  # s, middle of the first rising edge of the clk_r source
STOP_AFTER_READ = 0.2e-9  # s, past the leaf edge two inverters behind the source
DECISIONS_BEFORE_READ = 2  # of each edge kind


@dataclass(frozen=True)
class Setting:
    step: float  # s
    reltol: float

    def __post_init__(self):
        for name in ("step", "reltol"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise ValueError(f"{name} must be a positive number, is {value!r}")

    @property
    def key(self):
        """Larger is coarser: the step first, then reltol."""
        return (self.step, self.reltol)

    @property
    def label(self):
        return f"step{self.step * 1e12:g}p_reltol{self.reltol:.0e}".replace("e-0", "e").replace("e-", "e")

    @property
    def text(self):
        return f"{self.step * 1e12:g} ps, {self.reltol:.0e}"


SETTINGS = tuple(Setting(step, reltol) for step in (20e-12, 5e-12, 1e-12) for reltol in (1e-3, 1e-4))


def comparators(slices=SLICES):
    return [f"slice{k}_{edge}" for edge in EDGES for k in slices]


# CHOICE
def _figures(setting, figures):
    if not isinstance(figures, dict) or not figures:
        raise ValueError(f"{setting.label}: no thresholds")
    checked = {}
    for name, value in figures.items():
        if not isinstance(name, str):
            raise ValueError(f"{setting.label}: comparator name {name!r} is not a string")
        if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{setting.label}: threshold of {name} is {value!r}, not a number")
        if not math.isfinite(float(value)):
            raise ValueError(f"{setting.label}: threshold of {name} is not finite")
        checked[name] = float(value)
    return checked


def differences(rows):
    """Each setting's thresholds less those of the finest setting, in LSB."""
    table = {}
    for row in rows:
        try:
            setting, figures = row
        except (TypeError, ValueError) as error:
            raise ValueError(f"row {row!r} is not a (setting, thresholds) pair") from error
        if not isinstance(setting, Setting):
            raise ValueError(f"{setting!r} is not a setting")
        if setting in table:
            raise ValueError(f"{setting.label} appears twice")
        table[setting] = _figures(setting, figures)
    if len(table) < 2:
        raise ValueError("the finest setting and at least one coarser one are needed")

    finest = min(table, key=lambda setting: setting.key)
    names = set(table[finest])
    for setting, figures in table.items():
        if set(figures) != names:
            raise ValueError(f"{setting.label} has thresholds for {sorted(figures)}, "
                             f"the finest setting for {sorted(names)}")
    return finest, {setting: {name: (figures[name] - table[finest][name]) / LSB for name in sorted(names)}
                    for setting, figures in table.items()}


def choose(rows, tolerance=TOLERANCE_LSB):
    """The coarsest setting whose every threshold lies within tolerance (LSB) of the finest setting."""
    finest, offsets = differences(rows)
    # The finest setting is the reference and is never chosen on its own; if no coarser setting
    # agrees with it, the series has not converged and the comparison fails.
    within = [setting for setting, row in offsets.items()
              if setting != finest and all(abs(value) <= tolerance for value in row.values())]
    if not within:
        raise ValueError(f"no setting lies within {tolerance} LSB of {finest.text}")
    return max(within, key=lambda setting: setting.key), offsets


# DECKS
def read_edge(period, edge):
    """Time of the source edge before which the decision of that edge kind is read."""
    return CLOCK_DELAY + (DECISIONS_BEFORE_READ + (0.5 if edge == "fall" else 0.0)) * period


def deck(setup, setting, edge, levels, slices=SLICES, name="deck"):
    """One copy of each slice on its own pair of phase sources, at its own static input."""
    period = 2.0 / setup.corner.fclk  # sub-clock
    stop = read_edge(period, edge) + STOP_AFTER_READ
    tap_table = taps.load()
    trims = trim_nodes(TRIM_CODE) + trim_nodes(TRIM_CODE)
    lines = ["vdd vdd 0 {vdd}"]
    for k, level in zip(slices, levels):
        rise_tap, fall_tap = tap_table[k]
        lines += phase_clocks(setup.corner, k, CLOCK_DELAY - CLOCK_EDGE / 2)
        lines += [f"vp{k} inp_source_{k} 0 {COMMON_MODE + level / 2:.7f}",
                  f"vn{k} inn_source_{k} 0 {COMMON_MODE - level / 2:.7f}",
                  f"rp{k} inp_source_{k} inp_{k} {INPUT_RESISTANCE}",
                  f"rn{k} inn_source_{k} inn_{k} {INPUT_RESISTANCE}",
                  spice_continued(f"xs{k} inp_{k} inn_{k} clk_r_{k} clk_f_{k}",
                                  trims + [f"trp_{k} trn_{k} tfp_{k} tfn_{k} q_rise_{k} q_fall_{k}"], "vdd 0 slice"),
                  f"xt{k} trp_{k} trn_{k} tfp_{k} tfn_{k} 0 threshold_caps rise={rise_tap:.2f} fall={fall_tap:.2f}"]
    saved = [f"v(clk_{PHASES[edge]}_{k}) v(q_{edge}_{k})" for k in slices]
    lines += [f".options method=gear reltol={setting.reltol:g}",
              f".tran {setting.step * 1e12:g}p {stop:.4e}",
              ".control", "run", spice_continued(f"wrdata {name}_decisions.txt", saved, ""), ".endc"]
    return "\n".join(lines)


def read_decisions(setup, name, edge, slices=SLICES):
    """Each copy's decision, read just before the last rising edge of its own leaf."""
    time_points, waves = spice.read_table(setup.folder / f"{name}_decisions.txt", 2 * len(slices))
    half = setup.corner.half
    decisions = []
    for index, k in enumerate(slices):
        clock, output = waves[:, 2 * index], waves[:, 2 * index + 1]
        edges = crossings(time_points, clock, half, rising=True)
        if edges.size < DECISIONS_BEFORE_READ + 1:
            raise spice.SimulationError(f"{name}: slice {k} saw {edges.size} {edge} edges, "
                                        f"{DECISIONS_BEFORE_READ + 1} are needed")
        decisions.append(int(np.interp(edges[-1] - SAMPLE_LEAD, time_points, output) > half))
    return decisions


# RUNS
def thresholds(setup, setting, slices=SLICES):
    """Bisected thresholds (V) of every comparator at one setting, one run per edge, both edges in parallel."""
    count = len(slices)
    state = {"call": 0}

    def run_edge(edge, levels, call):
        name = f"ts_{setting.label}_{edge}_{call}"
        spice.run(setup, name, deck(setup, setting, edge, levels, slices, name))
        return read_decisions(setup, name, edge, slices)

    def decide(levels):
        call = state["call"]
        state["call"] += 1
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            jobs = [pool.submit(run_edge, edge, levels[index * count:(index + 1) * count], call)
                    for index, edge in enumerate(EDGES)]
            return [decision for job in jobs for decision in job.result()]

    nominal = np.array([THRESHOLDS[k - 1] for k in slices] * len(EDGES))
    found = bisect_thresholds(decide, nominal - BRACKET, nominal + BRACKET, WIDTH)
    return dict(zip(comparators(slices), found.tolist())), 2 * state["call"]


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# REPORT
def show(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}", flush=True)


def table(rows, offsets, costs):
    names = list(rows[0][1])
    head = ["step", "reltol"] + [f"{name} mV" for name in names] + [f"{name} dLSB" for name in names]
    head += ["runs", "wall s", "cpu s"]
    lines = [head]
    for setting, figures in rows:
        runs, wall, cpu = costs[setting]
        lines.append([f"{setting.step * 1e12:g} ps", f"{setting.reltol:.0e}"]
                     + [f"{figures[name] * 1e3:.3f}" for name in names]
                     + [f"{offsets[setting][name]:+.4f}" for name in names]
                     + [str(runs), f"{wall:.0f}", f"{cpu:.0f}"])
    widths = [max(len(line[column]) for line in lines) for column in range(len(head))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(line, widths)) for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default="/tmp/run_timestep")
    parser.add_argument("--slices", type=int, nargs="+", default=list(SLICES), choices=range(1, 16),
                        metavar="K", help="slices to compare (default 15)")
    arguments = parser.parse_args(argv)
    slices = tuple(dict.fromkeys(arguments.slices))
    try:
        setup = spice.setup(CORNER, arguments.run_dir)
        print(f"corner {setup.corner.name}, slices {', '.join(map(str, slices))}, trims at {TRIM_CODE}", flush=True)

        rows, costs = [], {}
        for setting in SETTINGS:
            wall, cpu = time.monotonic(), child_seconds()
            figures, runs = thresholds(setup, setting, slices)
            costs[setting] = (runs, time.monotonic() - wall, child_seconds() - cpu)
            rows.append((setting, figures))
            for name, value in figures.items():
                show(f"{setting.label}.{name}_mv", value * 1e3, 6)
            show(f"{setting.label}.wall_s", costs[setting][1], 4)
            show(f"{setting.label}.cpu_s", costs[setting][2], 4)

        chosen, offsets = choose(rows)
    except (spice.SimulationError, RuntimeError, ValueError, OSError) as error:
        print(f"timestep: {error}", file=sys.stderr)
        return 1

    for setting, row in offsets.items():
        for name, value in row.items():
            show(f"{setting.label}.{name}_diff_lsb", value, 3)
    print(table(rows, offsets, costs))
    show("chosen_step_ps", chosen.step * 1e12)
    show("chosen_reltol", chosen.reltol)
    print(f"chosen setting: .tran {chosen.step * 1e12:g}p, reltol {chosen.reltol:.0e} "
          f"(within {TOLERANCE_LSB} LSB of {min(SETTINGS, key=lambda setting: setting.key).text})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
