"""The kit's lv subcircuits fill in junction areas and perimeters when the schematic leaves them at 0."""
import pytest

from flashadc import spice
from flashadc.pelgrom import Instance, read_cells

# kit defaults for one finger: z1 = 0.34 um of diffusion beyond the gate
Z1 = 0.34e-6


def vtc_devices():
    """An input nmos of the vtc (gate on in) and its first pmos, as ngspice names their instances."""
    cell = read_cells((spice.ROOT / "cells" / "vtc.spice").read_text())["vtc"]
    instances = [Instance.read(line) for line in cell.lines if line.startswith("x")]
    nmos = next(item.name for item in instances if item.model == "sg13_lv_nmos" and item.nodes[1] == "in")
    pmos = next(item.name for item in instances if item.model == "sg13_lv_pmos")
    return {"nmos": f"{nmos}.nsg13_lv_nmos", "pmos": f"{pmos}.nsg13_lv_pmos"}


DEVICES = vtc_devices()


@pytest.fixture(scope="module")
def junctions():
    setup = spice.setup(folder="/tmp/flashadc_test_junctions", corner="tt")
    names = [f"{kind}_{value}" for kind in DEVICES for value in ("w", "as", "ad", "ps", "pd")]
    lines = ["x1 in clk_r clk_f rise fall vdd 0 vtc", "vdd vdd 0 1.2", "vin in 0 0.6", "vclk_r clk_r 0 0",
             "vclk_f clk_f 0 0", ".control", "op"]
    for kind, device in DEVICES.items():
        lines += [f"let {kind}_{value} = @n.x1.{device}[{value}]" for value in ("w", "as", "ad", "ps", "pd")]
    lines += [f'echo "{name} = $&{name}"' for name in names] + [".endc"]
    return spice.run(setup, "junctions", "\n".join(lines), names)


@pytest.mark.parametrize("kind", sorted(DEVICES))
def test_one_finger_gets_drain_and_source_areas(junctions, kind):
    width = junctions[f"{kind}_w"]
    assert 0.3e-6 <= width <= 20e-6
    assert junctions[f"{kind}_as"] == pytest.approx(width * Z1, rel=1e-6)
    assert junctions[f"{kind}_ad"] == pytest.approx(width * Z1, rel=1e-6)


@pytest.mark.parametrize("kind", sorted(DEVICES))
def test_one_finger_gets_perimeters(junctions, kind):
    width = junctions[f"{kind}_w"]
    assert junctions[f"{kind}_ps"] == pytest.approx(2 * (width + Z1), rel=1e-6)
    assert junctions[f"{kind}_pd"] == pytest.approx(2 * (width + Z1), rel=1e-6)
