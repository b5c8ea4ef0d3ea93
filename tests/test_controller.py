import sys
import textwrap
from types import SimpleNamespace

import numpy as np
import pytest

from flashadc import array, controller, spice
from flashadc.controller import RAMP, READ_LEAD, TRIM_LEAD, Schedule

CORNER = spice.CORNERS["tt"]
VDD = CORNER.vdd
PERIOD = 2.5e-9  # s, sub-clock at 800 MHz
LAST_RISE = 2.10e-9  # s, edges seen before the start-up halt
LAST_FALL = 3.35e-9
START = 1.5 * PERIOD


def schedule():
    return Schedule.after(START, LAST_RISE, LAST_FALL, PERIOD)


# SCHEDULE
def test_first_edges_follow_the_start_up_halt():
    plan = schedule()
    assert plan.rise == pytest.approx(LAST_RISE + PERIOD)
    assert plan.fall == pytest.approx(LAST_FALL + PERIOD)
    for edge in array.EDGES:
        assert plan.switch(edge, 0) > START
        assert plan.edge(edge, 3) - plan.edge(edge, 2) == pytest.approx(PERIOD)


def test_switch_sits_between_the_other_edge_and_the_own_edge():
    plan = schedule()
    for index in range(4):
        rise, fall = plan.edge("rise", index), plan.edge("fall", index)
        assert plan.switch("rise", index) == pytest.approx(0.5 * (fall - PERIOD + rise) + 0.1e-9)
        assert plan.switch("fall", index) == pytest.approx(0.5 * (rise + fall) + 0.1e-9)
        assert fall - PERIOD < plan.switch("rise", index) < rise - 0.4e-9
        assert rise < plan.switch("fall", index) < fall - 0.4e-9


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_read_comes_after_the_latch_shuts_and_before_the_next_switch(edge, other):
    plan = schedule()
    for index in range(3):
        own = plan.edge(edge, index)
        shut = min(plan.edge(other, count) for count in range(-1, 5) if plan.edge(other, count) > own)
        assert shut < plan.read(edge, index) == pytest.approx(plan.switch(edge, index + 1) - READ_LEAD)
        assert plan.read(edge, index) < plan.edge(edge, index + 1) - 0.4e-9


@pytest.mark.parametrize("edge, other", [("rise", "fall"), ("fall", "rise")])
def test_trim_change_falls_late_in_the_evaluation(edge, other):
    plan = schedule()
    for index in range(3):
        own = plan.edge(edge, index)
        reset = min(plan.edge(other, count) for count in range(-1, 5) if plan.edge(other, count) > own)
        assert plan.trim(edge, index) == pytest.approx(reset - TRIM_LEAD)
        assert plan.switch(edge, index) < own + 0.9e-9 < plan.trim(edge, index) < reset


@pytest.mark.parametrize("last_rise, last_fall", [(4.0e-9, 3.35e-9), (0.0, 3.35e-9), (0.2e-9, 3.35e-9)])
def test_edges_that_do_not_fit_raise(last_rise, last_fall):
    with pytest.raises(spice.SimulationError):
        Schedule.after(START, last_rise, last_fall, PERIOD)


# INPUT LEVELS AND TRIMS
def test_static_level_ramps_from_the_held_value():
    assert controller.level_points(4.0e-9, 4.6e-9, 0.01, 0.05) == [(4.0e-9, 0.01), (4.0e-9 + RAMP, 0.05)]


def test_ramp_level_follows_its_edge():
    points = controller.level_points(4.0e-9, 4.6e-9, 0.0, ((-60e-12, 0.1), (40e-12, 0.2)))
    expected = [(4.0e-9, 0.0), (4.0e-9 + RAMP, 0.1), (4.54e-9, 0.1), (4.64e-9, 0.2)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-18)


def test_ramp_before_the_switch_raises():
    with pytest.raises(ValueError):
        controller.level_points(4.0e-9, 4.6e-9, 0.0, ((-0.58e-9, 0.1), (0.0, 0.2)))


def pwl_words(command):
    words = command.split("[ ")[1].rstrip(" ]").split()
    return [(float(words[index]), float(words[index + 1])) for index in range(0, len(words), 2)]


def test_level_commands_start_where_the_last_level_stands():
    levels = [0.001 * k for k in array.SLICES]
    inputs = controller.Inputs(CORNER, levels, {"rise": [16] * 15, "fall": [16] * 15})
    commands, corners = inputs.level_commands(3.0e-9, 4.0e-9, 4.6e-9, [-0.05] * 15)
    assert len(commands) == 30 and corners == [pytest.approx(4.0e-9), pytest.approx(4.0e-9 + RAMP)]
    assert commands[0].startswith("alter @vp1[pwl] = [ ") and commands[1].startswith("alter @vn1[pwl] = [ ")
    assert pwl_words(commands[0]) == [(3.0e-9, pytest.approx(0.6005)), (4.0e-9, pytest.approx(0.6005)),
                                      (pytest.approx(4.05e-9), pytest.approx(0.575))]
    assert pwl_words(commands[1])[-1] == (pytest.approx(4.05e-9), pytest.approx(0.625))

    # half way up the ramp the held value is the mean of the two levels
    commands, corners = inputs.level_commands(4.025e-9, 5.0e-9, 5.6e-9, [0.0] * 15)
    assert pwl_words(commands[0]) == [(pytest.approx(4.025e-9), pytest.approx(0.6 + 0.5 * (0.001 - 0.05) / 2)),
                                      (pytest.approx(4.05e-9), pytest.approx(0.575)),
                                      (pytest.approx(5.0e-9), pytest.approx(0.575)),
                                      (pytest.approx(5.05e-9), pytest.approx(0.6))]
    assert len(corners) == 3


def test_held_level_needs_no_command():
    inputs = controller.Inputs(CORNER, [0.01] * 15, {"rise": [16] * 15, "fall": [16] * 15})
    levels = [0.01] * 15
    levels[6] = 0.02
    commands, corners = inputs.level_commands(3.0e-9, 4.0e-9, 4.6e-9, levels)
    assert [command.split()[1] for command in commands] == ["@vp7[pwl]", "@vn7[pwl]"]
    assert corners == [pytest.approx(4.0e-9), pytest.approx(4.0e-9 + RAMP)]


def test_switch_inside_a_programmed_level_raises():
    inputs = controller.Inputs(CORNER, [0.0] * 15, {"rise": [16] * 15, "fall": [16] * 15})
    inputs.level_commands(3.0e-9, 4.0e-9, 4.6e-9, [((-0.1e-9, 0.01), (0.1e-9, 0.03))] * 15)
    with pytest.raises(ValueError):
        inputs.level_commands(4.1e-9, 4.6e-9, 5.8e-9, [0.0] * 15)


def test_trim_commands_change_only_the_bits_that_move():
    inputs = controller.Inputs(CORNER, [0.0] * 15, {"rise": [16] * 15, "fall": [16] * 15})
    codes = [16] * 15
    codes[2] = 24
    codes[14] = 15
    commands = inputs.trim_commands("rise", codes)
    assert sorted(commands) == sorted([
        f"alter vtrim_rise_3_3 dc={VDD}",
        f"alter vtrim_rise_15_0 dc={VDD}", f"alter vtrim_rise_15_1 dc={VDD}", f"alter vtrim_rise_15_2 dc={VDD}",
        f"alter vtrim_rise_15_3 dc={VDD}", "alter vtrim_rise_15_4 dc=0.0"])
    assert inputs.trim_commands("rise", codes) == []
    assert inputs.trim_commands("fall", [16] * 15) == []


def test_deck_drives_every_trim_bit_from_its_own_source():
    body = controller.deck(CORNER, [0.0] * 15, {"rise": [16] * 15, "fall": [5] * 15})
    sources = [line.split() for line in body.splitlines() if line.startswith("vtrim_")]
    assert len(sources) == 150
    assert ["vtrim_rise_1_4", "trim_rise_1_4", "0", str(VDD)] in sources
    assert ["vtrim_fall_7_2", "trim_fall_7_2", "0", str(VDD)] in sources
    assert ["vtrim_fall_7_1", "trim_fall_7_1", "0", "0.0"] in sources
    slices = [line.split() for line in body.replace("\n+", "").splitlines() if line.startswith("xs")]
    assert len(slices) == 15
    for words in slices:
        k = words[0][2:]
        assert words[3:5] == [f"sub_{k}", f"sub_f_{k}"]
        assert words[5:15] == [f"trim_{edge}_{k}_{bit}" for edge in array.EDGES for bit in array.BITS]
        assert words[-3:] == ["vdd", "0", "slice"]
    assert "xdivider clk clk_main clk_r clk_f vdd 0 clock_divider" in body
    assert ".tran 20p" in body and "uic" in body
    saved = body.replace("\n+", "").split(".save ")[1].splitlines()[0].split()
    assert saved[:2] == ["v(sub_1)", "v(sub_f_1)"] and len(saved) == 32


# READING DECISIONS
def record(columns):
    time = np.linspace(0.0, 10e-9, 1001)
    waves = np.zeros((time.size, len(columns)))
    for index, steps in enumerate(columns):
        for moment, level in steps:
            waves[time >= moment, index] = level
    return time, waves


def test_decisions_read_from_a_record():
    time, waves = record([[(2e-9, VDD)], [(2e-9, VDD), (5e-9, 0.0)], []])
    assert controller.decisions_at(time, waves, [4e-9, 4e-9, 4e-9], CORNER.half) == [1, 1, 0]
    assert controller.decisions_at(time, waves, [6e-9, 6e-9, 6e-9], CORNER.half) == [1, 0, 0]


def test_read_outside_the_record_raises():
    time, waves = record([[(2e-9, VDD)]])
    with pytest.raises(spice.SimulationError):
        controller.decisions_at(time, waves, [11e-9], CORNER.half)


def write_record(path, time, waves):
    columns = []
    for index in range(waves.shape[1]):
        columns += [time, waves[:, index]]
    np.savetxt(path, np.column_stack(columns))


def test_comparison_counts_decisions_that_change(tmp_path):
    plan = Schedule(2.0e-9, 3.25e-9, PERIOD)
    time = np.linspace(0.0, 12e-9, 2401)
    waves = np.zeros((time.size, 32))  # two leaves, then 15 rising and 15 falling decisions
    # rising comparator 1 decides 1 late in its evaluation and falls back before the next own edge
    waves[(time > plan.other("rise", 1, True) - 0.1e-9) & (time < plan.edge("rise", 2) - 0.2e-9), 2] = VDD
    # rising comparator 2 decided 1 at edge 0 and holds it through edge 1
    waves[time > plan.edge("rise", 0) + 0.2e-9, 3] = VDD
    # falling comparator 1 would count if the rising reads took the falling columns
    waves[:, 17] = VDD
    write_record(tmp_path / "record.txt", time, waves)
    decisions = [0] * 15
    decisions[0] = decisions[1] = 1
    outcome = controller.Outcome(None, None, plan, [controller.Step("rise", 1, None, decisions, True)],
                                 tmp_path / "record.txt")
    counts = outcome.comparison(SimpleNamespace(corner=CORNER))
    assert counts == {"decisions": 15, "repeated": 15, "open": 1, "late": 1, "repeat": 1}


def test_comparison_without_a_record_raises(tmp_path):
    outcome = controller.Outcome(None, None, schedule(), [], tmp_path / "missing.txt")
    with pytest.raises(spice.SimulationError):
        outcome.comparison(SimpleNamespace(corner=CORNER))


# REPLIES
def test_halt_reply_passes():
    text = ("1 : condition met: stop  when time = 4.1e-09\ndoAnalyses: pause requested\n\nsimulation interrupted\n"
            "ngspice 7 -> print now\nnow = 4.100000e-09")
    assert controller.check_reply(text, "test") == text


@pytest.mark.parametrize("line", [
    "Error: no such device or model name vp16",
    "Error: measure  d_3  find(AT) : out of interval",
    " meas tran d_3 find v(q_rise_3) at=5e-09 failed!",
    "bogus: no such command available in ngspice",
    "doAnalyses: TRAN:  Timestep too small; time = 4.1e-09, timestep = 1e-21: trouble with node inp_3",
])
def test_error_in_a_reply_raises(line):
    with pytest.raises(spice.SimulationError):
        controller.check_reply(f"ngspice 7 -> alter\n{line}\n", "test")


FAKE = """
import sys
mode = sys.argv[1]
now = 0.0
stops = 31  # one entry a saved vector comes first
if mode == "silent":
    sys.exit(0)
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        if mode == "cut":
            sys.exit(0)
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "stop":
        now = float(words[2].split("=")[1])
    elif words[0] in ("run", "resume") and mode != "unmet":
        stops += 1
        print(f"{stops:<2d}: condition met: stop  when time = {now:e}", flush=True)
    elif words[0] == "print" and words[1] == "now":
        if mode == "garbled":
            print("now = 4.1e-0?", flush=True)
        else:
            print(f"now = {now * (1.01 if mode == 'late' else 1.0):.10e}", flush=True)
    elif words[0] == "meas":
        if mode == "error":
            print(f"Error: measure {words[2]} find(AT) : out of interval", flush=True)
        else:
            print(f"{words[2]}                   =  1.2e+00", flush=True)
    elif words[0] == "quit":
        break
"""


def fake_session(tmp_path, monkeypatch, mode):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(textwrap.dedent(FAKE))
    monkeypatch.setattr(controller.spice, "write_spiceinit", lambda folder: None)
    setup = SimpleNamespace(folder=tmp_path, header="* models\n", netlist=tmp_path / "cells.spice", corner=CORNER)
    return controller.Session(setup, "fake", "* body", program=(sys.executable, str(script), mode, "--"))


def test_session_halts_and_reads(tmp_path, monkeypatch):
    session = fake_session(tmp_path, monkeypatch, "good")
    try:
        session.advance([4.1e-9, 5.3e-9], first=True)
        assert session.values(["meas tran d_1 find v(q_rise_1) at=4e-9"], ["d_1"]) == {"d_1": 1.2}
    finally:
        session.close()
    log = (tmp_path / "fake.log").read_text()
    assert "@@reply 3" in log and "32: condition met" in log and "33: condition met" in log
    assert (tmp_path / "fake.sp").read_text().startswith("fake\n* models\n")


@pytest.mark.parametrize("mode", ["silent", "cut", "garbled", "late", "error", "unmet"])
def test_missing_or_garbled_reply_raises(tmp_path, monkeypatch, mode):
    session = fake_session(tmp_path, monkeypatch, mode)
    try:
        with pytest.raises(spice.SimulationError):
            session.advance([4.1e-9], first=True)
            session.values(["meas tran d_1 find v(q_rise_1) at=4e-9"], ["d_1"])
    finally:
        session.close()


# LANES
def test_lane_hands_probes_over_and_returns_its_result():
    def program(lane):
        first = lane.decide([(0.0, 16)] * 15)
        second = lane.decide([(0.1, 8)] * 15)
        return first + second

    lane = controller.Lane("rise", program)
    assert lane.start() == [(0.0, 16)] * 15
    assert lane.answer([1] * 15) == [(0.1, 8)] * 15
    assert lane.answer([0] * 15) is None
    assert lane.done and lane.result == [1] * 15 + [0] * 15


def test_lane_error_reaches_the_controller():
    lane = controller.Lane("fall", lambda lane: lane.decide([(0.0, 32)] * 15))
    with pytest.raises(ValueError):
        lane.start()


def test_abandoned_lane_raises_in_its_search():
    seen = []

    def program(lane):
        try:
            lane.decide([(0.0, 16)] * 15)
        except spice.SimulationError as error:
            seen.append(error)
            raise

    lane = controller.Lane("rise", program)
    lane.start()
    lane.abandon(spice.SimulationError("stopped"))
    lane.thread.join()
    assert len(seen) == 1 and isinstance(lane.error, spice.SimulationError)
