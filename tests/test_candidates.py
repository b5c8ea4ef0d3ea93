"""Input waveforms, clocks and measurements of the single-slice candidate runs."""
from types import SimpleNamespace

import numpy as np
import pytest

from flashadc import array, candidates, spice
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


# CLOCKS
def test_phase_sources_are_half_a_sub_period_apart():
    corner = spice.CORNERS["tt"]
    lines = array.phase_clocks(corner, 4, 0.3e-9)
    pulses = {line.split()[0]: [float(word) for word in line.split("pulse(")[1].rstrip(")").split()[2:]]
              for line in lines if "pulse(" in line}
    rise, fall = pulses["vclk_r_4"], pulses["vclk_f_4"]
    period = 2.0 / corner.fclk
    assert rise[0] == pytest.approx(0.3e-9, rel=1e-3)
    assert fall[0] - rise[0] == pytest.approx(period / 2, rel=1e-3)
    assert rise[1:] == fall[1:] and rise[-1] == pytest.approx(period, rel=1e-3)
    assert "rclk_r_4 clk_source_r_4 clk_in_r_4 50" in lines and "rclk_f_4 clk_source_f_4 clk_in_f_4 50" in lines
    leaves = [line.split()[1] for line in lines if line.startswith("xb_")]
    assert leaves == ["clk_r_4", "clk_r_4", "clk_f_4", "clk_f_4"]


def test_each_copy_gets_both_leaves(tmp_path):
    setup = SimpleNamespace(corner=spice.CORNERS["tt"], folder=tmp_path, under_signoff=False, netlist=None)
    bench = candidates.Bench(setup, None, [(1, "rise"), (15, "fall")])
    lines = bench.body([0.0, 0.0], []).replace("\n+", "").splitlines()
    slices = [line.split() for line in lines if line.startswith("xs")]
    assert [words[1:5] for words in slices] == [["inp_0", "inn_0", "clk_r_0", "clk_f_0"],
                                                ["inp_1", "inn_1", "clk_r_1", "clk_f_1"]]
    assert bench.leaf(1, "fall") == "clk_f_1" and bench.leaf(0, "rise") == "clk_r_0"


# KICK CHARGE
def kick_record(dip, start=1e-9, width=100e-12):
    """A 0.6 V source and its node, which dips by a triangle of the given height (V) and base width (s)."""
    time = np.linspace(0.0, 3e-9, 3001)
    node = 0.6 - dip * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0.0, None)
    return time, np.full(time.size, 0.6), node


def test_kick_charge_integrates_the_current_through_the_resistor():
    # 25 mV over 25 ohm is 1 mA at the peak, over a 100 ps triangle 50 fC
    time, source, node = kick_record(25e-3)
    assert candidates.kick_charge(time, source, node, 0.9e-9, 1.5e-9) == pytest.approx(50e-15, rel=1e-3)
    assert candidates.kick_charge(time, node, source, 0.9e-9, 1.5e-9) == pytest.approx(-50e-15, rel=1e-3)
    assert candidates.kick_charge(time, source, node, 0.9e-9, 1.5e-9, resistance=50) == pytest.approx(25e-15, rel=1e-3)


def test_peak_charge_is_held_before_a_return():
    time, source, node = kick_record(25e-3)
    _, _, bump = kick_record(-25e-3, start=1.5e-9)
    node = node + bump - 0.6
    assert candidates.kick_charge(time, source, node, 0.9e-9, 2.0e-9) == pytest.approx(0.0, abs=1e-18)
    assert candidates.peak_charge(time, source, node, 0.9e-9, 2.0e-9) == pytest.approx(50e-15, rel=1e-3)
    assert candidates.peak_charge(time, node, source, 0.9e-9, 2.0e-9) == pytest.approx(-50e-15, rel=1e-3)


def test_kick_charge_keeps_to_its_window():
    time, source, node = kick_record(25e-3)
    assert candidates.kick_charge(time, source, node, 1.2e-9, 2.5e-9) == pytest.approx(0.0, abs=1e-20)
    # half the triangle lies before its peak
    assert candidates.kick_charge(time, source, node, 0.5e-9, 1.05e-9) == pytest.approx(25e-15, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 1e-9), (1e-9, 4e-9), (2e-9, 1e-9)])
def test_kick_window_outside_the_record_fails(start, stop):
    time, source, node = kick_record(25e-3)
    with pytest.raises(spice.SimulationError):
        candidates.kick_charge(time, source, node, start, stop)


def test_garbled_kick_record_fails():
    time, source, node = kick_record(25e-3)
    node[10] = np.nan
    with pytest.raises(spice.SimulationError):
        candidates.kick_charge(time, source, node, 0.9e-9, 1.5e-9)
    with pytest.raises(spice.SimulationError):
        candidates.kick_charge(time, source[:-1], node, 0.9e-9, 1.5e-9)


def test_level_at_an_edge():
    time = np.array([0.0, 1e-9, 2e-9])
    assert candidates.level_at(time, np.array([0.0, 0.4, 1.2]), 1.5e-9) == pytest.approx(0.8)
    with pytest.raises(spice.SimulationError):
        candidates.level_at(time, np.array([0.0, 0.4, 1.2]), 2.5e-9)


# VTC NODES AND g
def test_shared_node_is_found_only_where_the_vtc_names_it():
    shared = ".subckt vtc in clk_r clk_f out_rise out_fall vdd vss\nxmi d in vss vss sg13_lv_nmos w=4u l=0.5u\n.ends\n"
    split = ".subckt vtc in clk_r clk_f out_rise out_fall vdd vss\nxmi_r x_r in s_r vss sg13_lv_nmos w=4u l=0.5u\n.ends\n"
    assert candidates.has_node(shared, "vtc", "d")
    assert not candidates.has_node(split, "vtc", "d")
    assert candidates.has_node(split, "vtc", "s_r") and candidates.has_node(split, "vtc", "clk_f")
    with pytest.raises(ValueError):
        candidates.has_node(split, "slice", "d")


def test_g_is_the_threshold_over_its_value_at_tt():
    assert candidates.g_factor(0.30, 0.25) == pytest.approx(1.2)
    assert candidates.g_factor(-0.25, -0.3125) == pytest.approx(0.8)
    with pytest.raises(ValueError):
        candidates.g_factor(0.01, 0.0)
    with pytest.raises(ValueError):
        candidates.g_factor(float("nan"), 0.25)


def test_reference_thresholds_are_read_back(tmp_path):
    copies = [(1, "rise"), (15, "fall")]
    path = tmp_path / "thresholds_tt.txt"
    assert candidates.read_reference(path, copies) is None
    path.write_text("1 rise -2.600000e-01\n15 fall 2.650000e-01\n")
    assert candidates.read_reference(path, copies) == {(1, "rise"): -0.26, (15, "fall"): 0.265}
    with pytest.raises(ValueError):
        candidates.read_reference(path, copies + [(8, "rise")])
    path.write_text("1 rise\n")
    with pytest.raises(ValueError):
        candidates.read_reference(path, copies)
