import math

import pytest

from flashadc.measure import LSB
from flashadc.timestep import SETTINGS, TOLERANCE_LSB, Setting, choose, differences

COARSE = Setting(20e-12, 1e-3)
MEDIUM = Setting(5e-12, 1e-4)
FINEST = Setting(1e-12, 1e-4)
REFERENCE = {"slice15_rise": 0.2625, "slice15_fall": 0.2600}  # V


def shifted(rise_lsb, fall_lsb):
    return {"slice15_rise": REFERENCE["slice15_rise"] + rise_lsb * LSB,
            "slice15_fall": REFERENCE["slice15_fall"] + fall_lsb * LSB}


# CHOICE
def test_coarsest_setting_within_tolerance_is_chosen():
    rows = [(setting, shifted(0.004, -0.003)) for setting in SETTINGS if setting != FINEST]
    rows.append((FINEST, dict(REFERENCE)))
    chosen, offsets = choose(rows)
    assert chosen == COARSE
    assert offsets[FINEST] == {"slice15_fall": 0.0, "slice15_rise": 0.0}
    assert offsets[COARSE]["slice15_rise"] == pytest.approx(0.004)
    assert offsets[COARSE]["slice15_fall"] == pytest.approx(-0.003)


def test_settings_run_from_coarse_to_fine():
    assert max(SETTINGS, key=lambda setting: setting.key) == COARSE
    assert min(SETTINGS, key=lambda setting: setting.key) == FINEST
    assert Setting(20e-12, 1e-4).key > Setting(5e-12, 1e-3).key


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("rise_lsb, fall_lsb", [(0.03, 0.0), (0.0, -0.021), (-0.5, 0.5)])
def test_setting_outside_tolerance_is_refused(reverse, rise_lsb, fall_lsb):
    rows = [(COARSE, shifted(rise_lsb, fall_lsb)), (MEDIUM, shifted(0.01, -0.012)), (FINEST, dict(REFERENCE))]
    if reverse:
        rows.reverse()
    chosen, _ = choose(rows)
    assert chosen == MEDIUM


@pytest.mark.parametrize("reverse", [False, True])
def test_no_setting_within_tolerance_raises(reverse):
    rows = [(COARSE, shifted(0.05, 0.0)), (MEDIUM, shifted(0.0, -0.025)), (FINEST, dict(REFERENCE))]
    if reverse:
        rows.reverse()
    with pytest.raises(ValueError, match="no setting"):
        choose(rows)


def test_finest_alone_is_not_a_choice():
    with pytest.raises(ValueError):
        choose([(FINEST, dict(REFERENCE))])


def test_tolerance_is_two_hundredths_of_an_lsb():
    assert TOLERANCE_LSB == 0.02
    rows = [(COARSE, shifted(0.019, 0.0)), (FINEST, dict(REFERENCE))]
    assert choose(rows)[0] == COARSE
    rows = [(COARSE, shifted(0.0, 0.021)), (MEDIUM, shifted(0.0, 0.0)), (FINEST, dict(REFERENCE))]
    assert choose(rows)[0] == MEDIUM


# GARBLED FIGURES
@pytest.mark.parametrize(
    "figures",
    [
        {"slice15_rise": 0.2625},
        {"slice15_rise": 0.2625, "slice15_fall": 0.26, "slice8_rise": 0.0},
        {"slice15_rise": None, "slice15_fall": 0.26},
        {"slice15_rise": "0.2625", "slice15_fall": 0.26},
        {"slice15_rise": math.nan, "slice15_fall": 0.26},
        {"slice15_rise": math.inf, "slice15_fall": 0.26},
        {"slice15_rise": True, "slice15_fall": 0.26},
        {},
        None,
        [0.2625, 0.26],
    ],
)
@pytest.mark.parametrize("garbled", [COARSE, FINEST])
def test_missing_or_garbled_figures_raise(figures, garbled):
    rows = [(COARSE, shifted(0.0, 0.0)), (FINEST, dict(REFERENCE))]
    rows = [(setting, figures if setting == garbled else values) for setting, values in rows]
    with pytest.raises(ValueError):
        choose(rows)


@pytest.mark.parametrize(
    "rows",
    [
        [],
        [(COARSE, dict(REFERENCE)), (COARSE, dict(REFERENCE)), (FINEST, dict(REFERENCE))],
        [("20p", dict(REFERENCE)), (FINEST, dict(REFERENCE))],
        [(COARSE,), (FINEST, dict(REFERENCE))],
        [None, (FINEST, dict(REFERENCE))],
    ],
)
def test_garbled_rows_raise(rows):
    with pytest.raises(ValueError):
        differences(rows)


@pytest.mark.parametrize("step, reltol", [(0.0, 1e-3), (-1e-12, 1e-3), (1e-12, None), (1e-12, "1e-3"), (True, 1e-3)])
def test_garbled_setting_raises(step, reltol):
    with pytest.raises(ValueError):
        Setting(step, reltol)
