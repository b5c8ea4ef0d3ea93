"""Input waveforms of the single-slice candidate runs."""
import pytest

from flashadc import candidates
from flashadc.bench import COMMON_MODE
from flashadc.measure import LSB


def pwl_levels(line):
    words = line.split("pwl(")[1].replace("\n+", " ").replace(")", " ").split()
    return [float(word) for word in words[1::2]]


def test_ramp_crosses_its_threshold_at_the_offset():
    points = candidates.ramp(2e-9, 0.1, 30e-12)
    (_, first), (start, low), (stop, high) = points
    assert first == low == pytest.approx(0.1 - candidates.SPAN)
    assert high == pytest.approx(0.1 + candidates.SPAN)
    crossing = start + (stop - start) * (0.1 - low) / (high - low)
    assert crossing == pytest.approx(2.03e-9)
    assert (high - low) / (stop - start) == pytest.approx(candidates.SLOPE)


def test_static_level_splits_about_the_common_mode():
    positive, negative = candidates.sources(3, 2 * LSB)
    assert float(positive.split()[-1]) == pytest.approx(COMMON_MODE + LSB)
    assert float(negative.split()[-1]) == pytest.approx(COMMON_MODE - LSB)


@pytest.mark.parametrize("side", ["p", "n"])
def test_one_sided_ramp_holds_the_other_input(side, monkeypatch):
    monkeypatch.setattr(candidates, "RAMPED", side)
    threshold = 3 * LSB
    lines = candidates.sources(0, candidates.ramp(1e-9, threshold, 0.0))
    held = [line for line in lines if "pwl" not in line]
    ramped = [line for line in lines if "pwl" in line]
    assert len(held) == 1 and len(ramped) == 1
    sign = 1 if side == "p" else -1
    assert ramped[0].startswith(f"v{side}0")
    levels = pwl_levels(ramped[0])
    # the one input carries the whole differential swing, twice its share
    assert sign * (levels[-1] - levels[0]) == pytest.approx(2 * candidates.SPAN)
    other = -sign
    assert float(held[0].split()[-1]) == pytest.approx(COMMON_MODE + other * threshold / 2)
