import pytest

from model import trim
from model.search import rtl_parameter
from model.spice import ROOT


def test_target_counts():
    assert trim.target_count(18) == 2304
    assert trim.target_count(20, trim.SEARCH_CYCLES) == 160


def quadratic_counts(slope, bend, target=2304, root=0.3):
    """Counts at taps -1, 0 and +1 of count(x) = target - slope (x - root) + bend (x - root)^2,
    which meets the target at x = root with a slope of -slope."""
    return tuple(target - slope * (x - root) + bend * (x - root) ** 2 for x in (-1, 0, 1))


@pytest.mark.parametrize("slope, bend", [(150, 0), (150, 40), (80, 60), (200, -30)])
def test_quadratic_slope_is_the_slope_at_the_target(slope, bend):
    counts = quadratic_counts(slope, bend)
    assert trim.quadratic_slope(*counts, 18) == pytest.approx(slope, rel=1e-9)


def test_lock_slope_is_twice_the_slope_in_whole_counts():
    assert trim.lock_slope(2454, 2304, 2154, 18) == 300
    counts = [round(count) for count in quadratic_counts(100, 50)]
    assert abs(trim.lock_slope(*counts, 18) - 200) <= 2


def test_bent_counts_near_the_high_tap_raise_the_code():
    # The same half-window average, 150 counts, with the gain falling towards the high tap.
    straight = trim.icp_code(18, trim.lock_slope(2604, 2454, 2304, 18))
    bent = trim.icp_code(18, trim.lock_slope(2704, 2454, 2304, 18))
    assert bent > straight
    # at the high tap the quadratic's slope is (3 high - 4 centre + low) / 2 = 100 counts
    assert trim.lock_slope(2704, 2454, 2304, 18) == 200


def test_a_target_past_the_turning_point_takes_the_top_code():
    counts = (2704, 2354, 2349)
    assert trim.discriminant(*counts, 18) < 0
    assert trim.lock_slope(*counts, 18) == 0
    assert trim.icp_code(18, 0) == trim.ICP_CODES - 1


def test_counts_that_do_not_fall_fail():
    for counts in ((2300, 2304, 2308), (2400, 2304, 2304), (2304, 2304, 2200)):
        with pytest.raises(ValueError):
            trim.lock_slope(*counts, 18)


def test_far_tap_comes_from_the_short_count():
    long_counts, short_counts = (2500, 2350, 2200), (156, 146, 137)
    # centre over the target 2304: the high tap is near, the low tap's short count is scaled
    assert trim.logic_counts(long_counts, short_counts, 18) == (156 * trim.FAR_SCALE, 2350, 2200)
    long_counts = (2500, 2290, 2200)
    assert trim.logic_counts(long_counts, short_counts, 18) == (2500, 2290, 137 * trim.FAR_SCALE)


def test_edge_codes_take_both_signs_at_every_count():
    long_counts, short_counts = (2500, 2350, 2200), (156, 146, 137)
    codes = trim.edge_codes(18, long_counts, short_counts)
    expected = set()
    for low in (155, 156, 157):
        for centre in (2349, 2350, 2351):
            for high in (2199, 2200, 2201):
                expected.add(trim.icp_code(18, trim.lock_slope(low * trim.FAR_SCALE, centre, high, 18)))
    assert set(codes) == expected
    assert trim.trim_code(long_counts, short_counts, 18) in codes
    assert len(codes) > 1


def test_edge_codes_follow_the_half_window_flip():
    # The centre count one edge from the target: either end tap can be the far one.
    long_counts, short_counts = (2500, 2305, 2200), (156, 144, 137)
    codes = trim.edge_codes(18, long_counts, short_counts)
    assert trim.icp_code(18, trim.lock_slope(2500, 2304, 137 * trim.FAR_SCALE, 18)) in codes
    assert trim.icp_code(18, trim.lock_slope(156 * trim.FAR_SCALE, 2306, 2200, 18)) in codes


def test_edge_codes_of_counts_that_never_fall_fail():
    with pytest.raises(ValueError):
        trim.edge_codes(18, (2300, 2304, 2308), (143, 144, 144))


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


def test_the_logic_takes_the_models_gain():
    assert rtl_parameter("TRIM_GAIN", ROOT / "rtl" / "pump_trim.sv") == trim.TRIM_GAIN
    assert rtl_parameter("ICP_FIXED_CODES", ROOT / "rtl" / "pump_trim.sv") == trim.ICP_FIXED_CODES


def test_a_gain_the_logic_does_not_have_is_seen(tmp_path):
    changed = tmp_path / "pump_trim.sv"
    changed.write_text((ROOT / "rtl" / "pump_trim.sv").read_text().replace(f"= {trim.TRIM_GAIN},", "= 1000,"))
    assert rtl_parameter("TRIM_GAIN", changed) != trim.TRIM_GAIN


def test_the_old_trimmed_range_has_its_room():
    # 27 to about 150 units of the 1.25 uA unit, ff's lowest code to ss's clamped N = 20
    for old_units in (27, 150):
        assert trim.headroom_ok(round(1.5 * old_units) - trim.ICP_FIXED_CODES)
