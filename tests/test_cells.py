"""The product's subcircuits hold only kit devices, their own cells and cw_ wire-load estimates."""
import re
from pathlib import Path

import pytest

from flashadc import spice
from flashadc.pelgrom import Instance, read_cells

CELLS = spice.ROOT / "cells"
CASES = Path(__file__).parent / "cases"


def kit_devices():
    models = spice.kit_root() / "libs.tech" / "ngspice" / "models"
    names = set()
    for path in models.glob("*.lib"):
        names.update(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", path.read_text(errors="replace")))
    if not {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"} <= {name.lower() for name in names}:
        raise RuntimeError(f"the kit's models under {models} define no lv MOS or cap_cmim")
    return {name.lower() for name in names}


def foreign_elements(cells, kit):
    """(cell, element) for every element that is neither a kit device, a cell of the same text nor a cw_ capacitor."""
    found = []
    for cell in cells.values():
        for line in cell.lines:
            name = line.split()[0]
            if line.startswith("."):
                if name != ".param":
                    found.append((cell.name, name))
            elif name.startswith("x"):
                if Instance.read(line).model not in kit | set(cells):
                    found.append((cell.name, name))
            elif not name.startswith("cw_"):
                found.append((cell.name, name))
    return found


def product_cells():
    paths = sorted(CELLS.glob("*.spice"))
    if not paths:
        raise RuntimeError(f"no cell files in {CELLS}")
    return read_cells("".join(path.read_text() for path in paths), "cells/")


# PRODUCT
def test_product_cells_are_kit_devices_and_wire_estimates():
    cells = product_cells()
    assert {"adc", "slice", "vtc", "time_comparator", "clock_tree"} <= set(cells)
    assert foreign_elements(cells, kit_devices()) == []


# KNOWN ANSWERS
def test_every_plain_element_kind_is_found():
    cells = read_cells((CASES / "plain_elements.spice").read_text())
    found = foreign_elements(cells, kit_devices())
    assert sorted(found) == sorted(
        [("block", name) for name in ("c_load", "rbias", "lchoke", "sgate", "wcurrent", "egain", "fmirror",
                                      "gtrans", "hsense", "bshape", "vsense", "iref", "aand", "xfake")]
        + [("block", ".model"), ("inner", "cwire")])


def test_a_cell_without_its_end_fails():
    text = (CASES / "plain_elements.spice").read_text().replace(".ends\n\n", "\n", 1)
    with pytest.raises(ValueError):
        foreign_elements(read_cells(text), kit_devices())


def test_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError):
        kit_devices()
