import argparse
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from flashadc import bench, controller, spice, taptable
from flashadc.measure import LSB, THRESHOLDS

EDGES = ("rise", "fall")


def fresh(setup):
    start = time.time()
    trims = bench.sar_fresh(setup)
    rise, fall = bench.bisect_fresh(setup, trims, prefix="fresh_bisect")
    return {"trims": trims, "rise": rise, "fall": fall, "seconds": time.time() - start}


def controlled(setup, periods, trims):
    """The SAR, then a bisection at the fresh codes, in one run."""
    start = time.time()
    levels = bench.sar_levels()
    fixed = {"rise": [pair[0] for pair in trims], "fall": [pair[1] for pair in trims]}

    def program(lane):
        codes = bench.lane_sar(lane, levels)
        return codes, bench.lane_bisect(lane, fixed[lane.kind], prefix=f"periods_{periods}")

    outcome = controller.run(setup, f"controlled_{periods}", {edge: program for edge in EDGES}, periods)
    (rise_codes, rise), (fall_codes, fall) = outcome.rise, outcome.fall
    return {"trims": list(zip(rise_codes, fall_codes)), "rise": np.asarray(rise), "fall": np.asarray(fall),
            "seconds": time.time() - start, "counts": outcome.comparison(setup),
            "periods": max(entry.index for entry in outcome.steps) + 1}


def report(reference, result, periods):
    steps = 2 * taptable.trim_half_steps()
    counts = result["counts"]
    print(f"controlled, {periods} period(s) a step at the least: {result['periods']} sub-clock periods, "
          f"{result['seconds']:.0f} s, {counts['decisions']} decisions read after the hold latch shut. "
          f"Of these, {counts['open']} differ before the latch shuts, {counts['late']} just before the next "
          f"own edge, and {counts['repeat']} of {counts['repeated']} from the same probe one period earlier")
    for index, edge in enumerate(EDGES):
        ours = np.array([pair[index] for pair in result["trims"]])
        theirs = np.array([pair[index] for pair in reference["trims"]])
        print(f"  codes {edge}: " + " ".join(f"{value:d}" for value in ours))
        for k in np.flatnonzero(ours != theirs):
            # where the fresh threshold sits against the SAR's reference level, in trim steps
            margin = (reference[edge][k] - bench.sar_levels()[k]) / steps[k]
            print(f"  slice {k + 1} {edge}: code {ours[k]} against {theirs[k]}, fresh threshold "
                  f"{margin:+.2f} trim steps from the SAR level")
        difference = (result[edge] - reference[edge]) / LSB
        print(f"  threshold {edge} minus fresh (LSB): " + " ".join(f"{value:+.3f}" for value in difference))
        print(f"  worst {edge}: {np.max(np.abs(difference)):.3f} LSB at slice {np.argmax(np.abs(difference)) + 1}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run-dir", default="/tmp/flashadc_controller_check")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    setup = spice.setup(corner=arguments.corner, folder=arguments.run_dir)

    # Fresh runs beside the controlled ones; the controlled bisection waits for the fresh codes
    with ThreadPoolExecutor(2) as pool:
        fresh_job = pool.submit(fresh, setup)
        reference = fresh_job.result()
        print(f"fresh runs: {reference['seconds']:.0f} s")
        print("  codes rise: " + " ".join(f"{pair[0]:d}" for pair in reference["trims"]))
        print("  codes fall: " + " ".join(f"{pair[1]:d}" for pair in reference["trims"]))
        for edge in EDGES:
            print(f"  threshold {edge} minus V_k (LSB): "
                  + " ".join(f"{value:+.3f}" for value in (reference[edge] - THRESHOLDS) / LSB))
        jobs = {periods: pool.submit(controlled, setup, periods, reference["trims"]) for periods in (1, 2)}
        for periods, job in jobs.items():
            report(reference, job.result(), periods)


if __name__ == "__main__":
    main()
