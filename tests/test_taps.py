from flashadc import spice, taps


def test_centred_taps_lie_in_the_middle_of_the_corners():
    found = {"tt": {k: (10.0, -20.0) for k in taps.SLICES},
             "ss_cold": {k: (14.0, -16.0) for k in taps.SLICES},
             "ff_hot": {k: (12.0, -26.0) for k in taps.SLICES}}
    middle = taps.centred(found)
    assert middle[1] == (12.0, -21.0) and middle[15] == (12.0, -21.0)


def test_request_names_follow_the_slice_netlist():
    assert spice.inner_node("xs3", ("xcomp_fall", "req_n"), flat=False) == "xs3.xcomp_fall.req_n"
    assert spice.inner_node("xs3", ("xcomp_fall", "req_n"), flat=True) == "xs3.xcomp_fall_req_n"
    deck = taps.deck(spice.CORNERS["tt"], {k: (0.0, 0.0) for k in taps.SLICES}, flat=True)
    assert "v(xs15.xcomp_rise_req_p)" in deck and ".xcomp_rise.req_p" not in deck

