import math

import pytest

from flashadc import model, side_instants
from flashadc.side_instants import OFFSETS, interpolated

NOMINAL = model.PARAMS / "tt_nominal.txt"


def test_interpolated_finds_the_offset_of_the_static_arrival():
    # arrivals rise 0.1 ps for each ps of offset, and the static one lies a third of the way between 50 and 80 ps
    arrivals = [100e-12 + 0.1 * (offset - OFFSETS[0]) for offset in OFFSETS]
    static = 100e-12 + 0.1 * (60e-12 - OFFSETS[0])
    assert interpolated(static, arrivals) == pytest.approx(60e-12)


def test_interpolated_takes_falling_arrivals_too():
    arrivals = [200e-12 - 0.2 * offset for offset in OFFSETS]
    assert interpolated(200e-12 - 0.2 * 95e-12, arrivals) == pytest.approx(95e-12)


def test_interpolated_is_nan_outside_the_offsets():
    arrivals = [100e-12 + 0.1 * offset for offset in OFFSETS]
    assert math.isnan(interpolated(50e-12, arrivals))
    assert math.isnan(interpolated(200e-12, arrivals))


@pytest.mark.parametrize("side, k", [("p", 15), ("n", 1), ("p", 1), ("n", 15)])
def test_model_instant_lies_inside_the_conversion(side, k):
    parameters = model.read_parameters(NOMINAL)
    instant = side_instants.model_instant(parameters, side, k)
    assert 0 < instant < 300e-12


def test_the_strong_side_samples_before_the_weak_side_in_the_model():
    parameters = model.read_parameters(NOMINAL)
    strong = side_instants.model_instant(parameters, "p", 15)
    weak = side_instants.model_instant(parameters, "n", 15)
    assert strong < weak
