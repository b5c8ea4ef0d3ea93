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


def test_schematic_and_extracted_slices_are_told_apart(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt slice inp inn clk vdd vss\nxvtc_p inp clk rise_p fall_p vdd vss vtc\n.ends\n")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt slice inp inn clk vdd vss\nX0 xvtc_p_x clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u\n"
                    "Cw1 clk xvtc_p_x 1e-16\n.ends\n")
    assert not spice.slice_is_flat(schematic)
    assert spice.slice_is_flat(flat)
