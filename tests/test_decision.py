import numpy as np
import pytest

from flashadc import decision

RACES = np.array([0.3e-12, 1e-12, 3e-12, 10e-12, 30e-12])


def test_tau_of_a_known_latch():
    delays = 400e-12 - 100e-12 * np.log(RACES / 1e-12)
    assert decision.fit_tau(RACES, delays) == pytest.approx(100e-12, rel=1e-6)


def test_tau_catches_a_factor_of_two():
    delays = 400e-12 - 50e-12 * np.log(RACES / 1e-12)
    assert decision.fit_tau(RACES, delays) == pytest.approx(50e-12, rel=1e-6)


def test_tau_refuses_a_delay_that_shrinks_as_the_race_narrows():
    with pytest.raises(ValueError):
        decision.fit_tau(RACES, 100e-12 * np.log(RACES / 1e-12))


def test_tau_refuses_missing_and_garbled_input():
    with pytest.raises(ValueError):
        decision.fit_tau(RACES[:2], [1e-10, 2e-10])
    with pytest.raises(ValueError):
        decision.fit_tau(RACES, [1e-10, np.nan, 1e-10, 1e-10, 1e-10])
    with pytest.raises(ValueError):
        decision.fit_tau(-RACES, np.linspace(5e-10, 1e-10, 5))


def test_delay_at_a_race_between_the_swept_ones():
    delays = 400e-12 - 100e-12 * np.log(RACES / 1e-12)
    assert decision.delay_at(RACES, delays, 2e-12) == pytest.approx(400e-12 - 100e-12 * np.log(2), rel=1e-6)
    with pytest.raises(ValueError):
        decision.delay_at(RACES, delays, 100e-12)


def test_stale_band_in_both_orders():
    # after a 0 the comparator needs more input to read 1 than after a 1 to read 0
    assert decision.stale_band(0.2010, 0.2000) == pytest.approx(0.0010)
    assert decision.stale_band(0.2000, 0.2010) == 0.0


def test_stale_band_refuses_a_missing_threshold():
    with pytest.raises(ValueError):
        decision.stale_band(np.nan, 0.2)


def test_buffer_sizes_follow_the_vtc():
    text = """.subckt vtc in clk_r clk_f out_rise out_fall vdd vss
xbn_r out_rise x_r vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp_r out_rise x_r vdd vdd sg13_lv_pmos w=3u l=0.13u
.ends
"""
    sizes = decision.buffer_sizes(text)
    assert sizes == {"sg13_lv_nmos": "w=0.5u l=0.13u", "sg13_lv_pmos": "w=3u l=0.13u"}
    with pytest.raises(ValueError):
        decision.buffer_sizes(text.replace("out_rise x_r", "out_rise x_f"))
