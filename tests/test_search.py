import math

import numpy as np
import pytest

from flashadc.measure import LSB
from flashadc.search import BISECTION_WIDTH, bisect_thresholds, bisection_steps, sar_trim

STEP = 0.125 * LSB  # trim step, V


# SAR HELPERS
class AffineComparators:
    """Thresholds rise by one trim step per code; the reference level sits at zero."""

    def __init__(self, offsets, inverted=False):
        self.offsets = np.asarray(offsets, dtype=float)
        self.inverted = inverted
        self.calls = 0

    def threshold(self, codes):
        return self.offsets + STEP * (np.asarray(codes) - 16)

    def __call__(self, codes):
        self.calls += 1
        reads = (self.threshold(codes) < 0.0).astype(int)
        return (1 - reads if self.inverted else reads).tolist()

    def exhaustive(self):
        table = np.abs(self.offsets[:, None] + STEP * (np.arange(32)[None, :] - 16))
        return np.argmin(table, axis=1)


# SAR
def test_sar_ends_within_one_step_of_exhaustive_best():
    rng = np.random.default_rng(7)
    offsets = np.concatenate([rng.normal(0.0, 0.8 * LSB, 30), [-2.6 * LSB, 2.6 * LSB]])
    comparators = AffineComparators(offsets)
    codes = sar_trim(comparators, offsets.size)
    best = comparators.exhaustive()
    assert comparators.calls == 5
    assert np.all(np.abs(np.array(codes) - best) <= 1)
    assert codes[-2:] == [31, 0]


@pytest.mark.parametrize("offset_lsb, expected", [(-0.6, 20), (0.6, 11), (0.01, 15)])
def test_sar_direction(offset_lsb, expected):
    comparators = AffineComparators([offset_lsb * LSB])
    assert sar_trim(comparators, 1) == [expected]


def test_inverted_decision_runs_to_the_rails():
    offsets = np.array([-0.6, 0.6, -0.01, 0.01]) * LSB
    comparators = AffineComparators(offsets, inverted=True)
    assert sar_trim(comparators, offsets.size) == [0, 31, 0, 31]


@pytest.mark.parametrize(
    "answer",
    [
        lambda codes: [1] * (len(codes) - 1),
        lambda codes: [1] * (len(codes) + 1),
        lambda codes: [2] * len(codes),
        lambda codes: [0.5] * len(codes),
        lambda codes: [1.0] * len(codes),
        lambda codes: [None] * len(codes),
        lambda codes: ["1"] * len(codes),
        lambda codes: None,
        lambda codes: 1,
    ],
)
def test_garbled_decision_raises(answer):
    with pytest.raises(ValueError):
        sar_trim(answer, 4)


@pytest.mark.parametrize("decide, count", [(None, 4), (lambda codes: [0] * len(codes), 0), (lambda codes: [], 2.5)])
def test_garbled_sar_call_raises(decide, count):
    with pytest.raises(ValueError):
        sar_trim(decide, count)


# BISECTION HELPERS
class Thresholds:
    def __init__(self, levels, inverted=False):
        self.levels = np.asarray(levels, dtype=float)
        self.inverted = inverted
        self.calls = 0

    def __call__(self, probes):
        self.calls += 1
        reads = (np.asarray(probes) > self.levels).astype(int)
        return (1 - reads if self.inverted else reads).tolist()


# BISECTION
def test_bisection_finds_every_threshold():
    rng = np.random.default_rng(11)
    levels = (np.arange(1, 16) - 8) * LSB + rng.normal(0.0, 0.5 * LSB, 15)
    comparator = Thresholds(levels)
    low = np.full(15, -0.3)
    high = np.full(15, 0.3)
    found = bisect_thresholds(comparator, low, high)
    assert BISECTION_WIDTH == pytest.approx(0.02 * LSB)
    assert np.all(np.abs(found - levels) < BISECTION_WIDTH / 2)
    assert bisection_steps(low, high) == 10
    assert comparator.calls == 2 + 10


def test_step_count_follows_widest_bracket():
    assert bisection_steps([0.0, 0.0], [0.6, 0.1], 0.6 / 1000) == math.ceil(math.log2(1000)) + 0
    assert bisection_steps([0.0], [0.01], 0.02) == 0
    assert bisection_steps([0.0], [0.02], 0.02) == 1


def test_coarse_width_is_honoured():
    levels = np.array([0.0123, -0.2001])
    found = bisect_thresholds(Thresholds(levels), [-0.3, -0.3], [0.3, 0.3], width=LSB)
    assert np.all(np.abs(found - levels) < LSB / 2)


@pytest.mark.parametrize("levels", [[0.31, 0.0], [0.0, -0.31]])
def test_bracket_not_straddling_raises(levels):
    with pytest.raises(ValueError, match="straddle"):
        bisect_thresholds(Thresholds(levels), [-0.3, -0.3], [0.3, 0.3])


def test_inverted_sense_fails_bracket_check():
    with pytest.raises(ValueError, match="straddle"):
        bisect_thresholds(Thresholds([0.0], inverted=True), [-0.3], [0.3])


@pytest.mark.parametrize(
    "decide, low, high, width",
    [
        (None, [-0.3], [0.3], BISECTION_WIDTH),
        (lambda levels: [1, 0], [-0.3], [0.3], BISECTION_WIDTH),
        (lambda levels: [0.0] * len(levels), [-0.3], [0.3], BISECTION_WIDTH),
        (Thresholds([0.0]), None, [0.3], BISECTION_WIDTH),
        (Thresholds([0.0]), [], [], BISECTION_WIDTH),
        (Thresholds([0.0]), [0.3], [-0.3], BISECTION_WIDTH),
        (Thresholds([0.0]), [-0.3], [math.nan], BISECTION_WIDTH),
        (Thresholds([0.0, 0.0]), [-0.3, -0.3], [0.3], BISECTION_WIDTH),
        (Thresholds([0.0]), [-0.3], [0.3], 0.0),
        (Thresholds([0.0]), [-0.3], [0.3], None),
    ],
)
def test_garbled_bisection_raises(decide, low, high, width):
    with pytest.raises(ValueError):
        bisect_thresholds(decide, low, high, width)
