import numpy as np
import pytest

from model import ring

VDD = 0.7
POINTS = ring.window_points(VDD)


def line(gain, offset=5e9):
    return offset + gain * (np.array(POINTS) - POINTS[0])


# WINDOW AND STEPS

def test_window_points_hold_the_ends_and_the_taps():
    assert POINTS[0] == pytest.approx(0.15)
    assert POINTS[1] == pytest.approx(0.20)
    assert POINTS[3] == pytest.approx(0.35)
    assert POINTS[5] == pytest.approx(0.50)
    assert POINTS[-1] == pytest.approx(0.55)


def test_stimulus_holds_vtune_from_vdd():
    text = ring.stimulus(VDD, [0.15, 0.55])
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")\n").split()]
    assert values[1] == pytest.approx(VDD - 0.15)
    assert values[-1] == pytest.approx(VDD - 0.55)


def test_read_windows_follow_each_step():
    windows = ring.step_windows(3)
    assert windows[0][0] == pytest.approx(ring.START_S + ring.SETTLE_S)
    assert windows[2][1] - windows[2][0] == pytest.approx(ring.READ_S)


@pytest.mark.parametrize("count, dwell, stop", [(7, ring.SETTLE_S + ring.READ_S, 13.6e-9),
                                                 (3, ring.SETTLE_S + 2.0e-9, 10.6e-9),
                                                 (1, ring.SETTLE_S + ring.READ_S, 4.6e-9)])
def test_run_stops_on_a_whole_tenth_of_a_nanosecond(count, dwell, stop):
    assert ring.stop_time(count, dwell) == pytest.approx(stop, abs=1e-15)
    assert ring.stop_time(count, dwell) >= ring.step_windows(count, dwell=dwell)[-1][1] + 0.05e-9 - 1e-15


# BAND PLAN

def test_overlap_of_bands_a_third_apart():
    lower = np.array([5.0, 4.0])
    upper = np.array([5.6, 4.6])
    assert ring.overlap_pct(lower, upper) == pytest.approx(40.0)


def test_bands_with_a_gap_have_negative_overlap():
    assert ring.overlap_pct(np.array([5.0, 4.0]), np.array([6.5, 5.5])) == pytest.approx(-50.0)


def test_reversed_band_fails():
    with pytest.raises(ValueError):
        ring.overlap_pct(np.array([4.0, 5.0]), np.array([5.6, 4.6]))


def test_straight_curve_is_flat():
    assert ring.flatness_pct(POINTS, line(-2e9), VDD) == pytest.approx(0.0, abs=1e-9)


def test_flatness_sees_a_bend_in_the_upper_half():
    frequency = line(-2e9)
    frequency[5:] = frequency[4] - 1e9 * (np.array(POINTS[5:]) - POINTS[4])
    # upper half: segments of -2 and -1 GHz/V against an average of -1.5
    assert ring.flatness_pct(POINTS, frequency, VDD) == pytest.approx(100 / 3, rel=1e-6)


def test_flatness_needs_points_in_each_half():
    with pytest.raises(ValueError):
        ring.flatness_pct([0.15, 0.2, 0.55], [5e9, 4.9e9, 4e9], VDD)


def test_centring_picks_the_better_band_in_either_order():
    near_edge = np.array([4.55e9, 4.05e9])
    centred = np.array([4.75e9, 4.25e9])
    assert ring.centring_pct({0: near_edge, 1: centred}, 4.5e9) == pytest.approx(50.0)
    assert ring.centring_pct({0: centred, 1: near_edge}, 4.5e9) == pytest.approx(50.0)


def test_target_outside_every_band_is_negative():
    assert ring.centring_pct({0: np.array([4.2e9, 4.0e9])}, 4.5e9) < 0


def test_interpolated_vtune_on_a_falling_curve():
    assert ring.interpolate_vtune([0.2, 0.5], [5e9, 4e9], 4.5e9) == pytest.approx(0.35)
