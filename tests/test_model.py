import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from flashadc import bench, measure, model, pelgrom, spice
from flashadc.measure import LSB

NOMINAL = model.PARAMS / "tt_nominal.txt"
CASES = Path(__file__).parent / "cases"
FREQUENCY = model.TONE_BINS / model.RECORD * measure.SAMPLE_RATE


def quantised_tone(amplitude, count=model.RECORD):
    time = np.arange(count) / measure.SAMPLE_RATE
    return measure.ideal_code(amplitude * np.sin(2 * np.pi * FREQUENCY * time + 0.3))


def write_record(path, codes, first="rise"):
    edges = model.EDGES if first == "rise" else model.EDGES[::-1]
    lines = [f"// adc_model record, {len(codes)} words"]
    for index, code in enumerate(codes):
        bits = "0" * (15 - code) + "1" * code
        lines.append(f"word {index} {1250.0 * (index + 20):.1f} {edges[index % 2]} {bits}")
    path.write_text("\n".join(lines) + "\n")


# FFT
def test_quantised_tone_gives_the_quantisation_limit():
    assert measure.sndr_db(quantised_tone(model.TONE_AMPLITUDE), FREQUENCY) == pytest.approx(25.9, abs=0.3)


def test_half_amplitude_costs_six_db():
    full = measure.sndr_db(quantised_tone(model.TONE_AMPLITUDE), FREQUENCY)
    half = measure.sndr_db(quantised_tone(model.TONE_AMPLITUDE / 2), FREQUENCY)
    assert full - half == pytest.approx(6.0, abs=0.8)


def test_tone_bin_is_coherent_near_390_mhz():
    assert abs(FREQUENCY - 390e6) < 0.5e6
    assert np.gcd(model.TONE_BINS, model.RECORD) == 1


# RECORDS
def test_record_reads_back(tmp_path):
    codes = quantised_tone(model.TONE_AMPLITUDE)
    write_record(tmp_path / "record.txt", codes)
    record = model.read_record(tmp_path / "record.txt", model.RECORD)
    assert np.array_equal(record.codes, codes)
    assert record.edges[:2] == ["rise", "fall"]


def test_swapped_edges_change_the_answer(tmp_path):
    codes = quantised_tone(model.TONE_AMPLITUDE)
    swapped = codes.reshape(-1, 2)[:, ::-1].ravel()
    write_record(tmp_path / "record.txt", swapped, first="fall")
    record = model.read_record(tmp_path / "record.txt")
    # the tone lies 10 MHz below Nyquist, so a swap within each pair reads as a 1.25 ns skew
    assert measure.sndr_db(record.codes, FREQUENCY) < measure.sndr_db(codes, FREQUENCY) - 3


def test_edges_out_of_turn_raise(tmp_path):
    path = tmp_path / "record.txt"
    write_record(path, quantised_tone(model.TONE_AMPLITUDE, 64))
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace(" fall ", " rise ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="alternate"):
        model.read_record(path)


@pytest.mark.parametrize("change", ["missing", "header", "short", "bits", "number"])
def test_bad_record_raises(tmp_path, change):
    path = tmp_path / "record.txt"
    shutil.copy(CASES / "model_record_short.txt", path)
    lines = path.read_text().splitlines()
    if change == "missing":
        path.unlink()
    elif change == "header":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif change == "short":
        path.write_text("\n".join(lines[:-3]) + "\n")
    elif change == "bits":
        lines[5] = lines[5][:-2] + "x1"
        path.write_text("\n".join(lines) + "\n")
    else:
        lines[5] = lines[5].replace("word 4", "word 7")
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        model.read_record(path, 32)


def test_short_case_record_is_good():
    record = model.read_record(CASES / "model_record_short.txt", 32)
    assert record.codes.size == 32


# PARAMETER FILES
def test_parameter_file_round_trip(tmp_path):
    parameters = model.read_parameters(NOMINAL)
    model.write_parameters(parameters, tmp_path / "again.txt")
    again = model.read_parameters(tmp_path / "again.txt")
    key = ("fall", 15, "n")
    assert np.allclose(again.log_current[key], parameters.log_current[key], atol=1e-3)
    assert again.vtc[key].charge == pytest.approx(parameters.vtc[key].charge, rel=1e-3)
    assert again.vtc[key].buffer_charge == pytest.approx(parameters.vtc[key].buffer_charge, rel=1e-3, abs=1e-19)
    assert again.comparator["rise", 3] == pytest.approx(parameters.comparator["rise", 3], rel=1e-3, abs=1e-15)


@pytest.mark.parametrize("change", ["missing", "generator", "cut", "number", "entry", "vtc", "format"])
def test_bad_parameter_file_raises(tmp_path, change):
    path = tmp_path / "params.txt"
    lines = NOMINAL.read_text().splitlines()
    if change == "missing":
        path = tmp_path / "none.txt"
    elif change == "generator":
        path.write_text("\n".join(lines[1:]) + "\n")
    elif change == "cut":
        path.write_text("\n".join(lines[:-5]) + "\n")
    elif change == "number":
        index = next(i for i, line in enumerate(lines) if line.startswith("comparator 4 "))
        words = lines[index].split()
        words[3] = "abc"
        lines[index] = " ".join(words)
        path.write_text("\n".join(lines) + "\n")
    elif change == "entry":
        path.write_text("\n".join(lines[:-1] + ["gain 3", "end"]) + "\n")
    elif change == "format":
        # format 2 held the pull-up edge, with the n side on the falling comparator's in_p
        path.write_text("\n".join("format 2" if line.startswith("format ") else line for line in lines) + "\n")
    else:
        path.write_text("\n".join(line for line in lines if not line.startswith("vtc 7 1 0 ")) + "\n")
    with pytest.raises(ValueError):
        model.read_parameters(path)


# EQUATIONS AND THE SYSTEMVERILOG MODEL
def test_centre_slice_without_kickback_sits_near_zero():
    # the trim's chord between codes 8 and 24 leaves about 0.1 LSB at code 16 on the falling edge
    parameters = model.read_parameters(NOMINAL)
    for key in parameters.kick:
        parameters.kick[key] = np.zeros_like(parameters.kick[key])
    for edge in model.EDGES:
        assert abs(model.static_threshold(parameters, edge, 8, 16)) < 0.15 * LSB


def test_falling_comparator_takes_the_p_side_on_in_p():
    # a p side that needs twice the charge converts later, so the threshold moves up on both edges
    parameters = model.read_parameters(NOMINAL)
    before = {edge: model.static_threshold(parameters, edge, 8, 16) for edge in model.EDGES}
    for edge in model.EDGES:
        item = parameters.vtc[edge, 8, "p"]
        parameters.vtc[edge, 8, "p"] = model.Side(2 * item.charge, item.tau, 2 * item.buffer_charge)
    for edge in model.EDGES:
        assert model.static_threshold(parameters, edge, 8, 16) > before[edge] + 2 * LSB


def test_higher_code_raises_the_threshold():
    parameters = model.read_parameters(NOMINAL)
    for edge in model.EDGES:
        assert model.static_threshold(parameters, edge, 12, 20) > model.static_threshold(parameters, edge, 12, 12)


def test_buffer_term_takes_the_current_at_the_crossing():
    # a gate raised over the two steps up to the crossing speeds the buffer too, one raised over the
    # first two steps only speeds the charge
    parameters = model.read_parameters(NOMINAL)
    item = parameters.vtc["rise", 8, "p"]
    steps = int(round(model.WINDOW / model.INTEGRATION_STEP))
    flat = np.full(steps, model.COMMON_MODE)
    conversion = item.charge / float(model.current(parameters, "rise", 8, "p", model.COMMON_MODE))
    crossing = int(conversion / model.INTEGRATION_STEP)
    late, early = flat.copy(), flat.copy()
    late[crossing - 1:] += 0.02
    early[:2] += 0.02
    static = float(model.arrival(parameters, "rise", 8, "p", flat))
    assert static == pytest.approx(conversion + item.buffer_charge * conversion / item.charge + item.tau, abs=0.1e-12)
    late_gain = static - float(model.arrival(parameters, "rise", 8, "p", late))
    early_gain = static - float(model.arrival(parameters, "rise", 8, "p", early))
    assert item.buffer_charge > 0
    assert late_gain > 1.5 * early_gain > 0


# NEAR-TIE RUN
def test_winner_reads_the_first_filter_output():
    assert model.winner(1.0e-9, 1.1e-9) == 1
    assert model.winner(1.1e-9, 1.0e-9) == 0
    assert model.winner(1.0e-9, np.nan) == 1
    assert model.winner(np.nan, 1.0e-9) == 0
    assert model.winner(np.nan, np.nan) is None


def test_flip_bracket_steps_over_an_undecided_race():
    races = [-3e-12, -1e-12, 1e-12, 3e-12]
    assert model.flip_bracket(races, [0, 0, 1, 1]) == (-1e-12, 1e-12)
    assert model.flip_bracket(races, [0, None, 1, 1]) == (-3e-12, 1e-12)


@pytest.mark.parametrize("winners", [[0, 0, 0, 0], [1, 1, 0, 0], [0, 1, 0, 1]])
def test_flip_bracket_refuses_anything_but_one_change_to_in_p(winners):
    with pytest.raises(spice.SimulationError, match="winner"):
        model.flip_bracket([-3e-12, -1e-12, 1e-12, 3e-12], winners)


def test_tie_level_interpolates_the_sign_change():
    differences = (0.65 - model.TIE_LEVELS) * 35e-12
    assert model.tie_level(differences) == pytest.approx(0.65, abs=1e-9)


def test_tie_level_refuses_a_missing_crossing():
    differences = (0.65 - model.TIE_LEVELS) * 35e-12
    differences[3] = np.nan
    with pytest.raises(ValueError, match="every level"):
        model.tie_level(differences)
    with pytest.raises(ValueError, match="0 times"):
        model.tie_level(np.full(model.TIE_LEVELS.shape, 1e-12))


def test_tie_deck_loads_each_comparator_with_its_slice_taps():
    setup = spice.Setup(spice.CORNERS["tt"], "", Path("cells.spice"), Path("."), False)
    sizes = {"sg13_lv_nmos": "w=0.5u l=0.13u", "sg13_lv_pmos": "w=3u l=0.13u"}
    body, _ = model.tie_body(setup, sizes, [(1, -100e-12), (15, 100e-12)])
    taps = model.tap_units()
    lines = body.splitlines()
    assert f"rise={taps[1][0]:.2f} fall=0" in next(line for line in lines if line.startswith("xt0 "))
    assert f"rise={taps[15][0]:.2f} fall=0" in next(line for line in lines if line.startswith("xt1 "))
    assert model.tie_slices() == (1, 15)


def test_decision_level_needs_the_comparator_schematic(tmp_path):
    setup = spice.Setup(spice.CORNERS["tt"], "", tmp_path / "cells.spice", tmp_path, False)
    with pytest.raises(spice.SimulationError, match="time_comparator"):
        model.decision_level(setup, ".subckt slice a b\n.ends\n")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_icarus_sar_matches_the_equations(tmp_path):
    parameters = model.read_parameters(NOMINAL)
    codes, record_path = model.icarus(tmp_path, NOMINAL, 1, False, 64, FREQUENCY, model.TONE_AMPLITUDE)
    expected = model.equation_sar(parameters, bench.sar_levels())
    agree = sum(a == b for pair, other in zip(codes, expected) for a, b in zip(pair, other))
    assert agree >= 28, (codes, expected)
    record = model.read_record(record_path, 64)
    assert record.codes.min() <= 1 and record.codes.max() >= 14


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_icarus_refuses_an_older_format(tmp_path):
    path = tmp_path / "params.txt"
    lines = NOMINAL.read_text().splitlines()
    path.write_text("\n".join("format 2" if line.startswith("format ") else line for line in lines) + "\n")
    with pytest.raises(spice.SimulationError, match="format"):
        model.icarus(tmp_path, path, 1, False, 0)


LEAF_BENCH = """`timescale 1ps / 1fs
module leaf_bench;
  logic clk = 1'b0;
  logic [15:1] d;
  real last_clk;
  adc_model #(.PARAMETERS("{parameters}"), .NOISE(1'b0)) converter (
      .vinp(0.6), .vinn(0.6), .clk(clk), .trim_rise('0), .trim_fall('0), .cal_rise(1'b0), .cal_fall(1'b0), .d(d));
  always #625 clk = ~clk;
  always @(posedge clk) last_clk = $realtime;
  always @(posedge converter.sub_leaf) $display("clk_r leaf %0.2f", $realtime - last_clk);
  always @(posedge converter.sub_f_leaf) $display("clk_f leaf %0.2f", $realtime - last_clk);
  initial #12000 $finish;
endmodule
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")
def test_icarus_leaves_rise_in_turn_after_their_own_delays(tmp_path):
    lines = NOMINAL.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("clock "))
    words = lines[index].split()
    words[1:3] = ["400.00", "700.00"]
    lines[index] = " ".join(words)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    source = tmp_path / "leaf_bench.sv"
    source.write_text(LEAF_BENCH.replace("{parameters}", str(path)))
    binary = tmp_path / "leaf_bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(model.MODEL), str(source)], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
    leaves = [line.rsplit(" ", 1) for line in output.splitlines() if " leaf " in line]
    assert [name for name, _ in leaves[:4]] == ["clk_r leaf", "clk_f leaf"] * 2
    assert {name: float(value) for name, value in leaves} == {"clk_r leaf": 400.0, "clk_f leaf": 700.0}


# CHARACTERISATION DECK
def deck_lines():
    setup = spice.Setup(spice.CORNERS["tt"], "", Path("cells.spice"), Path("."), False)
    return model.characterisation_body(setup).splitlines()


def test_deck_drives_two_complementary_trees():
    lines = deck_lines()
    rise = next(line for line in lines if line.startswith("vclk_rise "))
    fall = next(line for line in lines if line.startswith("vclk_fall "))
    assert "pulse(0 1.2 " in rise and "pulse(1.2 0 " in fall
    assert any(line.startswith("xtree_rise clk_rise sub_1 ") for line in lines)
    assert any(line.startswith("xtree_fall clk_fall sub_f_1 ") for line in lines)
    assert any(line.startswith("xs_15 inp_15 inn_15 sub_15 sub_f_15 ") for line in lines)


def test_falling_staircase_holds_x_f_with_clk_f_high():
    lines = deck_lines()
    start = lines.index("alter vhold_x_r dc = 1.2000")
    assert lines[start - 2].startswith("alter @vclk_rise[pulse] = [ 0.0 0.0 ")
    assert lines[start - 1].startswith("alter @vclk_fall[pulse] = [ 1.2 1.2 ")
    assert lines[start + 1] == "alter vhold_x_f dc = 0.9000"
    assert lines[start + 3].startswith("wrdata model_dc_fall.txt i(vh_x_f_p_1)")


# BLOCK-RUN CELLS
BLOCKS = """.subckt vtc in clk_r clk_f out_rise out_fall vdd vss
xin_r x_r in vss vss sg13_lv_nmos w=1u l=0.13u
xin_f x_f in vss vss sg13_lv_nmos w=1u l=0.13u
xbuffer out_rise x_r vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
.subckt time_comparator in_p in_n clk code_0 code_1 code_2 code_3 code_4 tap_p tap_n q vdd vss
xi2p_n req_p tap_p vss vss sg13_lv_nmos w=0.5u l=0.13u
xi2n_n req_n tap_n vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
"""

FLAT_SLICE = """* slice, extracted
.subckt slice inp inn clk_r clk_f tap_rise_p tap_rise_n tap_fall_p tap_fall_n vdd vss
X0 xvtc_p_x_r inp vss vss sg13_lv_nmos w=1u l=0.13u
X1 xvtc_n_x_r inn vss vss sg13_lv_nmos w=1u l=0.13u
X10 xvtc_p_x_f inp vss vss sg13_lv_nmos w=1u l=0.13u
X11 xvtc_n_x_f inn vss vss sg13_lv_nmos w=1u l=0.13u
X2 xcomp_rise_req_p tap_rise_p vss vss sg13_lv_nmos w=0.5u l=0.13u
X3 xcomp_rise_req_n tap_rise_n vss vss sg13_lv_nmos w=0.5u l=0.13u
X4 xcomp_fall_req_p tap_fall_p vss vss sg13_lv_nmos w=0.5u l=0.13u
X5 xcomp_fall_req_n tap_fall_n vss vss sg13_lv_nmos w=0.5u l=0.13u
X6 tap_rise_p xcomp_rise_xtrim_b0 cap_cmim l=1u w=1u
X7 tap_rise_n xcomp_rise_xdummy_b0 cap_cmim l=1u w=1u
X8 tap_fall_p xcomp_fall_xtrim_b0 cap_cmim l=1u w=2u
X9 xcomp_fall_xdummy_b0 tap_fall_n cap_cmim l=1u w=1u m=2
Cw0 tap_rise_p vss 1.5f
Cw1 tap_rise_p tap_rise_n 2.5e-16
Cw2 xcomp_rise_xtrim_b0 tap_rise_p 0.5f
Cw3 clk_f tap_fall_n 2e-16
Cw4 xvtc_p_x_r vss 3f
Cw5 tap_fall_n tap_fall_n 9f
.ends slice
"""


def test_flat_slice_brings_out_the_x_nets(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(FLAT_SLICE + BLOCKS)
    assert spice.slice_is_flat(path)
    cells = pelgrom.read_cells(model.probe_cells(path.read_text(), True))
    probe = cells["model_slice"]
    assert probe.ports[-4:] == ["xvtc_p_x_r", "xvtc_p_x_f", "xvtc_n_x_r", "xvtc_n_x_f"]
    assert probe.lines == pelgrom.read_cells(FLAT_SLICE)["slice"].lines
    assert cells["model_vtc"].ports[-2:] == ["x_r", "x_f"]


def test_schematic_slice_swaps_its_vtcs():
    text, _ = pelgrom.cell_text()
    assert not spice.slice_is_flat(spice.ROOT / "cells" / "slice.spice")
    probe = pelgrom.read_cells(model.probe_cells(text, False))["model_slice"]
    assert probe.ports[-4:] == ["x_r_p", "x_f_p", "x_r_n", "x_f_n"]
    assert sum(line.endswith("model_vtc") for line in probe.lines) == 2
    vtcs = [pelgrom.Instance.read(line) for line in probe.lines if line.endswith("model_vtc")]
    assert sorted(instance.nodes[-2:] for instance in vtcs) == [["x_r_n", "x_f_n"], ["x_r_p", "x_f_p"]]


def test_vtc_without_its_falling_node_raises():
    text = BLOCKS.replace("x_f", "x_other") + FLAT_SLICE
    with pytest.raises(ValueError, match="x_f"):
        model.probe_cells(text, True)


@pytest.mark.parametrize("net", ["xvtc_n_x_f", "xcomp_fall_req_p"])
def test_flat_slice_without_a_probed_net_raises(net):
    text = FLAT_SLICE.replace(net, "renamed") + BLOCKS
    with pytest.raises(ValueError, match=net):
        model.probe_cells(text, True)


def test_missing_vtc_schematic_raises():
    with pytest.raises(ValueError, match="vtc"):
        model.probe_cells(FLAT_SLICE + BLOCKS.split(".ends", 1)[1], True)


def test_tap_wiring_sums_the_c_elements():
    cell = pelgrom.read_cells(FLAT_SLICE)["slice"]
    found = model.slice_wiring(cell, model.bank_units(cell))
    wiring = {tap: tuple(value * 1e15 for value in pair) for tap, pair in found.items()}
    assert wiring["tap_rise_p"] == pytest.approx((1.75, 0.5))
    assert wiring["tap_rise_n"] == pytest.approx((0.25, 0.0))
    assert wiring["tap_fall_p"] == (0.0, 0.0)
    assert wiring["tap_fall_n"] == pytest.approx((0.2, 0.0))


def test_drawn_unit_adds_the_bank_wiring():
    # 1 fF/um2 and no perimeter term: 1 + 1 + 2 + 2 fF drawn, 0.5 fF of wiring, four banks of 31 units
    cell = pelgrom.read_cells(FLAT_SLICE)["slice"]
    units = model.bank_units(cell)
    wiring = {tap: bank for tap, (_, bank) in model.slice_wiring(cell, units).items()}
    unit = model.drawn_unit(units, (1e-15, 0.0), wiring)
    assert unit * 1e15 == pytest.approx(6.5 / (4 * model.TRIM_UNITS))


def test_near_tie_header_drops_only_the_mismatch_forms():
    header = ("* tt sample 1\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerCAP.lib cap_typ_mismatch \n"
              ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1\n")
    assert model.without_mismatch(header) == ("* tt sample 1\n.lib /kit/cornerMOSlv.lib mos_tt\n"
                                              ".lib /kit/cornerCAP.lib cap_typ\n.lib /kit/cornerDIO.lib dio_tt\n"
                                              ".option seed=1\n")
