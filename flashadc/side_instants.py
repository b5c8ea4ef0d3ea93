"""Sampling instant of each VTC side alone, transistors against the model's equations (make side-instants).

A side's instant is the time after its own clk_r leaf edge at which a ramp of the tone's slope, on that side's
gate alone, must cross the side's static level so that the side's output edge comes when it comes at the static
level. The strong side of a slice has the higher gate: p at slice 15 and n at slice 1. Ramping the p side with a
rising differential ramp gives a rising gate, and ramping the n side a falling one, so the four cases below are
the strong and the weak side with a rising and with a falling gate.

Transistors: one run a ramped side, slices 15 and 1 each at its static level and at seven ramp offsets 30 ps apart,
the instant interpolated linearly between the offsets around it (trims at 16, no mismatch). Model: the equations
in flashadc.model on the corner's nominal parameter file, the same ramp on the same gate, the other side static.
"""
import argparse
import sys

import numpy as np

from flashadc import candidates, model, spice
from flashadc.bench import COMMON_MODE, crossings, spice_continued
from flashadc.measure import LSB, THRESHOLDS

OFFSETS = tuple(offset * 1e-12 for offset in range(20, 201, 30))  # s, ramp crossing after the leaf edge
CASES = (  # ramped side, slice, name
    ("p", 15, "strong side, rising gate"),
    ("p", 1, "weak side, rising gate"),
    ("n", 1, "strong side, falling gate"),
    ("n", 15, "weak side, falling gate"),
)
SLICES = (15, 1)
LEAF_DELAY = 91e-12  # s, from the bench's clock source edge to the leaf's half-supply crossing at tt; the
# instants are counted from each copy's own leaf edge, so this only centres the offsets


def interpolated(static, arrivals):
    """Offset at which the arrival equals the static one, or nan where the offsets do not bracket it."""
    arrivals = np.asarray(arrivals)
    order = np.argsort(arrivals)
    return float(np.interp(static, arrivals[order], np.asarray(OFFSETS)[order], left=np.nan, right=np.nan))


def transistors(setup, side):
    """Instants (s) of the ramped side at slices 15 and 1, from its output's half-supply crossing."""
    candidates.RAMPED = side
    copies = [(k, "rise") for k in SLICES for _ in range(1 + len(OFFSETS))]
    bench = candidates.Bench(setup, None, copies)
    leaf = candidates.CLOCK_DELAY + (candidates.DECISION_EDGE - 1) * bench.period + LEAF_DELAY
    levels = []
    for k in SLICES:
        levels += [THRESHOLDS[k - 1]] + [candidates.ramp(leaf, THRESHOLDS[k - 1], offset) for offset in OFFSETS]
    flat = spice.slice_is_flat(bench.netlist)
    saved = []
    for index in range(len(copies)):
        saved += [f"v(clk_r_{index})", f"v({spice.inner_node(f'xs{index}', (f'rise_{side}',), flat)})"]
    name = f"side_instants_{side}"
    bench.run(levels, [spice_continued(f"wrdata {name}.txt", saved, "")], name)
    time, waves = spice.read_table(setup.folder / f"{name}.txt", len(saved))
    half = setup.corner.half
    arrivals, leaf_edges = [], []
    for index in range(len(copies)):
        edges = bench.own_edges(time, waves[:, 2 * index], "rise", name, index)
        out = crossings(time, waves[:, 2 * index + 1], half, True)
        out = out[out > edges[0]]
        if out.size == 0:
            raise spice.SimulationError(f"{name}: copy {index} gave no output edge after its leaf edge")
        arrivals.append(out[0] - edges[0])
        leaf_edges.append(edges[0])
    found = {}
    for block, k in enumerate(SLICES):
        first = block * (1 + len(OFFSETS))
        row = arrivals[first:first + 1 + len(OFFSETS)]
        instant = interpolated(row[0], row[1:])
        if np.isnan(instant):
            raise spice.SimulationError(f"{name}: slice {k}'s static arrival lies outside its arrivals at ramp offsets "
                                        f"{OFFSETS[0] * 1e12:.0f} to {OFFSETS[-1] * 1e12:.0f} ps")
        # the ramps were placed about an estimated leaf edge; count them from the copy's own
        found[k] = instant + leaf - leaf_edges[first]
    return found


def model_instant(parameters, side, k, low=-150e-12, high=350e-12, width=0.5e-12):
    """The same instant from the model's equations: arrival of the side alone, with the kick at the slice's level."""
    step = model.INTEGRATION_STEP
    tau = (np.arange(int(round(model.WINDOW / step))) + 0.5) * step
    threshold = THRESHOLDS[k - 1]
    sign = 1 if side == "p" else -1
    kick = model.kick_value(parameters, "rise", side, np.full(tau.size, threshold), tau)

    def arrival(level):
        return float(model.arrival(parameters, "rise", k, side, COMMON_MODE + sign * level / 2 + kick))

    static = arrival(np.full(tau.size, threshold))
    half = candidates.SPAN / candidates.SLOPE

    def late(offset):
        # the ramped differential level moves the one gate twice as far as a shared ramp would
        level = threshold + 2 * np.clip((tau - offset) / half, -1, 1) * candidates.SPAN
        return arrival(level) > static

    # a rising differential level speeds the p side and slows the n side
    while high - low > width:
        middle = 0.5 * (low + high)
        if late(middle) == (side == "p"):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run-dir", default=None)
    parser.add_argument("--parameters", default=None, help="parameter file; default rtl/params/CORNER_nominal.txt")
    arguments = parser.parse_args()
    setup = spice.setup(arguments.corner, arguments.run_dir or f"/tmp/side_instants_{arguments.corner}",
                        corner=arguments.corner)
    path = arguments.parameters or model.PARAMS / f"{arguments.corner}_nominal.txt"
    parameters = model.read_parameters(path)
    try:
        found = {side: transistors(setup, side) for side in ("p", "n")}
    except spice.SimulationError as error:
        print(f"side instants failed: {error}", file=sys.stderr)
        return 1
    print(f"corner {arguments.corner}; ramp of {candidates.SLOPE * 1e-9:.3f} mV/ps differential, +-{candidates.SPAN / LSB:.0f} LSB "
          f"on one gate; model from {path}")
    print("case | slice | transistors (ps) | model (ps) | model less transistors (ps)")
    for side, k, name in CASES:
        measured = found[side][k]
        predicted = model_instant(parameters, side, k)
        print(f"{name} | {k} | {measured * 1e12:.1f} | {predicted * 1e12:.1f} | {(predicted - measured) * 1e12:+.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
