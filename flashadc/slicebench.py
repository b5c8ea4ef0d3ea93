"""Trim range of one slice: python3 -m flashadc.slicebench (under signoff, or at CORNER=name)."""
import argparse
import sys

from flashadc import spice
from flashadc.candidates import Bench
from flashadc.measure import THRESHOLDS
from flashadc.taptable import DRAWN, TABLE

SLICES = (1, 8, 15)
EDGES = ("rise", "fall")
# at its own V_k a comparator reads 1 with its threshold pulled down and 0 with it pushed up
EXPECTED = {0: 1, 31: 0}


def copies():
    return [(k, edge, code) for code in EXPECTED for edge in EDGES for k in SLICES]


def wrong_decisions(reads, cases):
    """Decisions that differ from the expected one; reads and cases in the same order."""
    if len(reads) != len(cases):
        raise ValueError(f"{len(reads)} decisions for {len(cases)} cases")
    wrong = []
    for read, (k, edge, code) in zip(reads, cases):
        if read not in (0, 1):
            raise ValueError(f"decision {read!r} of slice {k} {edge} is not 0 or 1")
        if read != EXPECTED[code]:
            wrong.append((k, edge, code, read))
    return wrong


def trim_range(setup, table=DRAWN):
    """The wrong decisions of the slice at its corner, as (slice, edge, code, read); the drawn slice's
    taps by default, the schematic's with table=TABLE."""
    cases = copies()
    bench = Bench(setup, None, [(k, edge) for k, edge, _ in cases], codes=[code for _, _, code in cases], table=table)
    reads = bench.decisions([THRESHOLDS[k - 1] for k, _, _ in cases], "trim_range")
    for (k, edge, code), read in zip(cases, reads):
        print(f"slice {k} {edge} code {code}: reads {read}", flush=True)
    return wrong_decisions(reads, cases)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run-dir", default=None)
    arguments = parser.parse_args(argv)
    try:
        wrong = trim_range(spice.setup("tt", arguments.run_dir))
    except (spice.SimulationError, ValueError, RuntimeError) as error:
        print(f"slice bench failed: {error}", file=sys.stderr)
        return 1
    print(f"wrong_decisions = {len(wrong)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
