import tomllib
from pathlib import Path

import pytest

from flashadc import calibration
from flashadc.calibration import ResultError, parse_calibration, parse_reset

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"calibration_{name}.txt").read_text()


def replace_line(text, start, new):
    """The text with the line that begins with start replaced by new."""
    lines = text.splitlines()
    index = next(index for index, line in enumerate(lines) if line.startswith(start))
    lines[index] = new
    return "\n".join(lines) + "\n"


def limit(row):
    specs = tomllib.loads((ROOT / "signoff" / "adc.limits.toml").read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == row)


# CALIBRATION TESTBENCH
def test_good_run():
    result = parse_calibration(case("good"))
    assert result.errors == 0
    assert result.worst_step_distance <= limit("calibration_step")
    assert len(result.codes) == 30
    assert all(0 <= code <= 31 for code, _, _ in result.codes.values())


def test_code_two_below_search_fails_step_row():
    result = parse_calibration(case("step2"))
    assert result.codes[("rise", 5)][2] == 2
    assert result.worst_step_distance == 2
    assert result.worst_step_distance > limit("calibration_step")
    assert result.errors == 1 > limit("calibration_errors")


def test_distance_recomputed_from_codes():
    text = replace_line(case("good"), "rise  5:", "rise  5: code 14, search 16, distance 0")
    with pytest.raises(ResultError, match="distance"):
        parse_calibration(text)


def test_unknown_code_counts_as_far():
    text = replace_line(case("good"), "rise  5:", "rise  5: code X, search 16, distance 32")
    text = replace_line(text, "errors =", "errors = 1")
    text = replace_line(text, "worst_step_distance =", "worst_step_distance = 32")
    result = parse_calibration(text)
    assert result.codes[("rise", 5)] == (None, 16, calibration.UNKNOWN_DISTANCE)
    assert result.worst_step_distance > limit("calibration_step")


def test_unknown_search_counts_as_far():
    text = replace_line(case("good"), "fall 15:", "fall 15: code 15, search x, distance 32")
    text = replace_line(text, "errors =", "errors = 1")
    text = replace_line(text, "worst_step_distance =", "worst_step_distance = 32")
    result = parse_calibration(text)
    assert result.codes[("fall", 15)] == (15, None, calibration.UNKNOWN_DISTANCE)


def test_summary_must_agree_with_comparators():
    text = case("step2").replace("worst_step_distance = 2", "worst_step_distance = 1")
    with pytest.raises(ResultError, match="disagrees"):
        parse_calibration(text)
    text = case("step2").replace("errors = 1", "errors = 0")
    with pytest.raises(ResultError, match="below"):
        parse_calibration(text)


def test_missing_line_raises():
    with pytest.raises(ResultError, match="worst_step_distance"):
        parse_calibration(case("missing"))


def test_missing_comparator_raises():
    text = "".join(line for line in case("good").splitlines(keepends=True) if not line.startswith("fall 15:"))
    with pytest.raises(ResultError, match="fall 15"):
        parse_calibration(text)


def test_garbled_line_raises():
    with pytest.raises(ResultError, match="garbled"):
        parse_calibration(case("garbled"))


def test_repeated_figure_raises():
    with pytest.raises(ResultError, match="lines"):
        parse_calibration(case("good") + "errors = 0\n")


# RESET TESTBENCH
def test_reset_good_run():
    assert parse_reset(case("reset_good")) == 0


def test_reset_one_unknown_bit_counts_one():
    unknown = parse_reset(case("reset_one_x"))
    assert unknown == 1
    assert unknown > limit("calibration_reset")


def test_reset_count_recounted_from_outputs():
    text = case("reset_one_x").replace("unknown_outputs = 1", "unknown_outputs = 0")
    with pytest.raises(ResultError, match="differs"):
        parse_reset(text)


def test_reset_short_vector_raises():
    lines = case("reset_good").splitlines(keepends=True)
    lines[0] = lines[0][:-10] + "\n"
    with pytest.raises(ResultError, match="garbled"):
        parse_reset("".join(lines))


def test_reset_missing_checkpoint_raises():
    text = "".join(line for line in case("reset_good").splitlines(keepends=True) if not line.startswith("held, inputs 1"))
    with pytest.raises(ResultError, match="checkpoints"):
        parse_reset(text)


# BENCH
def test_missing_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(calibration, "MODEL", ROOT / "rtl" / "no_such_model.sv")
    with pytest.raises(ResultError, match="missing"):
        calibration.calibration(tmp_path)


# RUN FAILURES
class Finished:
    def __init__(self, returncode, stdout=""):
        self.returncode = returncode
        self.stdout = stdout
        self.stderr = ""


def test_vvp_crash_fails(tmp_path, monkeypatch):
    results = iter([Finished(0), Finished(139, case("good")[:200])])
    monkeypatch.setattr(calibration.subprocess, "run", lambda *arguments, **options: next(results))
    with pytest.raises(ResultError, match="vvp exited 139"):
        calibration.simulate(tmp_path, "crash", "calibration_tb", [])


def test_vvp_time_out_fails(tmp_path, monkeypatch):
    def run(command, **options):
        if command[0] == "vvp":
            raise calibration.subprocess.TimeoutExpired(command, options["timeout"], output=b"parameters: x\n")
        return Finished(0)

    monkeypatch.setattr(calibration.subprocess, "run", run)
    with pytest.raises(ResultError, match="ran over"):
        calibration.simulate(tmp_path, "slow", "calibration_tb", [])
    assert (tmp_path / "slow.log").read_text() == "parameters: x\n"
