import numpy as np
import pytest

from flashadc import leaf_load, spice


def capacitor(value):
    return lambda tag: [f"c_{phase}_{tag} clk_{phase}_{tag} 0 {value}" for phase in leaf_load.PHASES]


# KNOWN ANSWERS
@pytest.fixture(scope="module")
def plain_loads():
    return leaf_load.run("tt", "/tmp/flashadc_test_leaf_load", {"small": capacitor("20f"), "large": capacitor("50f")})


@pytest.mark.parametrize("phase", leaf_load.PHASES)
def test_a_capacitor_draws_its_value_on_each_edge(plain_loads, phase):
    for tag, value in (("small", 20.0), ("large", 50.0)):
        assert plain_loads[tag, phase, "rise"] == pytest.approx(value, rel=0.02)
        assert plain_loads[tag, phase, "fall"] == pytest.approx(-value, rel=0.02)


def test_windows_cover_one_edge_each_inside_the_run():
    corner = spice.CORNERS["tt"]
    main = 1.0 / corner.fclk
    for (phase, edge), (start, stop) in leaf_load.windows(corner).items():
        assert stop - start == pytest.approx(main if phase != "main" else main / 2)
        assert 0 < start < stop <= leaf_load.stop_time(corner)


# MISSING INPUT
def test_a_missing_figure_fails():
    values = {name: 1.0 for name in leaf_load.names({"dummy": None})}
    del values["q_dummy_f_fall_ff"]
    with pytest.raises(spice.SimulationError):
        leaf_load.charges(values, {"dummy": None})


# LEAF EDGES
def ramps(delays_ps):
    """Leaf waves that rise from 0 to 1 V over 100 ps, each delayed by its own amount after 5 ns."""
    time = np.linspace(0, 6e-9, 6001)
    columns = [np.clip((time - 5e-9 - delay * 1e-12) / 100e-12, 0, 1) for delay in delays_ps]
    return time, np.column_stack(columns)


def test_leaf_offsets_are_read_from_leaf_1_of_each_tree():
    count = len(leaf_load.EDGE_LEAVES)
    delays = [10, 12, 9, 25] + [0, 0, 0, 3] + [40, 41, 42, 30]
    assert len(delays) == count * len(leaf_load.TREES)
    found = leaf_load.leaf_offsets(*ramps(delays), 0.5)
    assert found["sub", 14] == pytest.approx(2, abs=0.01) and found["sub", 15] == pytest.approx(-1, abs=0.01)
    assert found["sub", 16] == pytest.approx(15, abs=0.01) and found["sub_f", 16] == pytest.approx(3, abs=0.01)
    assert found["main", 16] == pytest.approx(-10, abs=0.01)


def test_a_leaf_that_never_rises_fails():
    time, waves = ramps([0] * 12)
    waves[:, 7] = 0
    with pytest.raises(spice.SimulationError):
        leaf_load.leaf_offsets(time, waves, 0.5)


def test_a_short_record_fails():
    time, waves = ramps([0] * 12)
    with pytest.raises(spice.SimulationError):
        leaf_load.leaf_offsets(time, waves[:, :11], 0.5)
