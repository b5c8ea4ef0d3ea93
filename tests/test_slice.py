"""Slice array runs in ngspice: edge ownership, decision sense, trim direction and the hold latch."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from flashadc import bench, spice
from flashadc.measure import LSB, THRESHOLDS

CENTRE = [(16, 16)] * 15
ENABLE_TRAIL = 200e-12  # s, latch enable delay and the set stage's flip at tt, with margin


def array(setup, name, levels, trims):
    return setup, bench.array_run(setup, name, levels, trims)


def toggling(level):
    """Half an LSB above and below the threshold, swapped every 1.9 ns whatever the clock phase."""
    points, value = [(0.0, level - 0.5 * LSB)], -1
    for switch in (1.9e-9, 3.8e-9, 5.7e-9):
        points += [(switch, level + value * 0.5 * LSB), (switch + 50e-12, level - value * 0.5 * LSB)]
        value = -value
    return points


@pytest.fixture(scope="module")
def runs():
    jobs = {
        "above": ("tt", list(THRESHOLDS + 0.5 * LSB), CENTRE),
        "below": ("tt", list(THRESHOLDS - 0.5 * LSB), CENTRE),
        "code_0_tt": ("tt", list(THRESHOLDS), [(0, 0)] * 15),
        "code_31_tt": ("tt", list(THRESHOLDS), [(31, 31)] * 15),
        "code_0_ff": ("ff_hot", list(THRESHOLDS), [(0, 0)] * 15),
        "code_31_ff": ("ff_hot", list(THRESHOLDS), [(31, 31)] * 15),
        "toggle": ("tt", [toggling(level) for level in THRESHOLDS], CENTRE),
    }
    setups = {corner: spice.setup(folder=f"/tmp/flashadc_test_slice_{corner}", corner=corner)
              for corner in ("tt", "ff_hot")}
    with ThreadPoolExecutor(2) as pool:
        futures = {name: pool.submit(array, setups[corner], name, levels, trims)
                   for name, (corner, levels, trims) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_reads_one_half_an_lsb_above_every_threshold(runs):
    _, (rise, fall) = runs["above"]
    assert rise == [1] * 15 and fall == [1] * 15


def test_reads_zero_half_an_lsb_below_every_threshold(runs):
    _, (rise, fall) = runs["below"]
    assert rise == [0] * 15 and fall == [0] * 15


@pytest.mark.parametrize("corner", ["tt", "ff"])
def test_threshold_rises_with_the_code(runs, corner):
    # at its own reference a comparator reads 1 with the threshold pulled down and 0 with it pushed up;
    # a hold latch that let the withdrawing requests through would read the same for both codes
    _, (rise_low, fall_low) = runs[f"code_0_{corner}"]
    _, (rise_high, fall_high) = runs[f"code_31_{corner}"]
    assert rise_low == [1] * 15 and fall_low == [1] * 15
    assert rise_high == [0] * 15 and fall_high == [0] * 15


def test_each_decision_changes_only_after_its_own_edge(runs):
    setup, _ = runs["toggle"]
    time, waves = spice.read_table(setup.folder / "toggle_decisions.txt", 32)
    half = setup.corner.half
    clocks = {"rise": waves[:, 0] > half, "fall": waves[:, 1] > half}
    for column in range(2, 32):
        clock = clocks["rise" if column < 17 else "fall"]
        level = waves[:, column] > half
        changes = np.flatnonzero(level[1:] != level[:-1]) + 1
        changes = changes[time[changes] > 1.0e-9]
        assert changes.size >= 1, f"column {column} never changed"
        # each comparator moves while its own leaf (clk_r or clk_f) is high; the hold latch's enable
        # trails the clock by two inverters, so a flip begun in the window may end just after
        late = np.searchsorted(time, time[changes] - ENABLE_TRAIL)
        own = clock[changes] | clock[late]
        assert np.all(own), f"column {column} changed outside its own half period at {time[changes][~own]}"


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt", 32)
