import importlib.util
from collections import Counter
from pathlib import Path

import pytest

import gdstk  # noqa: F401, the layout script needs it, and a missing one must fail
_spec = importlib.util.spec_from_file_location("slice_layout", Path(__file__).resolve().parent.parent / "layout" / "slice.py")
layout = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(layout)


def test_bank_holds_binary_weighted_units():
    places = layout.bank_layout()
    assert Counter(bit for _, _, bit in places) == {0: 1, 1: 2, 2: 4, 3: 8, 4: 16}
    assert len({(column, row) for column, row, _ in places}) == 31
    assert all(0 <= column < layout.BANK_COLUMNS and 0 <= row < layout.BANK_ROWS for column, row, _ in places)


def test_every_riser_lands_on_a_plate_of_its_bit():
    places = layout.bank_layout()
    for edge, risers in layout.RISERS.items():
        for bit, (column, _) in risers.items():
            assert any(c == column and b == bit for c, _, b in places), (edge, bit)


def test_halves_feed_the_comparators_as_the_schematic():
    p, n = layout.half_nets("p"), layout.half_nets("n")
    assert (p["in"], n["in"]) == ("inp", "inn")
    assert (p["rise.tap"], n["rise.tap"]) == ("tap_rise_p", "tap_rise_n")
    assert (p["fall.tap"], n["fall.tap"]) == ("tap_fall_n", "tap_fall_p")
    assert (p["rise.own"], n["rise.other"]) == ("xcomp_rise_grant_pb", "xcomp_rise_grant_pb")
    assert p["fall.code4"] == "vdd" and n["fall.code4"] == "trim_fall_4"


def test_halves_mirror_about_the_spine():
    left = layout.Half(None, 30.0, 2.0, mirror=False)
    right = layout.Half(None, 30.0, 2.0, mirror=True)
    for u in (0.0, 12.5, 30.0):
        assert left.x(u) == pytest.approx(-right.x(u))
        assert left.u_of(left.x(u)) == pytest.approx(u)
        assert right.u_of(right.x(u)) == pytest.approx(u)
    assert left.x(30.0) == pytest.approx(-2.0)


def test_snap_to_the_manufacturing_grid():
    assert layout.snap(0.1234) == pytest.approx(0.125)
    assert layout.snap(-0.0026) == pytest.approx(-0.005)
