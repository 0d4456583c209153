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
