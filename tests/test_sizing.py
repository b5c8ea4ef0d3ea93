import math
import sys
from pathlib import Path

import pytest

REPO_ROOT = Path(__file__).resolve().parent.parent
if str(REPO_ROOT) not in sys.path:
    sys.path.insert(0, str(REPO_ROOT))

from flashadc import sizing  # noqa: E402

TITLE = "* gm/ID sweep sg13_lv_nmos L=0.13u W=1u tt"


def print_table(columns, rows, title=TITLE):
    lines = [
        "@@begin gmid",
        "                                        " + title.lower(),
        "                                        DC transfer characteristic  Thu Jan  1 00:00:00  1970",
        "-" * 80,
        "Index   v-sweep         " + "".join(f"{name:<16}" for name in columns),
        "-" * 80,
    ]
    for index, row in enumerate(rows):
        lines.append(f"{index}\t" + "\t".join(f"{value:.10e}" for value in row) + "\t")
    lines.append("@@end gmid")
    return "\n".join(lines) + "\n"


def synthetic_sweep(vgs_points, gm_over_id=20.0):
    rows = []
    for vgs in vgs_points:
        ids = 1e-12 * math.exp(gm_over_id * vgs)
        rows.append([vgs, gm_over_id * ids, 0.5 * ids, ids, 0.45])
    return rows


# PARSING

def test_table_gives_expected_gm_over_id():
    sweep = sizing.grid(0.0, 0.5, 0.025)
    text = print_table(["gm", "gds", "ids", "vth"], synthetic_sweep(sweep))
    blocks = sizing.parse_blocks(text)
    table = sizing.parse_table(blocks["gmid"], TITLE, ["gm", "gds", "ids", "vth"], sweep)
    rows = sizing.gmid_rows(table, width_um=2.0)
    assert len(rows) == 21
    for row, vgs in zip(rows, sweep):
        assert row["vgs_V"] == pytest.approx(vgs)
        assert row["gm_over_id_per_V"] == pytest.approx(20.0, rel=1e-8)
        assert row["gds_over_id_per_V"] == pytest.approx(0.5, rel=1e-8)
        assert row["id_per_w_A_per_um"] == pytest.approx(0.5e-12 * math.exp(20.0 * vgs), rel=1e-8)


def test_garbled_row_raises():
    sweep = sizing.grid(0.0, 0.1, 0.025)
    text = print_table(["gm", "gds", "ids", "vth"], synthetic_sweep(sweep))
    text = text.replace("2.5000000000e-02", "2.5OOOOOOOOOe-02")
    blocks = sizing.parse_blocks(text)
    with pytest.raises(sizing.SizingError, match="unparsed"):
        sizing.parse_table(blocks["gmid"], TITLE, ["gm", "gds", "ids", "vth"], sweep)


def test_missing_row_raises():
    sweep = sizing.grid(0.0, 0.1, 0.025)
    text = print_table(["gm", "gds", "ids", "vth"], synthetic_sweep(sweep[:-1]))
    blocks = sizing.parse_blocks(text)
    with pytest.raises(sizing.SizingError, match="rows"):
        sizing.parse_table(blocks["gmid"], TITLE, ["gm", "gds", "ids", "vth"], sweep)


def test_short_row_raises():
    sweep = sizing.grid(0.0, 0.1, 0.025)
    rows = synthetic_sweep(sweep)
    rows[2] = rows[2][:-1]
    blocks = sizing.parse_blocks(print_table(["gm", "gds", "ids", "vth"], rows))
    with pytest.raises(sizing.SizingError, match="fields"):
        sizing.parse_table(blocks["gmid"], TITLE, ["gm", "gds", "ids", "vth"], sweep)


def test_wrong_sweep_point_raises():
    sweep = sizing.grid(0.0, 0.1, 0.025)
    rows = synthetic_sweep([0.0, 0.025, 0.05, 0.08, 0.1])
    blocks = sizing.parse_blocks(print_table(["gm", "gds", "ids", "vth"], rows))
    with pytest.raises(sizing.SizingError, match="sweep point"):
        sizing.parse_table(blocks["gmid"], TITLE, ["gm", "gds", "ids", "vth"], sweep)


def test_unexpected_header_raises():
    sweep = sizing.grid(0.0, 0.1, 0.025)
    blocks = sizing.parse_blocks(print_table(["gm", "gds", "ids"], synthetic_sweep(sweep)))
    with pytest.raises(sizing.SizingError):
        sizing.parse_table(blocks["gmid"], TITLE, ["gm", "gds", "ids", "vth"], sweep)


def test_stray_line_before_header_raises():
    sweep = sizing.grid(0.0, 0.1, 0.025)
    text = print_table(["gm", "gds", "ids", "vth"], synthetic_sweep(sweep))
    text = text.replace("@@begin gmid\n", "@@begin gmid\nvth = 0.45\n")
    blocks = sizing.parse_blocks(text)
    with pytest.raises(sizing.SizingError, match="before table header"):
        sizing.parse_table(blocks["gmid"], TITLE, ["gm", "gds", "ids", "vth"], sweep)


def test_missing_block_raises():
    blocks = sizing.parse_blocks("Note: Simulation executed from .control section\n")
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.require_block(blocks, "gmid")


def test_unclosed_block_raises():
    with pytest.raises(sizing.SizingError, match="not closed"):
        sizing.parse_blocks("@@begin load2\ntpd_rise = 1e-11\n")


def test_scalars_parse():
    lines = ["tpd_rise = 2.9777680000e-10", "tpd_fall = 3.3791840000e-10"]
    values = sizing.parse_scalars(lines, ("tpd_rise", "tpd_fall"))
    assert values == {"tpd_rise": pytest.approx(2.977768e-10), "tpd_fall": pytest.approx(3.379184e-10)}


def test_missing_scalar_raises():
    with pytest.raises(sizing.SizingError, match="missing values: tpd_fall"):
        sizing.parse_scalars(["tpd_rise = 2.9e-10"], ("tpd_rise", "tpd_fall"))


def test_garbled_scalar_raises():
    with pytest.raises(sizing.SizingError, match="unparsed"):
        sizing.parse_scalars(["tpd_rise = 2.9e-10 targ= 1e-9"], ("tpd_rise",))


def test_failure_in_log_raises():
    with pytest.raises(sizing.SizingError, match="too small"):
        sizing.check_log("doAnalyses: TRAN:  Timestep too small\n", "")
    with pytest.raises(sizing.SizingError, match="not available"):
        sizing.check_log("", "Warning from checkvalid: vector tpd_rise is not available or has zero length.\n")


# TABLE LOGIC

def delay_measurements(intercept_ps, rise_slope, fall_slope, vdd=1.2):
    measurements = {}
    for load in sizing.DELAY_LOADS_FF:
        measurements[load] = {
            "tpd_rise": (intercept_ps + rise_slope * load) * 1e-12,
            "tpd_fall": (intercept_ps + fall_slope * load) * 1e-12,
            "t_rise": 2 * rise_slope * load * 1e-12,
            "t_fall": 2 * fall_slope * load * 1e-12,
            "v_low": 1e-9,
            "v_high": vdd,
        }
    return measurements


def test_delay_per_ff_from_linear_sweep():
    rows = sizing.delay_rows(1.0, delay_measurements(12.0, 1.5, 1.7), vdd=1.2)
    assert [row["cload_fF"] for row in rows] == list(sizing.DELAY_LOADS_FF)
    assert rows[2]["tpd_rise_ps"] == pytest.approx(12.0 + 1.5 * 10.0)
    result = sizing.delay_slope_row(rows)
    assert result["wn_um"] == 1.0
    assert result["rise_ps_per_fF"] == pytest.approx(1.5)
    assert result["fall_ps_per_fF"] == pytest.approx(1.7)
    assert result["mean_ps_per_fF"] == pytest.approx(1.6)


def test_unsettled_output_raises():
    measurements = delay_measurements(12.0, 1.5, 1.7)
    measurements[40.0]["v_high"] = 1.0
    with pytest.raises(sizing.SizingError, match="not settled"):
        sizing.delay_rows(1.0, measurements, vdd=1.2)


def test_slope_needs_distinct_loads():
    with pytest.raises(sizing.SizingError):
        sizing.slope([2.0, 2.0], [1.0, 3.0])


def test_knee_at_half_peak():
    rows = []
    for vgs in sizing.grid(0.0, 1.0, 0.025):
        # gm/ID flat at 30 1/V up to 0.3 V, then falling linearly by 50 1/V per volt
        value = 30.0 if vgs <= 0.3 else 30.0 - 50.0 * (vgs - 0.3)
        rows.append({"vgs_V": vgs, "gm_over_id_per_V": value, "vth_V": 0.4 + 0.1 * vgs})
    knee_vgs, knee_vth = sizing.gmid_knee(rows)
    assert knee_vgs == pytest.approx(0.6)
    assert knee_vth == pytest.approx(0.46)


def test_knee_outside_sweep_raises():
    rows = [{"vgs_V": vgs, "gm_over_id_per_V": 25.0, "vth_V": 0.4} for vgs in (0.0, 0.025, 0.05)]
    with pytest.raises(sizing.SizingError):
        sizing.gmid_knee(rows)


def test_grid_stops_at_or_below_supply():
    points = sizing.grid(0.0, 1.14, 0.025)
    assert points[0] == 0.0
    assert points[-1] == pytest.approx(1.125)
    assert len(points) == 46
    assert len(sizing.grid(0.0, 1.2, 0.025)) == 49


# SETUP

def test_decks_read_the_psp_instance():
    corner = sizing.CORNERS[0]
    _, lines = sizing.gmid_deck(corner, "pmos", 0.26, Path("/models/cornerMOSlv.lib"))
    text = "\n".join(lines)
    assert "@n.x1.nsg13_lv_pmos[gm]" in text
    assert ".lib /models/cornerMOSlv.lib mos_tt" in text
    assert "dc vsweep 0 1.200000 0.025" in text


def test_header_names_corner_supply_and_temperature():
    line = sizing.header_line(sizing.CORNERS[1])
    assert line.startswith("# generated by flashadc/sizing.py")
    assert "ss_cold" in line and "1.14 V" in line and "-40 C" in line


def test_run_dir_inside_repository_raises():
    with pytest.raises(sizing.SizingError, match="inside the repository"):
        sizing.check_run_dir(REPO_ROOT / "build" / "tables")


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sizing.SizingError, match="not found"):
        sizing.pdk_paths()
