import math

import numpy as np
import pytest

from flashadc.measure import (
    LSB,
    MAIN_PERIOD,
    THRESHOLDS,
    Sine,
    count_wrong_codes,
    fit_delay,
    ideal_code,
    offset_time_error,
    quantization_rms_lsb,
    ramp_linearity,
    sampling_skew,
    instant_error_rms_lsb,
    skew_error_rms_lsb,
    sndr_budget_db,
    sndr_db,
    startup_cycles,
    transition_difference,
    trim_residual_max_lsb,
    wrong_codes,
)
from flashadc.run import TONES

SAMPLE_RATE = 800e6
BENCH_SAMPLES = {name: count for name, _, _, count, _ in TONES}
PS = 1e-12


# RAMP HELPERS
def ramp_record(rise_lsb=None, fall_lsb=None, step_lsb=0.01, start_lsb=-8.5, stop_lsb=8.5, grid_offset_lsb=0.0):
    """Both edges sample the same voltage grid; thresholds are given in LSB."""
    rise = THRESHOLDS / LSB if rise_lsb is None else np.asarray(rise_lsb)
    fall = THRESHOLDS / LSB if fall_lsb is None else np.asarray(fall_lsb)
    first = math.ceil((start_lsb - grid_offset_lsb) / step_lsb)
    last = math.floor((stop_lsb - grid_offset_lsb) / step_lsb)
    grid = np.arange(first, last + 1) * step_lsb + grid_offset_lsb
    voltage = np.repeat(grid, 2) * LSB
    edges = ["rise", "fall"] * grid.size
    codes = np.empty(voltage.size, dtype=int)
    codes[0::2] = np.sum(rise[None, :] < grid[:, None], axis=1)
    codes[1::2] = np.sum(fall[None, :] < grid[:, None], axis=1)
    return voltage, codes, edges


def shifted(changes):
    thresholds = THRESHOLDS / LSB
    for k, shift in changes.items():
        thresholds[k - 1] += shift
    return thresholds


# LINEARITY
def test_ideal_code_counts_thresholds_below():
    assert ideal_code(THRESHOLDS).tolist() == list(range(15))
    assert ideal_code(THRESHOLDS + 1e-6).tolist() == list(range(1, 16))
    assert ideal_code([-1.0, 0.0, 1.0]).tolist() == [0, 7, 15]
    for garbled in (None, [], [math.nan], ["a"]):
        with pytest.raises(ValueError):
            ideal_code(garbled)


def test_ideal_ramp_is_linear():
    result = ramp_linearity(*ramp_record())
    for edge in ("rise", "fall"):
        assert np.all(np.abs(result.inl[edge]) <= 0.005 + 1e-9)
        assert np.all(np.abs(result.dnl[edge]) <= 0.01 + 1e-9)
        assert result.dnl[edge].size == 14
    assert result.missing_codes == 0
    assert result.codes_seen == 16


@pytest.mark.parametrize("bad_edge, other_edge", [("rise", "fall"), ("fall", "rise")])
def test_inl_sign_found_on_its_edge(bad_edge, other_edge):
    thresholds = {bad_edge: shifted({5: -0.9}), other_edge: shifted({3: +0.6})}
    result = ramp_linearity(*ramp_record(thresholds["rise"], thresholds["fall"]))
    assert result.inl[bad_edge][4] == pytest.approx(-0.9, abs=0.01)
    assert result.inl[other_edge][4] == pytest.approx(0.0, abs=0.01)
    assert result.inl[other_edge][2] == pytest.approx(0.6, abs=0.01)
    assert result.inl_worst.edge == bad_edge
    assert result.inl_worst.code == 5
    assert result.inl_worst.value == pytest.approx(-0.9, abs=0.01)
    assert result.inl_max_lsb == pytest.approx(0.9, abs=0.01)


@pytest.mark.parametrize("bad_edge, other_edge", [("rise", "fall"), ("fall", "rise")])
def test_dnl_worst_keeps_sign_and_edge(bad_edge, other_edge):
    thresholds = {bad_edge: shifted({6: 0.4, 7: 0.2}), other_edge: shifted({10: -0.25})}
    result = ramp_linearity(*ramp_record(thresholds["rise"], thresholds["fall"]))
    assert result.dnl[bad_edge][4] == pytest.approx(0.4, abs=0.02)
    assert result.dnl[other_edge][8] == pytest.approx(-0.25, abs=0.02)
    assert (result.dnl_worst.edge, result.dnl_worst.code) == (bad_edge, 5)
    assert result.dnl_worst.value == pytest.approx(0.4, abs=0.02)


def test_zero_width_code_is_missing_on_one_edge():
    rise = THRESHOLDS / LSB
    rise[7] = rise[8]
    result = ramp_linearity(*ramp_record(rise_lsb=rise))
    assert result.missing == (8,)
    assert result.missing_codes == 1
    assert result.codes_seen == 16
    assert result.dnl["rise"][7] == pytest.approx(-1.0)
    assert result.dnl["rise"][6] == pytest.approx(1.0)
    assert result.dnl_max_lsb == pytest.approx(1.0)


def test_code_absent_on_both_edges():
    thresholds = THRESHOLDS / LSB
    thresholds[7] = thresholds[8]
    result = ramp_linearity(*ramp_record(thresholds, thresholds))
    assert result.missing == (8,)
    assert result.codes_seen == 15


def test_bubble_takes_last_low_sample():
    voltage = np.linspace(-0.31, 0.31, 63)
    codes = ideal_code(voltage)
    index = int(np.flatnonzero(codes == 9)[0])
    codes[index - 3] = 9  # early bubble below the transition
    record_voltage = np.repeat(voltage, 2)
    record_codes = np.repeat(codes, 2)
    result = ramp_linearity(record_voltage, record_codes, ["rise", "fall"] * voltage.size)
    expected = 0.5 * (voltage[index - 1] + voltage[index])
    assert result.transitions["rise"][8] == pytest.approx(expected)
    assert result.transitions["fall"][8] == pytest.approx(expected)


def test_midpoint_rule_on_coarse_grid():
    rise = shifted({11: 0.001})  # 3.001 LSB
    fall = shifted({11: -0.130})  # 2.870 LSB
    result = ramp_linearity(*ramp_record(rise, fall, step_lsb=0.125))
    measured_rise = result.transitions["rise"][10] / LSB
    measured_fall = result.transitions["fall"][10] / LSB
    assert abs(measured_rise - 3.001) <= 0.0625
    assert abs(measured_fall - 2.870) <= 0.0625
    assert measured_rise == pytest.approx(3.0625)
    assert measured_fall == pytest.approx(2.8125)
    assert measured_rise - measured_fall > 0.125


def test_grid_offset_stays_within_half_step():
    rise = shifted({11: 0.001})
    fall = shifted({11: -0.130})
    result = ramp_linearity(*ramp_record(rise, fall, step_lsb=0.125, grid_offset_lsb=0.13))
    for edge, truth in (("rise", rise), ("fall", fall)):
        assert np.all(np.abs(result.transitions[edge] / LSB - truth) <= 0.0625 + 1e-9)


@pytest.mark.parametrize("start, stop", [(-8.5, 6.5), (-6.5, 8.5)])
def test_transition_outside_ramp_raises(start, stop):
    with pytest.raises(ValueError, match="ramp"):
        ramp_linearity(*ramp_record(start_lsb=start, stop_lsb=stop))


def garbled_ramps():
    voltage, codes, edges = ramp_record(step_lsb=0.5)
    cases = {
        "voltage missing": (None, codes, edges),
        "codes missing": (voltage, None, edges),
        "edges missing": (voltage, codes, None),
        "empty": ([], [], []),
        "nan voltage": (np.where(np.arange(voltage.size) == 5, np.nan, voltage), codes, edges),
        "code 16": (voltage, np.where(np.arange(codes.size) == 5, 16, codes), edges),
        "negative code": (voltage, np.where(np.arange(codes.size) == 5, -1, codes), edges),
        "fractional code": (voltage, codes + 0.5, edges),
        "text codes": (voltage, codes.astype(str), edges),
        "unknown edge": (voltage, codes, edges[:-1] + ["up"]),
        "short codes": (voltage, codes[:-1], edges),
        "two-dimensional": (voltage.reshape(-1, 2), codes.reshape(-1, 2), edges),
        "rise edge only": (voltage, codes, ["rise"] * voltage.size),
        "falling ramp": (voltage[::-1], codes[::-1], edges),
    }
    return [pytest.param(*values, id=name) for name, values in cases.items()]


@pytest.mark.parametrize("voltage, codes, edges", garbled_ramps())
def test_garbled_ramp_raises(voltage, codes, edges):
    with pytest.raises(ValueError):
        ramp_linearity(voltage, codes, edges)


def test_transition_difference_per_edge():
    base = {"rise": THRESHOLDS.copy(), "fall": THRESHOLDS.copy()}
    other = {"rise": THRESHOLDS + 0.1 * LSB * (np.arange(15) == 2), "fall": THRESHOLDS - 0.3 * LSB * (np.arange(15) == 3)}
    result = transition_difference(base, other)
    assert result["rise"] == pytest.approx(0.1)
    assert result["fall"] == pytest.approx(0.3)
    swapped = transition_difference(other, {"rise": other["fall"], "fall": other["rise"]})
    assert swapped["rise"] == pytest.approx(0.3)
    assert swapped["fall"] == pytest.approx(0.3)


@pytest.mark.parametrize(
    "second",
    [
        None,
        {"rise": THRESHOLDS},
        {"rise": THRESHOLDS, "fall": THRESHOLDS[:-1]},
        {"rise": THRESHOLDS, "fall": np.append(THRESHOLDS, 0.0)},
        {"rise": THRESHOLDS, "fall": np.where(np.arange(15) == 4, np.inf, THRESHOLDS)},
        {"rise": THRESHOLDS, "fall": THRESHOLDS, "both": THRESHOLDS},
    ],
)
def test_transition_difference_garbled(second):
    with pytest.raises(ValueError):
        transition_difference({"rise": THRESHOLDS, "fall": THRESHOLDS}, second)


# WRONG CODES
def tone_record(frequency, amplitude_lsb, delay, fault=None, count=1024):
    times = np.arange(count) / SAMPLE_RATE
    tone = Sine(amplitude_lsb * LSB, frequency, phase=0.3)
    codes = ideal_code(tone(times - delay))
    if fault == "swap":
        codes[0::2], codes[1::2] = codes[1::2].copy(), codes[0::2].copy()
    elif fault == "stale":
        codes[1::2] = ideal_code(tone(times[1::2] - delay - 2.5e-9))
    return times, codes, tone


@pytest.mark.parametrize("delay", [83 * PS, -83 * PS])
def test_known_delay_is_returned(delay):
    times, codes, tone = tone_record(210e6, 8.0, delay)
    result = wrong_codes(times, codes, tone)
    assert result.wrong_codes == 0
    assert result.delay == pytest.approx(delay, abs=5 * PS)

    times, codes, tone = tone_record(210e6, 8.0, delay, fault="swap")
    assert wrong_codes(times, codes, tone).wrong_codes > 0


def test_edge_delay_needs_fit_at_390mhz():
    slope = 2 * math.pi * 390e6 * 7.55 * PS
    assert slope == pytest.approx(0.0185, abs=0.0001)

    times, codes, tone = tone_record(390e6, 7.55, 83 * PS)
    unfitted, _ = count_wrong_codes(times, codes, tone, 0.0)
    assert unfitted > 0
    result = wrong_codes(times, codes, tone)
    assert result.wrong_codes == 0
    assert result.delay == pytest.approx(83 * PS, abs=5 * PS)


@pytest.mark.parametrize("fault", ["swap", "stale"])
@pytest.mark.parametrize("count", [1024, BENCH_SAMPLES["fullscale"]])
def test_edge_faults_show_at_210mhz_only(fault, count):
    times, codes, tone = tone_record(210e6, 8.0, 40 * PS, fault=fault, count=count)
    assert wrong_codes(times, codes, tone).wrong_codes > 0

    times, codes, tone = tone_record(390e6, 7.55, 40 * PS, fault=fault, count=count)
    assert wrong_codes(times, codes, tone).wrong_codes == 0


def test_delay_fit_is_refined_below_the_grid_step():
    # An incommensurate tone spreads the sample phases, so the quantization bias of the fit is small.
    times = np.arange(4096) / SAMPLE_RATE
    tone = Sine(7.55 * LSB, 211.3e6, phase=0.3)
    for delay in (-171.3 * PS, 12.7 * PS, 233.1 * PS):
        codes = ideal_code(tone(times - delay))
        assert fit_delay(times, codes, tone) == pytest.approx(delay, abs=0.5 * PS)


def test_delay_is_reported_within_half_a_period():
    period = 1 / 390e6
    times, codes, tone = tone_record(390e6, 7.55, 100 * PS + period)
    assert fit_delay(times, codes, tone) == pytest.approx(100 * PS, abs=5 * PS)
    times, codes, tone = tone_record(390e6, 7.55, 0.45 * period)
    assert fit_delay(times, codes, tone) == pytest.approx(0.45 * period, abs=5 * PS)


def test_callable_input_needs_period():
    times, codes, tone = tone_record(210e6, 8.0, 60 * PS)

    def signal(time):
        return tone(time)

    result = wrong_codes(times, codes, signal, period=tone.period)
    assert result.wrong_codes == 0
    assert result.delay == pytest.approx(60 * PS, abs=5 * PS)
    with pytest.raises(ValueError, match="period"):
        wrong_codes(times, codes, signal)


def garbled_tones():
    times, codes, tone = tone_record(210e6, 8.0, 0.0, count=64)
    cases = {
        "times missing": (None, codes, tone),
        "codes missing": (times, None, tone),
        "signal missing": (times, codes, None),
        "signal not callable": (times, codes, 0.3),
        "empty": ([], [], tone),
        "nan time": (np.where(np.arange(64) == 3, np.nan, times), codes, tone),
        "code 17": (times, np.where(np.arange(64) == 3, 17, codes), tone),
        "length": (times[:-1], codes, tone),
        "bad shape from callable": (times, codes, lambda time: np.zeros(3)),
        "nan from callable": (times, codes, lambda time: np.full(time.shape, np.nan)),
    }
    return [pytest.param(*values, id=name) for name, values in cases.items()]


@pytest.mark.parametrize("times, codes, signal", garbled_tones())
def test_garbled_tone_raises(times, codes, signal):
    with pytest.raises(ValueError):
        wrong_codes(times, codes, signal, period=1 / 210e6)


@pytest.mark.parametrize("amplitude, frequency", [(0.0, 1e6), (0.1, 0.0), (0.1, math.nan), (None, 1e6)])
def test_bad_sine_raises(amplitude, frequency):
    with pytest.raises(ValueError):
        Sine(amplitude, frequency)


# SNDR
def coherent_codes(amplitude_lsb, cycles=499, count=1024):
    frequency = cycles / count * SAMPLE_RATE
    times = np.arange(count) / SAMPLE_RATE
    return ideal_code(Sine(amplitude_lsb * LSB, frequency, phase=0.3)(times)), frequency


def test_quantization_alone_sndr():
    codes, frequency = coherent_codes(7.55)
    measured = sndr_db(codes, frequency)
    assert measured == pytest.approx(25.9, abs=0.1)
    assert sndr_budget_db(7.55) == pytest.approx(measured, abs=0.05)


def test_sndr_drops_with_amplitude():
    codes, frequency = coherent_codes(7.55 / 2)
    assert sndr_db(codes, frequency) < 21.5


def test_sndr_needs_coherent_record():
    codes, _ = coherent_codes(7.55)
    with pytest.raises(ValueError, match="coherent"):
        sndr_db(codes, 390e6)


@pytest.mark.parametrize(
    "codes, frequency",
    [
        (None, 390.625e6),
        ([], 390.625e6),
        (np.full(1024, 7), 499 / 1024 * SAMPLE_RATE),
        (np.append(np.zeros(1023), 16), 499 / 1024 * SAMPLE_RATE),
        (np.zeros((32, 32)), 499 / 1024 * SAMPLE_RATE),
        (np.zeros(1024), None),
        (np.zeros(1024), 400e6),
        (coherent_codes(7.55)[0], 301 / 1024 * SAMPLE_RATE),
    ],
)
def test_garbled_sndr_raises(codes, frequency):
    with pytest.raises(ValueError):
        sndr_db(codes, frequency)


# SKEW
def flip_time(edge_time, delay, offset_lsb, ramp_level_lsb, slope):
    """The ramp passes ramp_level at edge_time; the comparator flips where it meets its threshold."""
    return edge_time + delay + offset_time_error(offset_lsb - ramp_level_lsb, slope)


def test_offset_leaves_skew_once_ramp_crosses_own_threshold():
    slope = LSB / 1e-9
    rise_offset, fall_offset = 0.3, -0.2
    own = sampling_skew(
        [flip_time(0.0, 0.0, rise_offset, rise_offset, slope)],
        [flip_time(MAIN_PERIOD, 0.0, fall_offset, fall_offset, slope)],
    )
    assert own.skews[0] == pytest.approx(0.0, abs=0.01 * PS)

    nominal = sampling_skew(
        [flip_time(0.0, 0.0, rise_offset, 0.0, slope)],
        [flip_time(MAIN_PERIOD, 0.0, fall_offset, 0.0, slope)],
    )
    expected = offset_time_error(fall_offset, slope) - offset_time_error(rise_offset, slope)
    assert nominal.skews[0] == pytest.approx(expected)
    assert nominal.skews[0] == pytest.approx(-500 * PS)


def test_skew_without_offset_is_reported():
    result = sampling_skew([flip_time(0.0, 3 * PS, 0.0, 0.0, 1e7)], [flip_time(MAIN_PERIOD, 15 * PS, 0.0, 0.0, 1e7)])
    assert result.skews[0] == pytest.approx(12 * PS, abs=1e-3 * PS)
    assert result.worst == pytest.approx(12 * PS, abs=1e-3 * PS)


@pytest.mark.parametrize(
    "skews, worst, slice_number",
    [
        ([3.0, -14.0, 9.0], -14.0, 2),
        ([-3.0, 14.0, -9.0], 14.0, 2),
        ([-14.0, 3.0], -14.0, 1),
        ([3.0, -14.0], -14.0, 2),
    ],
)
def test_worst_skew_keeps_slice_and_sign(skews, worst, slice_number):
    rise = np.arange(len(skews)) * 1e-9
    fall = rise + MAIN_PERIOD + np.array(skews) * PS
    result = sampling_skew(rise, fall)
    assert result.worst == pytest.approx(worst * PS, abs=1e-6 * PS)
    assert result.worst_slice == slice_number


@pytest.mark.parametrize(
    "rise, fall",
    [(None, [1e-9]), ([], []), ([0.0, 1.0], [1.0]), ([np.nan], [1e-9]), ([[0.0]], [[1e-9]]), (["0"], ["1"])],
)
def test_garbled_skew_raises(rise, fall):
    with pytest.raises(ValueError):
        sampling_skew(rise, fall)


def test_offset_time_error():
    assert offset_time_error(0.5, LSB / 1e-9) == pytest.approx(0.5e-9)
    assert offset_time_error(-0.5, LSB / 1e-9) == pytest.approx(-0.5e-9)
    for slope in (0.0, math.inf, None):
        with pytest.raises(ValueError):
            offset_time_error(0.5, slope)


# START-UP
def phase_record(time, toggle_start, stop, glitch, vdd):
    state = np.zeros(time.size, dtype=bool)
    if toggle_start is not None:
        edges = np.arange(toggle_start, stop + MAIN_PERIOD, MAIN_PERIOD)
        state = np.searchsorted(edges, time, side="right") % 2 == 1
    if glitch is not None:
        state ^= (time >= glitch[0]) & (time < glitch[1])
    return vdd * state


def startup_record(toggle_start=None, stop=45e-9, glitch=None, supply=1.2, step=10 * PS,
                   fall_start="same", fall_glitch=None):
    """Supply ramp and the two phases; the falling phase starts with the rising one unless given."""
    time = np.arange(0.0, stop + step / 2, step)
    vdd = supply * np.clip(time / 5e-9, 0.0, 1.0)
    fall_start = toggle_start if fall_start == "same" else fall_start
    rise = phase_record(time, toggle_start, stop, glitch, vdd)
    fall = vdd - phase_record(time, fall_start, stop, fall_glitch, vdd)
    return time, vdd, rise, fall


def test_late_toggling_is_counted():
    result = startup_cycles(*startup_record(10.1e-9))
    assert result.cycles == 5
    assert result.settle_time == pytest.approx(4.9e-9)
    assert result.simulated_cycles == 32


def test_late_toggling_of_either_phase_is_counted():
    assert startup_cycles(*startup_record(5.3e-9, fall_start=10.1e-9)).cycles == 5
    assert startup_cycles(*startup_record(10.1e-9, fall_start=5.3e-9)).cycles == 5


def test_count_is_rounded_up():
    assert startup_cycles(*startup_record(5.3e-9)).cycles == 1
    assert startup_cycles(*startup_record(0.6e-9)).cycles == 0


def test_double_toggle_breaks_the_run():
    result = startup_cycles(*startup_record(10.1e-9, stop=50e-9, glitch=(15.5e-9, 15.7e-9)))
    assert result.cycles == 10
    result = startup_cycles(*startup_record(10.1e-9, stop=50e-9, fall_glitch=(15.5e-9, 15.7e-9)))
    assert result.cycles == 10


def test_absent_toggling_gives_no_figure():
    result = startup_cycles(*startup_record(None))
    assert result.cycles is None
    assert result.simulated_cycles == 32


@pytest.mark.parametrize("rise_start, fall_start", [(None, 0.6e-9), (0.6e-9, None)], ids=["rise", "fall"])
def test_absent_toggling_on_one_phase_gives_no_figure(rise_start, fall_start):
    result = startup_cycles(*startup_record(rise_start, fall_start=fall_start))
    assert result.cycles is None
    assert result.simulated_cycles == 32


def test_truncated_record_gives_no_figure():
    complete = startup_cycles(*startup_record(10.1e-9, stop=40e-9))
    assert complete.cycles == 5

    truncated = startup_cycles(*startup_record(10.1e-9, stop=39e-9))
    assert truncated.cycles is None
    assert truncated.simulated_cycles == 27


@pytest.mark.parametrize("rise_start, fall_start", [(0.6e-9, 10.1e-9), (10.1e-9, 0.6e-9)], ids=["fall", "rise"])
def test_one_late_phase_in_a_truncated_record_gives_no_figure(rise_start, fall_start):
    assert startup_cycles(*startup_record(rise_start, stop=40e-9, fall_start=fall_start)).cycles == 5
    assert startup_cycles(*startup_record(rise_start, stop=39e-9, fall_start=fall_start)).cycles is None


def garbled_startups():
    time, vdd, rise, fall = startup_record(10.1e-9)
    cases = {
        "time missing": (None, vdd, rise, fall),
        "supply missing": (time, None, rise, fall),
        "rise phase missing": (time, vdd, None, fall),
        "fall phase missing": (time, vdd, rise, None),
        "empty": ([], [], [], []),
        "nan supply": (time, np.where(np.arange(time.size) == 9, np.nan, vdd), rise, fall),
        "nan fall phase": (time, vdd, rise, np.where(np.arange(time.size) == 9, np.nan, fall)),
        "time backwards": (time[::-1], vdd, rise, fall),
        "length": (time, vdd[:-1], rise, fall),
        "fall phase length": (time, vdd, rise, fall[:-1]),
        "dead supply": (time, np.zeros(time.size), rise, fall),
    }
    return [pytest.param(*values, id=name) for name, values in cases.items()]


@pytest.mark.parametrize("time, supply, rise, fall", garbled_startups())
def test_garbled_startup_raises(time, supply, rise, fall):
    with pytest.raises(ValueError):
        startup_cycles(time, supply, rise, fall)


# BUDGET
def test_skew_budget():
    error = skew_error_rms_lsb(20 * PS, 390e6, 7.55)
    assert round(error, 3) == 0.131
    assert skew_error_rms_lsb(-20 * PS, 390e6, 7.55) == pytest.approx(error)
    assert trim_residual_max_lsb() == pytest.approx(0.0625)


def test_sndr_budget_adds_errors_in_power():
    quantization = quantization_rms_lsb(7.55)
    assert quantization == pytest.approx(0.272, abs=0.002)
    alone = sndr_budget_db(7.55)
    with_skew = sndr_budget_db(7.55, [0.131])
    assert alone - with_skew == pytest.approx(10 * math.log10(1 + 0.131**2 / quantization**2), abs=1e-6)


@pytest.mark.parametrize("errors", [None, [math.nan], [-0.1], ["0.1"], 0.1])
def test_garbled_budget_raises(errors):
    with pytest.raises(ValueError):
        sndr_budget_db(7.55, errors)


@pytest.mark.parametrize("arguments", [(None, 390e6, 7.55), (20 * PS, 0.0, 7.55), (20 * PS, 390e6, math.inf)])
def test_garbled_skew_budget_raises(arguments):
    with pytest.raises(ValueError):
        skew_error_rms_lsb(*arguments)


def test_instant_spread_error_is_the_tone_slope_times_the_spread():
    slope = 2 * math.pi * 390e6 * 7.55 / math.sqrt(2)
    assert instant_error_rms_lsb(10 * PS, 390e6, 7.55) == pytest.approx(slope * 10 * PS)
    assert instant_error_rms_lsb(20 * PS, 390e6, 7.55) == pytest.approx(2 * slope * 10 * PS)
    with pytest.raises(ValueError):
        instant_error_rms_lsb(10 * PS, 0.0, 7.55)

