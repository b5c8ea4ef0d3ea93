"""Sub-clock phase interval and overlap at the leaves: python3 -m flashadc.clock_phases."""
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from flashadc import crossed, spice

BENCH = "benches/blocks/clock_divider.sp"
LEAVES = 15
SEEDS = tuple(range(1, 9))  # fewer samples leave the sigma too loose to judge
SIGMA_CORNER = "ss_cold"


# DECKS
def mismatch_deck(text, seed):
    """The deck with the kit's mismatch sections and a seed, as signoff loads them for a sample."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise ValueError(f"seed must be a whole number from 1, is {seed!r}")
    text, count = re.subn(r"(?m)^(\.lib\s+\S+\s+(?:mos|res|cap)_\w+?)$", r"\1_mismatch", text)
    if count != 3:
        raise ValueError(f"found {count} of the three corner sections to switch to their mismatch form")
    if text.count("* CORNER\n") != 1:
        raise ValueError("the deck needs one CORNER section")
    return text.replace("* CORNER\n", f"* CORNER\n.option seed={seed}\n", 1)


def builder(seed=None):
    build = crossed.committed(BENCH)
    if seed is None:
        return build
    return lambda corner: mismatch_deck(build(corner), seed)


# FIGURES
def leaf_figures(values, leaves=LEAVES):
    """Per-leaf interval and overlap (ps) from the printed figures, leaf 1 first."""
    intervals, overlaps = [], []
    for leaf in range(1, leaves + 1):
        for name, found in ((f"leaf_interval_ps_{leaf}", intervals), (f"leaf_overlap_ps_{leaf}", overlaps)):
            if name not in values:
                raise ValueError(f"no figure {name}")
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise ValueError(f"{name} is {value!r}")
            found.append(float(value))
    return np.array(intervals), np.array(overlaps)


def worst_by_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need a finite list of values")
    return float(values[int(np.argmax(np.abs(values)))])


def sigma_per_leaf(samples):
    """Sample standard deviation of each leaf's interval over the mismatch samples (rows)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 2 or samples.shape[1] == 0:
        raise ValueError("need at least two samples of the same leaves")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a value that is not finite")
    return samples.std(axis=0, ddof=1)


# RUNS
def run(corner_name, seed, folder):
    corner = spice.CORNERS[corner_name]
    label = f"clock_phases_seed{seed}" if seed else "clock_phases"
    values = crossed.run_block(label, builder(seed), corner, folder)
    # the leaves are printed from a loop, so their names are read from the log
    log = Path(folder) / f"{label}_{corner.name}.log"
    values.update(spice.values(log.read_text(), [], log))
    return values, *leaf_figures(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sub-clock phases at the leaves, with the mismatch sigma")
    parser.add_argument("--run-dir", default="/tmp/run_clock_phases")
    parser.add_argument("--corner", nargs="+", default=list(spice.CORNERS), choices=list(spice.CORNERS))
    parser.add_argument("--seeds", nargs="*", type=int, default=list(SEEDS))
    arguments = parser.parse_args(argv)
    try:
        spice.kit_root()
    except RuntimeError as error:
        print(f"clock_phases: {error}", file=sys.stderr)
        return 1

    jobs = [(name, None) for name in arguments.corner]
    if SIGMA_CORNER in arguments.corner:
        jobs += [(SIGMA_CORNER, seed) for seed in arguments.seeds]
    folder = Path(arguments.run_dir)
    try:
        with ThreadPoolExecutor(max_workers=crossed.PARALLEL_RUNS) as pool:
            results = dict(zip(jobs, pool.map(lambda job: run(*job, folder), jobs)))
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"clock_phases: {error}", file=sys.stderr)
        return 1

    # PER LEAF
    for (name, seed), (values, intervals, overlaps) in results.items():
        label = f"{name} seed {seed}" if seed else name
        print(f"{label}: switch threshold {values['switch_threshold_v']:.3f} V")
        for leaf, (interval, overlap) in enumerate(zip(intervals, overlaps), start=1):
            print(f"  leaf {leaf:2d}: interval {interval:+6.2f} ps, overlap {overlap:+6.2f} ps")

    # SUMMARY
    print()
    for (name, seed), (values, intervals, overlaps) in results.items():
        label = f"{name} seed {seed}" if seed else name
        print(f"{label}: worst interval {worst_by_magnitude(intervals):+.2f} ps, "
              f"worst overlap {overlaps.max():+.2f} ps, clock power {values['clock_total_power_mw']:.3f} mW, "
              f"start-up {values['startup_cycles']:.0f} cycles")
    sampled = [results[(SIGMA_CORNER, seed)][1] for seed in arguments.seeds if (SIGMA_CORNER, seed) in results]
    if len(sampled) >= 2:
        sigma = sigma_per_leaf(sampled)
        print(f"{SIGMA_CORNER} interval sigma over seeds {', '.join(map(str, arguments.seeds))}: "
              f"largest leaf {sigma.max():.2f} ps (leaf {int(np.argmax(sigma)) + 1}), "
              f"rms over leaves {np.sqrt(np.mean(sigma ** 2)):.2f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
