import csv

import numpy as np

from flashadc import spice
from flashadc.measure import THRESHOLDS

TABLE = spice.ROOT / "flashadc" / "tables" / "threshold_taps.csv"  # the top level's, sized on the slice it simulates
DRAWN = spice.ROOT / "flashadc" / "tables" / "threshold_taps_drawn.csv"  # sized on the extracted slice
SLICES = range(1, 16)


def load(table=TABLE):
    """Taps of each slice as (rise, fall) units."""
    rows = [row for row in csv.reader(line for line in table.read_text().splitlines() if not line.startswith("#"))]
    header, body = rows[0], rows[1:]
    if header[:4] != ["slice", "threshold_mV", "rise_units", "fall_units"] or len(body) != 15:
        raise ValueError(f"{table} is not a tap table")
    return {int(row[0]): (float(row[2]), float(row[3])) for row in body}


def trim_half_steps(table=None):
    """Half a trim code in volts for each slice, from the local slope of the tap table.

    Trim and tap units have the same cap_cmim area, so the table's units per volt near V_k
    give the trim step, less what the trim switches take off.
    Rising and falling steps differ by about 10%, and their mean is taken because both
    comparators of a slice see the same reference.
    """
    table = table or load()
    levels = np.asarray(THRESHOLDS)
    steps = []
    for edge in (0, 1):
        units = np.array([table[k][edge] for k in SLICES])
        slope = np.gradient(units, levels)  # units per volt
        if np.any(slope <= 0):
            raise ValueError("tap units do not rise with the threshold")
        steps.append(1.0 / slope)
    return 0.25 * (steps[0] + steps[1])
