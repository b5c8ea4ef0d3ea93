"""The kit's lv subcircuits fill in junction areas and perimeters when the schematic leaves them at 0."""
import pytest

from flashadc import spice

# kit defaults for one finger: z1 = 0.34 um of diffusion beyond the gate
Z1 = 0.34e-6


@pytest.fixture(scope="module")
def junctions():
    setup = spice.setup(folder="/tmp/flashadc_test_junctions", corner="tt")
    names = ("nmos_as", "nmos_ad", "nmos_ps", "nmos_pd", "pmos_as", "pmos_pd")
    body = "\n".join([
        "x1 in clk rise fall vdd 0 vtc", "vdd vdd 0 1.2", "vin in 0 0.6", "vclk clk 0 0", ".control", "op",
        "let nmos_as = @n.x1.xm1.nsg13_lv_nmos[as]", "let nmos_ad = @n.x1.xm1.nsg13_lv_nmos[ad]",
        "let nmos_ps = @n.x1.xm1.nsg13_lv_nmos[ps]", "let nmos_pd = @n.x1.xm1.nsg13_lv_nmos[pd]",
        "let pmos_as = @n.x1.xm4.nsg13_lv_pmos[as]", "let pmos_pd = @n.x1.xm4.nsg13_lv_pmos[pd]",
    ] + [f'echo "{name} = $&{name}"' for name in names] + [".endc"])
    return spice.run(setup, "junctions", body, names)


def test_input_nmos_gets_drain_and_source_areas(junctions):
    # xm1 is 4 um wide, one finger
    assert junctions["nmos_as"] == pytest.approx(4e-6 * Z1, rel=1e-6)
    assert junctions["nmos_ad"] == pytest.approx(4e-6 * Z1, rel=1e-6)


def test_input_nmos_gets_perimeters(junctions):
    assert junctions["nmos_ps"] == pytest.approx(2 * (4e-6 + Z1), rel=1e-6)
    assert junctions["nmos_pd"] == pytest.approx(2 * (4e-6 + Z1), rel=1e-6)


def test_input_pmos_gets_area_and_perimeter(junctions):
    # xm4 is 8 um wide, one finger
    assert junctions["pmos_as"] == pytest.approx(8e-6 * Z1, rel=1e-6)
    assert junctions["pmos_pd"] == pytest.approx(2 * (8e-6 + Z1), rel=1e-6)
