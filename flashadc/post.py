"""Figures from a deck's waveforms: python3 -m flashadc.post BENCH, in the run folder signoff gives."""
import os
import sys
from pathlib import Path

from flashadc import measure, spice


def startup(folder):
    time, waves = spice.read_table(folder / "startup.txt", 3)
    result = measure.startup_cycles(time, waves[:, 0], waves[:, 1], waves[:, 2])
    print(f"divider_cycles_simulated = {result.simulated_cycles}")
    if result.cycles is None:
        # no settled run in the record: the count is at least what was simulated
        print("startup: the two sub-clock phases never toggled together on 8 consecutive cycles with 16 more simulated")
        print(f"divider_cycles = {result.simulated_cycles}")
    else:
        print(f"divider_cycles = {result.cycles}")


POSTS = {"startup": startup}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in POSTS:
        sys.exit(f"usage: python3 -m flashadc.post {{{','.join(POSTS)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        POSTS[sys.argv[1]](folder)
    except (spice.SimulationError, ValueError) as error:
        sys.exit(f"{sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
