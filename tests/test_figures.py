import math
import shutil

import numpy as np
import pytest

from flashadc import figures
from flashadc.measure import LSB, THRESHOLDS

CASE = figures.Path(__file__).resolve().parent / "cases" / "figures_spec"


def test_transitions_read_per_edge():
    found = figures.transitions(CASE / "linearity" / "tt" / "command.log")
    inl_rise = (found["rise"] - THRESHOLDS) / LSB
    inl_fall = (found["fall"] - THRESHOLDS) / LSB
    assert inl_rise[0] == pytest.approx(0.1, abs=1e-3)
    assert inl_fall[14] == pytest.approx(-0.2, abs=1e-3)
    assert np.max(np.abs(inl_rise[1:])) < 1e-3


def test_budget_terms_follow_the_skew():
    row, = figures.budget(CASE)
    assert row["skew_rms_ps"] == pytest.approx(20.0)
    assert row["residual_rms_lsb"] == pytest.approx(0.1)
    # two channels 20 ps apart, each 10 ps from the mean, at the tone's rms slope
    slope = 2 * math.pi * 390e6 * 7.55 / math.sqrt(2)
    assert row["skew_error_rms_lsb"] == pytest.approx(slope * 10e-12, rel=1e-6)
    assert row["noise_rms_lsb"] == pytest.approx(math.sqrt(2) * 0.3e-3 / LSB)
    assert row["budget_sndr_db"] < 25.9


def test_budget_counts_the_spread_of_the_instants(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(CASE, copy)
    log = copy / "skew" / "ss_cold_sample_1" / "command.log"
    lines = log.read_text().splitlines()
    # instants of 100 and 120 ps, half of each, scatter by 10 ps rms about their mean
    for index, line in enumerate(lines):
        if line.startswith("sampling instant rise"):
            lines[index] = "sampling instant rise, after its edge (ps): " + " ".join(["100.0"] * 15)
        if line.startswith("sampling instant fall"):
            lines[index] = "sampling instant fall, after its edge (ps): " + " ".join(["120.0"] * 15)
    log.write_text("\n".join(lines) + "\n")
    row, = figures.budget(copy)
    slope = 2 * math.pi * 390e6 * 7.55 / math.sqrt(2)
    assert row["instant_spread_rms_ps"] == pytest.approx(10.0)
    assert row["instant_error_rms_lsb"] == pytest.approx(slope * 10e-12, rel=1e-6)


def test_missing_noise_line_fails(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(CASE, copy)
    (copy / "model" / "ss_cold_sample_1" / "command.log").write_text("sndr_db = 24.5\n")
    with pytest.raises(ValueError):
        figures.budget(copy)


def test_doubled_skew_doubles_its_term(tmp_path):
    copy = tmp_path / "spec"
    shutil.copytree(CASE, copy)
    log = copy / "skew" / "ss_cold_sample_1" / "command.log"
    log.write_text(log.read_text().replace("-20.0", "-40.0"))
    single, = figures.budget(CASE)
    double, = figures.budget(copy)
    assert double["skew_error_rms_lsb"] == pytest.approx(2 * single["skew_error_rms_lsb"])


def test_missing_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ramp transitions rise (mV): " + " ".join(["0"] * 15) + "\n")
    with pytest.raises(ValueError):
        figures.transitions(log)


def test_garbled_line_fails(tmp_path):
    log = tmp_path / "command.log"
    text = (CASE / "linearity" / "tt" / "command.log").read_text().replace("-262.50", "-262.5x")
    log.write_text(text)
    with pytest.raises(ValueError):
        figures.transitions(log)


def test_short_line_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("ramp transitions rise (mV): 1 2 3\nramp transitions fall (mV): 1 2 3\n")
    with pytest.raises(ValueError):
        figures.transitions(log)


def test_no_skew_runs_fail(tmp_path):
    with pytest.raises(ValueError):
        figures.budget(tmp_path)
