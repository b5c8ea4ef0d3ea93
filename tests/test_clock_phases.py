import numpy as np
import pytest

from flashadc import clock_phases, spice

HEADER = """title

* CORNER
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.temp -40
.param vsup=1.14

.end
"""


def printed(intervals, overlaps):
    values = {f"leaf_interval_ps_{k}": value for k, value in enumerate(intervals, start=1)}
    values.update({f"leaf_overlap_ps_{k}": value for k, value in enumerate(overlaps, start=1)})
    return values


# DECKS
def test_mismatch_deck_switches_the_three_sections_and_sets_the_seed():
    text = clock_phases.mismatch_deck(HEADER, 2)
    assert "mos_ss_mismatch\n" in text and "res_wcs_mismatch\n" in text and "cap_wcs_mismatch\n" in text
    assert text.index(".option seed=2") < text.index("cornerMOSlv.lib")


@pytest.mark.parametrize("seed", [0, -1, 1.5, True, None])
def test_mismatch_deck_refuses_a_bad_seed(seed):
    with pytest.raises(ValueError):
        clock_phases.mismatch_deck(HEADER, seed)


def test_mismatch_deck_needs_all_three_sections():
    with pytest.raises(ValueError, match="found 2"):
        clock_phases.mismatch_deck(HEADER.replace(".lib /kit/cornerRES.lib res_wcs\n", ""), 1)


def test_committed_bench_takes_mismatch(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    text = clock_phases.builder(3)(spice.CORNERS["ss_cold"])
    assert "mos_ss_mismatch" in text and ".option seed=3" in text
    assert 'echo "leaf_interval_ps_$k' in text and 'echo "leaf_overlap_ps_$k' in text


# FIGURES
def test_leaf_figures_in_leaf_order():
    intervals, overlaps = clock_phases.leaf_figures(printed([1.5, -2.0, 0.25], [-10.0, 2.0, -3.0]), leaves=3)
    assert intervals.tolist() == [1.5, -2.0, 0.25]
    assert overlaps.tolist() == [-10.0, 2.0, -3.0]


@pytest.mark.parametrize("broken", ["missing interval", "missing overlap", "nan", "text"])
def test_leaf_figures_raise_on_missing_or_garbled(broken):
    values = printed([1.0, 2.0], [3.0, 4.0])
    if broken == "missing interval":
        del values["leaf_interval_ps_2"]
    elif broken == "missing overlap":
        del values["leaf_overlap_ps_1"]
    elif broken == "nan":
        values["leaf_interval_ps_1"] = float("nan")
    else:
        values["leaf_overlap_ps_2"] = "4"
    with pytest.raises(ValueError):
        clock_phases.leaf_figures(values, leaves=2)


def test_worst_keeps_the_sign_in_either_order():
    assert clock_phases.worst_by_magnitude([1.0, -2.5, 2.0]) == -2.5
    assert clock_phases.worst_by_magnitude([2.0, -2.5, 1.0]) == -2.5
    assert clock_phases.worst_by_magnitude([-1.0, 3.0]) == 3.0
    for bad in ([], [np.nan], [[1.0]]):
        with pytest.raises(ValueError):
            clock_phases.worst_by_magnitude(bad)


def test_sigma_per_leaf_is_the_sample_deviation():
    sigma = clock_phases.sigma_per_leaf([[1.0, 10.0], [2.0, 10.0], [3.0, 16.0]])
    assert sigma == pytest.approx([1.0, np.sqrt(12.0)])


@pytest.mark.parametrize("samples", [[[1.0, 2.0]], [], [[1.0], [np.inf]], [1.0, 2.0]])
def test_sigma_needs_two_finite_samples(samples):
    with pytest.raises(ValueError):
        clock_phases.sigma_per_leaf(samples)


def test_sigma_is_judged_over_seeds_one_to_eight():
    assert clock_phases.SEEDS == tuple(range(1, 9))
