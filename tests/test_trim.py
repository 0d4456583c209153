import pytest

from model import trim


def test_target_counts():
    assert trim.target_count(18) == 2304
    assert trim.target_count(20, trim.SEARCH_CYCLES) == 160


def test_edge_codes_take_both_signs_at_both_taps():
    # Slope 150 on the slow half; one edge either way at each tap gives 148 to 152.
    counts = (2500, 2350, 2200)
    codes = trim.edge_codes(18, counts)
    expected = {trim.icp_code(18, slope) for slope in range(148, 153)}
    assert set(codes) == expected
    assert len(codes) > 1
    assert trim.icp_code(18, 150) in codes


def test_edge_codes_follow_the_half_window_flip():
    # The centre count one edge from the target: either half can be picked.
    counts = (2500, 2305, 2200)
    codes = trim.edge_codes(18, counts)
    assert trim.icp_code(18, 2500 - 2304) in codes
    assert trim.icp_code(18, 2306 - 2200) in codes


def test_edge_codes_of_counts_that_never_fall_fail():
    with pytest.raises(ValueError):
        trim.edge_codes(18, (2300, 2304, 2308))


def test_longer_slope_count_narrows_the_edge_spread():
    # The same tuning gain counted over a quarter of the window spreads the codes further.
    long_codes = trim.edge_codes(18, (2500, 2350, 2200))
    short = {trim.icp_code(18, slope * trim.SLOPE_CYCLES // 64) for slope in range(35, 40)}
    assert max(long_codes) - min(long_codes) < max(short) - min(short)


def code_at_share(share, stop, fixed=trim.ICP_FIXED_CODES, codes=trim.ICP_CODES):
    """The code nearest a share of its Icp from a stop, and that code's own share."""
    top = codes - 1
    code = round(share * fixed / (1 - share)) if stop == "bottom" else round((top - share * fixed) / (1 + share))
    bottom_share, top_share = trim.code_headroom(code, fixed, codes)
    return code, bottom_share if stop == "bottom" else top_share


def test_headroom_to_the_top_stop():
    missing, short = code_at_share(0.09, "top")
    passing, room = code_at_share(0.11, "top")
    assert short == pytest.approx(0.09, abs=0.003) and room == pytest.approx(0.11, abs=0.003)
    assert not trim.headroom_ok(missing)
    assert trim.headroom_ok(passing)
    assert not trim.headroom_ok(trim.ICP_CODES - 1)


def test_headroom_to_the_bottom_stop():
    # With 24 fixed units the step limit binds long before the bottom stop does, so the
    # bottom is tried on a pump of 200 fixed units, whose step there is under 0.5%.
    missing, short = code_at_share(0.09, "bottom", fixed=200)
    passing, room = code_at_share(0.11, "bottom", fixed=200)
    assert short == pytest.approx(0.09, abs=0.003) and room == pytest.approx(0.11, abs=0.003)
    assert not trim.headroom_ok(missing, fixed=200)
    assert trim.headroom_ok(passing, fixed=200)
    assert not trim.headroom_ok(0)


def test_a_step_over_three_percent_fails():
    steep = next(code for code in range(trim.ICP_CODES) if trim.lowest_code_step(code) < trim.STEP_LIMIT) - 1
    assert trim.lowest_code_step(steep) > trim.STEP_LIMIT
    assert trim.code_headroom(steep)[0] > trim.HEADROOM
    assert not trim.headroom_ok(steep)
    assert trim.headroom_ok(steep + 1)


def test_headroom_of_a_code_off_the_range_fails():
    with pytest.raises(ValueError):
        trim.code_headroom(trim.ICP_CODES)


def test_the_unit_change_keeps_each_points_current():
    # The 1.25 uA unit with 16 fixed units and a gain of 690, against two thirds of that unit
    old_fixed, old_gain, scale = 16, 690, 1.5
    for ratio in (16, 18, 20):
        for slope in range(60, 1300):
            old_code = (2 * old_gain * ratio + slope) // (2 * slope) - old_fixed
            if not 0 <= old_code < 127:
                continue
            units = trim.ICP_FIXED_CODES + trim.icp_code(ratio, slope)
            assert abs(units / scale - (old_fixed + old_code)) <= 1, (ratio, slope)


def test_the_old_trimmed_range_has_its_room():
    # 27 to about 150 units of the 1.25 uA unit, ff's lowest code to ss's clamped N = 20
    for old_units in (27, 150):
        assert trim.headroom_ok(round(1.5 * old_units) - trim.ICP_FIXED_CODES)
