import math
import shutil
from pathlib import Path

import pytest

from flashadc import spice
from flashadc.pelgrom import (COMPARATORS, Change, Device, Terms, attribute, combine, deck, devices, evaluate, flatten,
                              groups, input_sigma, label, perturbed_cells, race_nodes, races, read_cells, read_terms,
                              refer, rss, time_gain)

CASES = Path(__file__).parent / "cases"
MODELS = CASES / "nokit_models"
CELLS = CASES / "nokit_cells.spice"
DEFAULTS = {"sg13_lv_nmos": {"m": 1.0}, "sg13_lv_pmos": {"w": 0.5e-6, "l": 0.25e-6, "m": 1.0}}


def made_up_terms():
    return {"sg13_lv_nmos": Terms("sg13_lv_nmos", 0.005, 0.01, 1e12, 5e-9, 3e-9, {}, {})}


# ARITHMETIC
def test_rss_of_a_right_triangle():
    assert rss([3.0, 4.0]) == pytest.approx(5.0)
    assert rss([0.07] * 8) == pytest.approx(0.07 * math.sqrt(8))


def test_time_gain_uses_the_whole_span_of_the_step():
    # +-2 mV moves p minus n from +0.7 ps to -0.7 ps, so the gain is -1.4 ps over 4 mV
    assert time_gain(-0.7e-12, 0.7e-12, 2e-3) == pytest.approx(-0.35e-9)
    assert time_gain(-0.7e-12, 0.7e-12, 2e-3) != pytest.approx(-0.7e-9)


def test_referral_to_the_input():
    assert refer(-0.49e-12, 2e-3, -0.35e-9) == pytest.approx(0.7)
    assert refer(0.35e-12, 0.01, -0.35e-9) == pytest.approx(-0.1)
    assert input_sigma(0.7, 10e-3, -0.1, 0.02) == pytest.approx(math.hypot(7e-3, 2e-3))


def test_sigma_beta_combines_current_width_and_length_terms():
    term = made_up_terms()["sg13_lv_nmos"]
    assert term.sigma_vt(1e-6, 1e-6) == pytest.approx(5e-3)
    assert term.sigma_vt(1e-6, 1e-6, 4) == pytest.approx(2.5e-3)
    assert term.sigma_beta(1e-6, 1e-6) == pytest.approx(math.sqrt(0.01 ** 2 + 0.005 ** 2 + 0.003 ** 2))


def test_combine_gives_the_known_contribution():
    device = Device(("xm1",), "sg13_lv_nmos", 1e-6, 1e-6, 1.0, "in")
    shifts = {label("input", step=2e-3): {"rise": -0.7e-12, "fall": 0.4e-12},
              label("input", step=-2e-3): {"rise": 0.7e-12, "fall": -0.4e-12},
              label("gate", device): {"rise": -0.49e-12, "fall": 0.0},
              label("width", device): {"rise": 0.35e-12, "fall": 0.2e-12}}
    rows, gains = combine(shifts, [device], made_up_terms())
    assert gains["rise"] == pytest.approx(-0.35e-9)
    sigma_beta = math.sqrt(0.01 ** 2 + 0.005 ** 2 + 0.003 ** 2)
    assert rows[0].contributions["rise"] == pytest.approx(math.hypot(0.7 * 5e-3, 0.1 * sigma_beta))
    assert rows[0].contributions["fall"] == pytest.approx(0.1 * sigma_beta)


def test_device_outside_every_race_adds_nothing():
    device = Device(("xlatch",), "sg13_lv_nmos", 1e-6, 1e-6, 1.0, "q")
    shifts = {label("input", step=2e-3): {"rise": -1e-12, "fall": -1e-12},
              label("input", step=-2e-3): {"rise": 1e-12, "fall": 1e-12}}
    rows, _ = combine(shifts, [device], made_up_terms())
    assert not rows[0].simulated
    assert rows[0].contributions == {"rise": 0.0, "fall": 0.0}


# GROUPED COPIES
def test_grouped_devices_are_read_at_their_own_mutex_input():
    # both comparators take in_p from the p-side VTC, whose input device serves both edges
    p_side = Device(("xvtc_p", "xmi"), "sg13_lv_nmos", 4e-6, 0.5e-6, 1.0, "in")
    n_side = Device(("xvtc_n", "xmi"), "sg13_lv_nmos", 4e-6, 0.5e-6, 1.0, "in")
    reached = {("rise", "req_p"): {p_side.path}, ("rise", "req_n"): {n_side.path},
               ("fall", "req_p"): {p_side.path}, ("fall", "req_n"): {n_side.path}}
    reference = {(edge, node): 300e-12 for edge in COMPARATORS for node in ("req_p", "req_n")}
    delays = dict(reference)
    delays["rise", "req_p"] += 1e-12
    delays["rise", "req_n"] += 3e-12
    delays["fall", "req_p"] += 5e-12
    delays["fall", "req_n"] += 7e-12
    found = attribute(Change("gate", (p_side, n_side), 2e-3), delays, reference, reached, False)
    assert found[label("gate", p_side)] == pytest.approx({"rise": 1e-12, "fall": 5e-12})
    assert found[label("gate", n_side)] == pytest.approx({"rise": -3e-12, "fall": -7e-12})


def test_no_two_devices_of_a_group_reach_one_mutex_input():
    names = [("a",), ("b",), ("c",), ("clock",)]
    device_list = [Device(path, "sg13_lv_nmos", 1e-6, 1e-6, 1.0, "g") for path in names]
    reached = {("rise", "req_p"): {("a",), ("clock",)}, ("rise", "req_n"): {("b",), ("c",), ("clock",)},
               ("fall", "req_p"): set(), ("fall", "req_n"): {("a",)}}
    found = groups(device_list, reached)
    assert sorted(sorted(device.path[0] for device in members) for members in found) == [["a", "b"], ["c"], ["clock"]]


# MODEL TEXT
def test_mismatch_terms_are_read_from_the_model_text():
    terms = read_terms(MODELS, "tt")
    nmos, pmos = terms["sg13_lv_nmos"], terms["sg13_lv_pmos"]
    assert nmos.threshold_mv_um == pytest.approx(5.0)
    assert nmos.current_percent_um == pytest.approx(1.0)
    assert (nmos.width, nmos.length) == (pytest.approx(5e-9), pytest.approx(3e-9))
    assert pmos.threshold_mv_um == pytest.approx(3.0)
    assert pmos.current_percent_um == pytest.approx(0.4)
    assert (pmos.width, pmos.length) == (pytest.approx(6e-9), pytest.approx(1e-9))
    assert nmos.defaults == {"w": pytest.approx(0.4e-6), "l": pytest.approx(0.3e-6), "m": 1.0, "mm_ok": 1.0}
    assert nmos.sources["threshold"] == ("nokit_lv_nmos_delvto_mm", "nokit_mismatch.lib")
    assert nmos.sigma_vt(1e-6, 0.25e-6) == pytest.approx(10e-3)


def copy_models(tmp_path, old, new, name="nokit_mod_mismatch.lib"):
    folder = tmp_path / "models"
    shutil.copytree(MODELS, folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return folder


@pytest.mark.parametrize("old, new", [
    ("nokit_lv_pmos_delvto_mm/sqrt(m*l*w*1e12)", "nokit_lv_pmos_delvto_mm"),
    ("nokit_lv_pmos_factuo_mm/sqrt(m*l*w*1e12)", "nokit_lv_pmos_factuo_mm/sqrt(l*w*1e12)"),
    ("psp_rf\n      + w='agauss(w, nokit_lv_nmos_dw_mm", "psp_rf\n      + w='agauss(w, nokit_lv_pmos_dw_mm"),
    (".ends sg13_lv_pmos", ""),
    ("mm_ok=1\n    Nnokit_pmos", "mm_ok=0\n    Nnokit_pmos"),
    ("nokit_lv_nmos_dl_mm, (mm_ok", "nokit_lv_nmos_dl_typo, (mm_ok"),
])
def test_garbled_model_text_is_refused(tmp_path, old, new):
    with pytest.raises(ValueError):
        read_terms(copy_models(tmp_path, old, new), "tt")


def test_missing_model_files_are_refused(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_terms(tmp_path, "tt")
    folder = tmp_path / "models"
    shutil.copytree(MODELS, folder)
    (folder / "nokit_mismatch.lib").unlink()
    with pytest.raises(ValueError, match="missing"):
        read_terms(folder, "tt")
    with pytest.raises(ValueError, match="mos_ff_mismatch"):
        read_terms(MODELS, "ff")


# CELL TEXT
def test_every_device_below_the_root_is_found():
    cells = read_cells(CELLS.read_text())
    found = {device.name: device for device in devices(cells, "top", DEFAULTS)}
    assert sorted(found) == ["xa.xn", "xa.xp", "xa.xs", "xb.xn", "xb.xp", "xb.xs", "xd"]
    assert found["xa.xn"].width == pytest.approx(0.5e-6)
    assert found["xa.xp"].width == pytest.approx(1e-6)
    assert found["xb.xp"].width == pytest.approx(2e-6)
    assert found["xb.xs"].multiplier == 2.0
    assert (found["xd"].width, found["xd"].length) == (pytest.approx(0.3e-6), pytest.approx(0.25e-6))
    assert found["xd"].kind == "sg13_lv_pmos" and found["xd"].gate == "qa"


def test_race_follows_channels_and_stops_at_gates():
    cells = read_cells(CELLS.read_text())
    elements = flatten(cells, "top")
    reached = race_nodes(elements, ["qa"], {"vdd", "vss", "0"})
    members = {".".join(element.path) for element in elements
               if element.gate is not None and any(node in reached for node in element.nodes)}
    assert members == {"xa.xn", "xa.xp", "xa.xs", "xb.xs", "xd"}
    assert "spare" not in reached and "qb" not in reached


def test_race_passes_through_a_diode_connected_device():
    text = ".subckt top a vss\nxm a a b vss sg13_lv_nmos w=1u l=1u\nxl b c vss vss sg13_lv_nmos w=1u l=1u\n.ends\n"
    reached = race_nodes(flatten(read_cells(text), "top"), ["a"], {"vss", "0"})
    assert reached == {"a", "b", "c"}


def test_perturbed_instance_gets_its_own_cell():
    cells = read_cells(CELLS.read_text())
    found = {device.name: device for device in devices(cells, "top", DEFAULTS)}
    top, text = perturbed_cells(cells, Change("gate", (found["xa.xn"],), 2e-3), "probe", "top")
    clones = read_cells(text)
    lines = {line.split()[0]: line for line in clones[top].lines}
    assert lines["xb"].split()[-1] == "stage"
    stage = lines["xa"].split()[-2]
    assert stage != "stage" and stage in clones
    body = {line.split()[0]: line.split() for line in clones[stage].lines}
    assert body["xn"][2] == "pelgrom_gate_xn"
    assert body["vpelgrom_gate_xn"][1:] == ["pelgrom_gate_xn", "in", "dc", "0.002"]
    assert body["xp"][2] == "in"

    _, text = perturbed_cells(cells, Change("width", (found["xb.xs"],), 0.01), "probe", "top")
    assert "w=2.020000e-06" in text


@pytest.mark.parametrize("text, message", [
    (".subckt top a vss\nxm a a vss sg13_lv_nmos w=1u l=1u\n", "no .ends"),
    (".subckt top a vss\nxm a a vss sg13_lv_nmos w=1u l=1u\n.ends\n", "four nodes"),
    (".subckt top a vss\nxm a a vss vss sg13_lv_nmos w=wide l=1u\n.ends\n", "wide"),
    (".subckt top a vss\nxm a a vss vss sg13_hv_nmos w=1u l=1u\n.ends\n", "not an lv MOS"),
    (".subckt top a vss\nm1 a a vss vss nmos w=1u l=1u\n.ends\n", "bare MOSFET"),
    (".subckt top a vss\nxm a a vss vss sg13_lv_nmos w={1u l=1u\n.ends\n", "unbalanced"),
    (".subckt other a vss\n.ends\n", "no subcircuit top"),
])
def test_garbled_cell_text_is_refused(text, message):
    with pytest.raises(ValueError, match=message):
        devices(read_cells(text), "top", DEFAULTS)


def test_bad_numbers_are_refused():
    assert evaluate("{2*wn}", {"wn": 0.5e-6}) == pytest.approx(1e-6)
    assert evaluate("0.13u") == pytest.approx(0.13e-6)
    for bad in ("{2*wn}", "{__import__('os')}", "1u2"):
        with pytest.raises(ValueError):
            evaluate(bad)
    with pytest.raises(ValueError):
        rss([])
    with pytest.raises(ValueError):
        rss([0.1, float("nan")])
    with pytest.raises(ValueError):
        time_gain(1e-12, 1e-12)


# SLICE CELLS
SHARED_VTC = (spice.ROOT / "doc" / "candidates" / "shared" / "vtc.spice").read_text()  # the compared shared form


def slice_cells(vtc=SHARED_VTC):
    names = ("slice", "time_comparator", "trim_bank", "threshold_caps")
    text = "".join((spice.ROOT / "cells" / f"{name}.spice").read_text() for name in names)
    return read_cells(text + vtc)


def test_shared_input_device_races_at_both_edges_of_its_side():
    found = races(slice_cells())
    for side, other in (("p", "n"), ("n", "p")):
        device = (f"xvtc_{side}", "xmi")
        assert device in found["rise", f"req_{side}"] and device in found["fall", f"req_{side}"]
        assert device not in found["rise", f"req_{other}"] and device not in found["fall", f"req_{other}"]


def test_each_comparator_is_timed_from_its_own_phase():
    text = deck(spice.CORNERS["tt"], slice_cells(), [(Change("reference"), "slice")], 0.0, (0.0, 0.0))
    lines = text.replace("\n+", "").splitlines()
    copy = next(line.split() for line in lines if line.startswith("xs0 "))
    assert copy[1:5] == ["inp_0", "inn_0", "clk_r_0", "clk_f_0"]
    for edge, phase in (("rise", "r"), ("fall", "f")):
        timed = [line for line in lines if line.startswith(f"meas tran c0_{edge}_")]
        assert len(timed) == 2
        assert all(f"trig v(clk_source_{phase}_0) " in line and " rise=2 targ" in line for line in timed)
