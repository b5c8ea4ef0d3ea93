import os
import stat

import pytest

from flashadc import crossed, spice, taptable


@pytest.fixture
def kit(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def fake_ngspice(monkeypatch, folder, output, status=0):
    folder.mkdir(exist_ok=True)
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def tiny_deck(corner):
    return 'tiny\n.control\necho "alpha_ps = 1"\necho "beta = 2"\n.endc\n.end\n'


# CROSSING TABLE
def test_crossings_match_the_specification_ranges():
    table = {corner.name: (corner.process, corner.vdd, corner.temp, corner.cap, corner.res)
             for corner in crossed.CROSSINGS}
    assert table == {
        "ss_cold_high": ("ss", 1.26, -40, "wcs", "wcs"),
        "ff_hot_low": ("ff", 1.14, 85, "bcs", "bcs"),
        "tt_low": ("tt", 1.14, 27, "typ", "typ"),
        "tt_high": ("tt", 1.26, 27, "typ", "typ"),
        "ss_cold_mim_bcs": ("ss", 1.14, -40, "bcs", "bcs"),
        "ff_hot_mim_wcs": ("ff", 1.26, 85, "wcs", "wcs"),
    }
    for corner in crossed.CROSSINGS:
        assert corner.process in ("ss", "tt", "ff")
        assert 1.14 <= corner.vdd <= 1.26 and -40 <= corner.temp <= 85


def test_corner_names_are_unique_and_unknown_ones_raise():
    names = [corner.name for corner in crossed.corners()]
    assert len(names) == len(set(names)) == 9
    with pytest.raises(ValueError, match="unknown corner"):
        crossed.corners(["nokit"])


# HEADERS
def test_locked_corners_keep_their_own_header(kit):
    for corner in spice.CORNERS.values():
        assert crossed.header(corner) == spice.own_header(corner)


def test_crossing_header_lines(kit):
    lines = crossed.header(crossed.corners(["ss_cold_mim_bcs"])[0]).splitlines()
    assert lines == [
        "* ss_cold_mim_bcs",
        f".lib {kit}/cornerMOSlv.lib mos_ss",
        f".lib {kit}/cornerRES.lib res_bcs",
        f".lib {kit}/cornerCAP.lib cap_bcs",
        ".temp -40",
        ".param vdd=1.14",
        ".param fclk=800000000.0",
    ]


def test_resistor_corner_can_differ_from_cap(kit):
    text = crossed.header(crossed.Crossing("split", "tt", 1.2, 27, cap="wcs", res="bcs"))
    assert f".lib {kit}/cornerRES.lib res_bcs\n" in text
    assert f".lib {kit}/cornerCAP.lib cap_wcs\n" in text


# DECK COPIES
@pytest.mark.parametrize("block", [block for block in crossed.BLOCKS if block.build],
                         ids=lambda block: block.name)
def test_block_deck_takes_the_corner(kit, block):
    corner = crossed.corners(["ff_hot_low"])[0]
    text = block.build(corner)
    section = text.split("* CORNER\n", 1)[1].split("\n\n", 1)[0]
    assert section.splitlines()[1:] == crossed.header(corner).splitlines()[1:] + [".param vsup=1.14"]
    assert "mos_tt" not in text and ".temp 27" not in text and ".param vsup=1.2" not in text
    assert f".include {spice.ROOT}/cells/{block.name}.spice" in text
    assert set(block.shown) <= set(crossed.printed_names(text))


def test_deck_without_corner_section_raises(kit, tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text("bare\n.temp 27\n.param vsup=1.2\n.end\n")
    with pytest.raises(ValueError, match="no corner section"):
        crossed.committed(deck)(spice.CORNERS["tt"])


def test_deck_setting_supply_twice_raises(kit, tmp_path):
    deck = tmp_path / "twice.sp"
    deck.write_text("twice\n\n* CORNER\n.lib /x/cornerMOSlv.lib mos_tt\n.param vsup=1.2\n.temp 27\n\n"
                    ".param vsup=1.3\n.end\n")
    with pytest.raises(ValueError, match="outside its corner section"):
        crossed.committed(deck)(spice.CORNERS["tt"])


# FIGURES
def test_figures_are_read():
    assert crossed.figures("alpha_ps = 1.5\nbeta = -2e-3\n", ["alpha_ps", "beta"]) == {"alpha_ps": 1.5, "beta": -2e-3}


@pytest.mark.parametrize("output", ["alpha_ps = 1.5\n", "alpha_ps = 1.5\nbeta = 2.0.1\n", "alpha_ps = 1\nbeta = nan\n",
                                    "alpha_ps = 1\nbeta =\n", "alpha_ps = 1\nbeta = 2\nError: no such vector tc_rise\n"])
def test_garbled_or_missing_figure_raises(output):
    with pytest.raises(spice.SimulationError):
        crossed.figures(output, ["alpha_ps", "beta"])


def test_deck_printing_nothing_raises():
    with pytest.raises(spice.SimulationError, match="no figures"):
        crossed.figures("alpha_ps = 1\n", [])


# RUNS
def test_run_block_returns_printed_figures(kit, monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path / "bin", "alpha_ps = 1\nbeta = 2")
    values = crossed.run_block("tiny", tiny_deck, spice.CORNERS["tt"], tmp_path / "run")
    assert values == {"alpha_ps": 1.0, "beta": 2.0}
    assert (tmp_path / "run" / "tiny_tt.sp").read_text() == tiny_deck(None)


def test_run_block_raises_when_ngspice_fails(kit, monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path / "bin", "alpha_ps = 1\nbeta = 2", status=1)
    with pytest.raises(spice.SimulationError, match="exited 1"):
        crossed.run_block("tiny", tiny_deck, spice.CORNERS["tt"], tmp_path / "run")


def test_run_block_raises_on_a_missing_figure(kit, monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path / "bin", "alpha_ps = 1")
    with pytest.raises(spice.SimulationError, match="beta"):
        crossed.run_block("tiny", tiny_deck, spice.CORNERS["tt"], tmp_path / "run")


def test_sweep_reports_a_failed_run(kit, monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path / "bin", "timestep too small")
    block = crossed.Block("tiny", tiny_deck, ("alpha_ps",), "runs", lambda values: True)
    [outcome] = crossed.sweep([block], [spice.CORNERS["tt"]], tmp_path / "run")
    assert outcome.error and not outcome.passed
    assert "tiny tt: ERROR" in capsys.readouterr().out


def test_block_needs_only_a_name_and_a_deck_builder(kit, monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path / "bin", "alpha_ps = -0\nbeta = 2")
    [outcome] = crossed.sweep([crossed.Block("tiny", tiny_deck)], crossed.corners(["tt_low"]), tmp_path / "run")
    assert outcome.passed and outcome.values == {"alpha_ps": 0.0, "beta": 2.0}
    assert "tiny tt_low: alpha_ps = 0, beta = 2; pass" in capsys.readouterr().out


def test_slice_bench_is_measured_not_built():
    block = next(block for block in crossed.BLOCKS if block.name == "slice")
    assert block.build is None and block.measure is not None
    assert block.passes({"wrong_decisions": 0.0}) and not block.passes({"wrong_decisions": 1.0})


def test_slice_bench_simulates_the_schematic(kit, monkeypatch, tmp_path):
    from flashadc import slicebench
    seen = []
    monkeypatch.setattr(slicebench, "trim_range", lambda setup, table: seen.append((setup, table)) or [])
    block = next(block for block in crossed.BLOCKS if block.name == "slice")
    assert block.measure(spice.CORNERS["tt"], tmp_path / "slice") == {"wrong_decisions": 0.0}
    setup, table = seen[0]
    assert table == taptable.TABLE
    text = setup.netlist.read_text()
    assert text == "".join((spice.ROOT / "cells" / f"{name}.spice").read_text() for name in spice.CELLS
                           if (spice.ROOT / "cells" / f"{name}.spice").exists())


def test_divider_bench_judges_the_phases():
    block = next(block for block in crossed.BLOCKS if block.name == "clock_divider")
    good = {"sim_end_ns": 30.1, "startup_cycles": 1.0, "phase_interval_worst_ps": -2.5, "phase_overlap_worst_ps": -10.0}
    assert block.passes(good)
    assert not block.passes({**good, "phase_interval_worst_ps": -3.5})
    assert not block.passes({**good, "phase_interval_worst_ps": 3.5})
    assert not block.passes({**good, "phase_overlap_worst_ps": 4.0})
    assert not block.passes({**good, "startup_cycles": 5.0})
    assert not block.passes({**good, "sim_end_ns": 29.0})
