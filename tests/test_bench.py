import math
import re
from types import SimpleNamespace

import numpy as np

from test_measure import startup_record
import pytest

from flashadc import bench, controller, post, run, spice, taptable, toplevel
from flashadc.measure import LSB, MAIN_PERIOD

CORNER = spice.CORNERS["tt"]
VDD = CORNER.vdd
PS = 1e-12
STEP = 5 * PS  # sample spacing of the synthetic records
RAMP = 20 * PS  # edge width of the synthetic records


# RECORD HELPERS
def stepped(time, initial, changes):
    """Levels that move to each new value over RAMP, centred on the given time."""
    wave = np.full(time.size, float(initial))
    level = float(initial)
    for centre, value in changes:
        wave += (value - level) * np.clip((time - centre) / RAMP + 0.5, 0.0, 1.0)
        level = value
    return wave


def toggling(time, edges, start_high=False):
    changes = []
    level = start_high
    for edge in edges:
        level = not level
        changes.append((edge, VDD if level else 0.0))
    return stepped(time, VDD if start_high else 0.0, changes)


def write_wrdata(path, time, vectors):
    # wrdata repeats the time column ahead of every vector
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def setup_in(folder):
    return SimpleNamespace(folder=folder, corner=CORNER)


def pwl_points(line):
    text = line.replace("\n+", " ")
    inside = re.search(r"pwl\((.*)\)", text).group(1).split()
    assert len(inside) % 2 == 0
    return [(float(inside[index]), inside[index + 1]) for index in range(0, len(inside), 2)]


def source_arguments(line, kind):
    return [float(word) for word in re.search(rf"{kind}\((.*)\)", line).group(1).split()]


# TRIM NODES
@pytest.mark.parametrize("code, nodes", [
    (0, ["0", "0", "0", "0", "0"]),
    (1, ["vdd", "0", "0", "0", "0"]),
    (5, ["vdd", "0", "vdd", "0", "0"]),
    (16, ["0", "0", "0", "0", "vdd"]),
    (31, ["vdd", "vdd", "vdd", "vdd", "vdd"]),
])
def test_trim_nodes(code, nodes):
    assert bench.trim_nodes(code) == nodes


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_code_out_of_range_raises(code):
    with pytest.raises(ValueError):
        bench.trim_nodes(code)


# CROSSINGS
def test_sine_crossings_both_directions():
    frequency = 1e6
    time = np.linspace(0.0, 3.2e-6, 32001)
    wave = np.sin(2 * np.pi * frequency * time)
    first_rise = math.asin(0.5) / (2 * np.pi * frequency)
    first_fall = (np.pi - math.asin(0.5)) / (2 * np.pi * frequency)
    rises = bench.crossings(time, wave, 0.5, rising=True)
    falls = bench.crossings(time, wave, 0.5, rising=False)
    assert rises == pytest.approx(first_rise + np.arange(4) / frequency, abs=1e-12)
    assert falls == pytest.approx(first_fall + np.arange(3) / frequency, abs=1e-12)


def test_ramp_crossings_are_exact():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    wave = np.array([0.0, 0.4, 1.2, 0.4, 0.0])
    assert bench.crossings(time, wave, 0.6, True) == pytest.approx([1.25e-9], abs=1e-18)
    assert bench.crossings(time, wave, 0.6, False) == pytest.approx([2.75e-9], abs=1e-18)


def test_rising_search_ignores_falling_crossings():
    time = np.linspace(0.0, 1e-9, 11)
    falling = 1.2 - 1.2 * time / 1e-9
    assert bench.crossings(time, falling, 0.6, True).size == 0
    assert bench.crossings(time, falling, 0.6, False) == pytest.approx([0.5e-9], abs=1e-18)
    assert bench.crossings(time, falling[::-1], 0.6, False).size == 0


# BENCH CLOCK
def test_clock_without_seed_is_a_pulse():
    lines = bench.clock_source(CORNER, 10e-9)
    period = 1.0 / CORNER.fclk
    assert lines[1] == "rclk clk_source clk 50"
    assert lines[0].startswith("vclk clk_source 0 pulse(0 {vdd} ")
    delay, rise, fall, width, repeat = [float(word) for word in re.search(r"pulse\(0 \{vdd\} (.*)\)", lines[0])
                                        .group(1).split()]
    assert delay == pytest.approx(period / 4, rel=1e-4)
    assert rise == fall == pytest.approx(bench.CLOCK_EDGE)
    assert width + rise == pytest.approx(period / 2, rel=1e-4)
    assert repeat == pytest.approx(period, rel=1e-4)


def jittered_edges(seed, stop):
    lines = bench.clock_source(CORNER, stop, seed)
    assert lines[1] == "rclk clk_source clk 50"
    assert lines[0].startswith("vclk clk_source 0 pwl(")
    points = pwl_points(lines[0])
    assert points[0] == (0.0, "0")
    return points[1:]


def test_jittered_clock_edges():
    stop = 2e-6
    period = 1.0 / CORNER.fclk
    points = jittered_edges(7, stop)
    count = len(points) // 2
    assert len(points) == 2 * count
    assert count >= stop / (period / 2)

    starts = np.array([time for time, _ in points[0::2]])
    ends = np.array([time for time, _ in points[1::2]])
    for n in range(count):
        before, after = points[2 * n][1], points[2 * n + 1][1]
        assert (float(before), float(after)) == ((0.0, VDD) if n % 2 == 0 else (VDD, 0.0))
    assert np.all(np.diff([time for time, _ in points]) > 0)
    assert ends - starts == pytest.approx(np.full(count, bench.CLOCK_EDGE), abs=1.1 * PS)

    # centres about T/4 + n T/2
    deviation = 0.5 * (starts + ends) - (period / 4 + np.arange(count) * period / 2)
    rms = math.sqrt(np.mean(deviation ** 2))
    assert 0.8 * PS < rms < 1.2 * PS
    assert abs(np.mean(deviation)) < 0.1 * PS
    assert np.max(np.abs(deviation)) < 6 * bench.JITTER_RMS


def test_jitter_follows_the_seed():
    first = bench.clock_source(CORNER, 20e-9, 3)
    assert bench.clock_source(CORNER, 20e-9, 3) == first
    assert bench.clock_source(CORNER, 20e-9, 4) != first


# SPLIT LEVELS
@pytest.mark.parametrize("edges", [(3.0e-9, 4.25e-9), (4.25e-9, 3.0e-9)])
def test_edge_levels_hold_each_edge_level(edges):
    levels = (0.1125, -0.075)
    points = bench.edge_levels(edges, levels)
    times, values = zip(*points)
    assert np.all(np.diff(times) > 0)
    for edge, level in zip(edges, levels):
        assert np.interp(edge, times, values) == pytest.approx(level)
        for shift in (-50 * PS, 50 * PS):
            assert np.interp(edge + shift, times, values) == pytest.approx(level)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [20 * PS, *run.SKEW_WINDOW])
def test_skew_ramp_crosses_the_threshold_at_its_offset(edge, offset):
    schedule = controller.Schedule.after(3.75e-9, 2.10e-9, 3.35e-9, 2 * MAIN_PERIOD)
    threshold = -0.1125
    moment = schedule.edge(edge, 1)
    points = controller.level_points(schedule.switch(edge, 1), moment, 0.15, run.skew_ramp(threshold, offset))
    times, values = zip(*points)
    assert np.all(np.diff(times) > 0)
    crossing = moment + offset
    assert np.interp(crossing, times, values) == pytest.approx(threshold, abs=1e-9)
    slope = (np.interp(crossing + PS, times, values) - np.interp(crossing - PS, times, values)) / (2 * PS)
    assert slope == pytest.approx(run.SKEW_SLOPE, rel=1e-6)


# WORDS
MAIN_START = 0.4e-9  # s, first main rising edge
SUB_DELAY = 60 * PS  # s, clk_r leaf edge after the main rising edge
SUB_F_DELAY = 75 * PS  # s, clk_f leaf edge after the main rising edge, apart from the clk_r one
MAIN_CYCLES = 14
CODES = [0, 3, 15, 7, 8, 1, 12, 9, 4, 14, 2, 11, 6, 10, 5]  # before the first main edge, then after each
BUBBLE = (8, 13)  # segment and extra bit set in it


def words_record(folder, sub_start_high=False, vectors=18):
    main_rises = MAIN_START + MAIN_PERIOD * np.arange(MAIN_CYCLES)
    main_edges = np.sort(np.concatenate([main_rises, main_rises + MAIN_PERIOD / 2]))
    time = np.arange(0.0, main_rises[-1] + MAIN_PERIOD / 2 + 0.2e-9, STEP)
    main = toggling(time, main_edges)
    sub = toggling(time, main_rises + SUB_DELAY, sub_start_high)
    sub_f = toggling(time, main_rises + SUB_F_DELAY, not sub_start_high)

    # data settle 40 ps after each main rising edge
    bits = []
    for k in bench.SLICES:
        levels = [VDD if k <= code or (segment, k) == BUBBLE else 0.0 for segment, code in enumerate(CODES)]
        changes = [(rise + 40 * PS, level) for rise, level in zip(main_rises, levels[1:])]
        bits.append(stepped(time, levels[0], changes))
    write_wrdata(folder / "adc_words.txt", time, ([main, sub, sub_f] + bits)[:vectors])
    return main_rises


@pytest.mark.parametrize("sub_start_high", [False, True])
def test_words_and_their_sampling_edges(tmp_path, sub_start_high):
    main_rises = words_record(tmp_path, sub_start_high)
    settle = main_rises[5] + 0.1e-9
    samples, codes, edges = bench.read_words(setup_in(tmp_path), "adc", settle)

    # a word at main edge n was captured at the main fall before it, when the leaves had last moved at
    # main edge n - 1, so the own leaf's rising edge is the one at main edge n - 2; a falling
    # comparator's is the clk_f leaf's, not the clk_r leaf's falling edge
    read = range(6, MAIN_CYCLES)
    expected_codes = [CODES[n] + (1 if n == BUBBLE[0] else 0) for n in read]
    assert list(codes) == expected_codes
    sub_high = [(n % 2 == 1) != sub_start_high for n in read]
    assert edges == ["fall" if high else "rise" for high in sub_high]
    delays = [SUB_F_DELAY if high else SUB_DELAY for high in sub_high]
    assert samples == pytest.approx([main_rises[n - 2] + delay for n, delay in zip(read, delays)], abs=1e-15)


def test_words_read_before_the_main_edge(tmp_path):
    main_rises = words_record(tmp_path)
    _, codes, _ = bench.read_words(setup_in(tmp_path), "adc", main_rises[-3] - 0.1e-9)
    # the data for main edge n changes just after edge n, so reading late would give the next code
    assert list(codes) == CODES[MAIN_CYCLES - 3:MAIN_CYCLES]


def test_no_words_after_settle_raises(tmp_path):
    main_rises = words_record(tmp_path)
    with pytest.raises(spice.SimulationError):
        bench.read_words(setup_in(tmp_path), "adc", main_rises[-1] + 0.1e-9)


def test_words_file_with_wrong_columns_raises(tmp_path):
    words_record(tmp_path, vectors=17)
    with pytest.raises(spice.SimulationError):
        bench.read_words(setup_in(tmp_path), "adc", 0.0)


def test_missing_words_file_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.read_words(setup_in(tmp_path), "adc", 0.0)


# DECISIONS
SUB_PERIOD = 2 * MAIN_PERIOD
SUB_EDGES = 0.5e-9 + MAIN_PERIOD * np.arange(6)  # s, alternating edges of the clk_r leaf
PHASE_LAG = 20 * PS  # s, clk_f leaf edge after the opposite clk_r leaf edge
DECISION_DELAY = 150 * PS  # s, comparator output after its own edge


def decisions_record(folder, start_high=False, edges=SUB_EDGES):
    time = np.arange(0.0, edges[-1] + 0.4e-9, STEP)
    sub = toggling(time, edges, start_high)
    sub_f = toggling(time, edges + PHASE_LAG, not start_high)
    rises = [edge for index, edge in enumerate(edges) if (index % 2 == 0) != start_high]
    falls = [edge + PHASE_LAG for index, edge in enumerate(edges) if (index % 2 == 0) == start_high]

    generator = np.random.default_rng(11)
    rise_bits = generator.integers(0, 2, (len(rises), 15))
    fall_bits = generator.integers(0, 2, (len(falls), 15))
    vectors = [sub, sub_f]
    for own, bits in ((rises, rise_bits), (falls, fall_bits)):
        for k in range(15):
            changes = [(edge + DECISION_DELAY, VDD * bits[index, k]) for index, edge in enumerate(own)]
            vectors.append(stepped(time, 0.0, changes))
    write_wrdata(folder / "array_decisions.txt", time, vectors)
    return rises, falls, rise_bits, fall_bits


@pytest.mark.parametrize("start_high", [False, True])
def test_decisions_read_before_the_last_edge(tmp_path, start_high):
    rises, falls, rise_bits, fall_bits = decisions_record(tmp_path, start_high)
    rise, fall = bench.read_decisions(setup_in(tmp_path), "array")

    # the draw must tell the last decision from the one before and the rising side from the falling one
    assert list(rise_bits[-2]) != list(rise_bits[-1]) and list(fall_bits[-2]) != list(fall_bits[-1])
    assert list(rise_bits[-2]) != list(fall_bits[-2])
    assert rise == list(rise_bits[-2])
    assert fall == list(fall_bits[-2])


@pytest.mark.parametrize("start_high", [False, True])
def test_decision_edges_are_the_last_but_one(tmp_path, start_high):
    rises, falls, _, _ = decisions_record(tmp_path, start_high)
    rise_edge, fall_edge = bench.decision_edges(setup_in(tmp_path), "array")
    assert rise_edge == pytest.approx(rises[-2], abs=1e-15)
    assert fall_edge == pytest.approx(falls[-2], abs=1e-15)


@pytest.mark.parametrize("start_high", [False, True])  # one edge short of rising, then of falling
@pytest.mark.parametrize("reader", [bench.read_decisions, bench.decision_edges])
def test_too_few_sub_clock_edges_raise(tmp_path, start_high, reader):
    rises, falls, _, _ = decisions_record(tmp_path, start_high, SUB_EDGES[:3])
    assert sorted([len(rises), len(falls)]) == [1, 2]
    with pytest.raises(spice.SimulationError):
        reader(setup_in(tmp_path), "array")


def test_decisions_file_with_wrong_columns_raises(tmp_path):
    # one leaf and the decisions, as a record of the one-phase slice held them
    time = np.arange(0.0, 1e-9, STEP)
    write_wrdata(tmp_path / "array_decisions.txt", time, [time * 0.0] * 31)
    with pytest.raises(spice.SimulationError):
        bench.read_decisions(setup_in(tmp_path), "array")


# INPUT SOURCES
@pytest.mark.parametrize("start_time", [-3 * SUB_PERIOD, 0.0, 123e-9])
def test_ramp_sources(start_time):
    stop = 80e-9
    slope = run.RAMP_STEP / SUB_PERIOD
    positive, negative = run.ramp_sources(start_time, stop, slope)
    assert positive.startswith("vsp vinp_source 0 pwl(") and negative.startswith("vsn vinn_source 0 pwl(")
    first = run.RAMP_START + slope * start_time
    last = first + slope * stop
    for line, sign in ((positive, 1), (negative, -1)):
        begin, begin_level, end, end_level = source_arguments(line, "pwl")
        assert (begin, end) == (0.0, pytest.approx(stop))
        assert begin_level == pytest.approx(bench.COMMON_MODE + sign * first / 2, abs=1e-6)
        assert end_level == pytest.approx(bench.COMMON_MODE + sign * last / 2, abs=1e-6)


@pytest.mark.parametrize("frequency, start, phase", [
    (390e6, 0.0, 0.0),
    (390e6, -7.5e-9, 27.0),
    (210e6, 10e-9, 36.0),
])
def test_sine_sources(frequency, start, phase):
    amplitude = 7.55 * LSB
    positive, negative = bench.sine_sources(amplitude, frequency, start)
    assert positive.startswith("vsp vinp_source 0 sin(") and negative.startswith("vsn vinn_source 0 sin(")
    for line, sign in ((positive, 1), (negative, -1)):
        offset, peak, line_frequency, delay, damping, line_phase = source_arguments(line, "sin")
        assert offset == bench.COMMON_MODE
        assert peak == pytest.approx(sign * amplitude / 2, abs=1e-6)
        assert line_frequency == pytest.approx(frequency)
        assert (delay, damping) == (0.0, 0.0)
        assert 0.0 <= line_phase < 360.0
        assert line_phase == pytest.approx(phase, abs=1e-5)

        # at record time zero the source stands where the tone is at start
        value = offset + peak * math.sin(math.radians(line_phase))
        wanted = bench.COMMON_MODE + sign * amplitude / 2 * math.sin(2 * math.pi * frequency * start)
        assert value == pytest.approx(wanted, abs=1e-5)


# SAR REFERENCE
def comparator_array(step_lsb, seed=7):
    """Rising and falling thresholds that move by step_lsb a trim code, with a seeded offset at code 16.

    The offsets stay two codes inside the trim range, so no code ends at a rail.
    """
    generator = np.random.default_rng(seed)
    offsets = generator.uniform(-14.0, 14.0, 30) * step_lsb * LSB

    def threshold(index, code):
        return bench.THRESHOLDS[index % 15] + offsets[index] + step_lsb * LSB * (code - 16)

    def fake_run(setup, name, levels, trims):
        rise = [int(levels[k] > threshold(k, trims[k][0])) for k in range(15)]
        fall = [int(levels[k] > threshold(15 + k, trims[k][1])) for k in range(15)]
        return rise, fall

    return threshold, fake_run


def controlled_array(threshold):
    """A stand-in for the controlled run: each lane's program sees comparators with the given thresholds."""
    def fake_run(setup, name, programs, periods=1):
        results = {}
        for edge, first in (("rise", 0), ("fall", 15)):
            def decide(probe, first=first):
                return [int(level > threshold(first + k, code)) for k, (level, code) in enumerate(list(probe))]
            results[edge] = programs[edge](SimpleNamespace(kind=edge, decide=decide))
        return SimpleNamespace(rise=results["rise"], fall=results["fall"], steps=[SimpleNamespace(kind="rise", index=9)],
                               comparison=lambda setup: {"decisions": 150, "late": 0})

    return fake_run


@pytest.mark.parametrize("path", ["fresh", "controlled"])
@pytest.mark.parametrize("step_lsb", [0.10, 0.16, 0.25])
def test_sar_rounds_to_the_nearest_code(monkeypatch, step_lsb, path):
    # a tap table of its own, with about 5.5 units a LSB, so the half step does not follow the sizing
    monkeypatch.setattr(taptable, "load", lambda *args: {k: (5.5 * (k - 8), 5.9 * (k - 8)) for k in range(1, 16)})
    threshold, fake_run = comparator_array(step_lsb)
    if path == "fresh":
        monkeypatch.setattr(bench, "array_run", fake_run)
        trims = bench.sar_fresh(None)
    else:
        monkeypatch.setattr(controller, "run", controlled_array(threshold))
        trims = bench.sar(None)
    half = np.array(bench.sar_levels()) - bench.THRESHOLDS
    assert np.all((half > 0.07 * LSB) & (half < 0.1 * LSB))

    codes = [trims[k][0] for k in range(15)] + [trims[k][1] for k in range(15)]
    residual = np.array([threshold(index, code) - bench.THRESHOLDS[index % 15]
                         for index, code in enumerate(codes)])
    half = np.concatenate([half, half])
    assert np.all(residual > half - step_lsb * LSB) and np.all(residual < half)
    # a truncating SAR would leave up to a whole step, a wrong-signed offset one and a half
    assert np.max(np.abs(residual)) < max(0.1, step_lsb - 0.07) * LSB


def test_sar_levels_need_a_rising_tap_table():
    table = {k: (5.0 * (k - 8), 5.5 * (k - 8)) for k in range(1, 16)}
    assert np.allclose(np.array(bench.sar_levels(table)) - bench.THRESHOLDS, 0.25 * LSB * (1 / 5.0 + 1 / 5.5))
    table[9] = (table[7][0], table[9][1])
    with pytest.raises(ValueError):
        bench.sar_levels(table)


def test_documented_reference_levels_are_the_benches():
    # doc/calibration.rst, Reference levels: a row of k, V_k (mV), h_k (mV), h_k (LSB), V_k + h_k (mV)
    text = (spice.ROOT / "doc" / "calibration.rst").read_text()
    section = text.split("Reference levels\n----------------\n")[1].split("\nTiming\n")[0]
    rows = re.findall(r"^   \* - (.+)\n     - (.+)\n     - (.+)\n     - (.+)\n     - (.+)$", section, re.M)[1:]
    assert [int(row[0]) for row in rows] == list(range(1, 16))
    levels = np.array(bench.sar_levels())
    half = levels - bench.THRESHOLDS
    expected = np.column_stack([bench.THRESHOLDS / 1e-3, half / 1e-3, half / LSB, levels / 1e-3])
    table = np.array([[float(word) for word in row[1:]] for row in rows])
    assert np.allclose(table, expected, rtol=0, atol=[0.05, 0.005, 0.0005, 0.005])  # half the last printed digit


# START-UP FIGURE
def startup_file(folder, toggle_start, stop=45e-9, step=10 * PS):
    time, supply, rise, fall = startup_record(toggle_start, stop, supply=VDD, step=step)
    write_wrdata(folder / "startup.txt", time, [supply, rise, fall])


def test_startup_of_a_healthy_divider(tmp_path, capsys):
    startup_file(tmp_path, 10.1e-9)
    post.startup(tmp_path)
    output = capsys.readouterr().out
    assert "divider_cycles = 5" in output.splitlines()
    assert spice.values(output, ["divider_cycles", "divider_cycles_simulated"]) == {
        "divider_cycles": 5.0, "divider_cycles_simulated": 32.0}
    assert "never toggled" not in output


def test_startup_of_a_dead_divider(tmp_path, capsys):
    startup_file(tmp_path, None)
    post.startup(tmp_path)
    output = capsys.readouterr().out
    assert "divider_cycles = 32" in output.splitlines()
    assert spice.values(output, ["divider_cycles"])["divider_cycles"] == 32.0
    assert any(line.startswith("startup:") and "never toggled" in line for line in output.splitlines())


def test_startup_without_a_record_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        post.startup(tmp_path)


# TOP LEVEL
def test_top_level_feeds_each_slice_both_phases():
    text = toplevel.netlist({k: (0.0, 0.0) for k in bench.SLICES}).replace("\n+", "")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "xc"}
    assert lines["xdivider"] == ["xdivider", "clk", "clk_main", "clk_r", "clk_f", "vdd", "vss", "clock_divider"]
    for tree, root, leaf in (("xtree_rise", "clk_r", "sub"), ("xtree_fall", "clk_f", "sub_f"),
                             ("xtree_main", "clk_main", "main")):
        assert lines[tree][1:18] == [root] + [f"{leaf}_{k}" for k in range(1, 17)]
    assert lines["xleaf_dummy"] == ["xleaf_dummy", "sub_16", "sub_f_16", "main_16", "vdd", "vss", "leaf_dummy"]
    for k in bench.SLICES:
        assert lines[f"xslice_{k}"][1:5] == ["vinp", "vinn", f"sub_{k}", f"sub_f_{k}"]
        assert lines[f"xmux_{k}"][3:5] == [f"sub_{k}", f"main_{k}"]
        assert lines[f"cw_sub_f_{k}"][1] == f"sub_f_{k}"
