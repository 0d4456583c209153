import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import capture  # noqa: E402

DELAY = 102.6e-12


def ends():
    falls = capture.falls(capture.LEAD_CYCLES + capture.WINDOW_CYCLES + 1)
    return falls[capture.LEAD_CYCLES], falls[-1]


def fall_sampled_word(train, fall):
    """A made-up capture that takes both parts at refclk's fall: the divider edges seen by
    then, and the TSPC phase from the divide-by-two edges before it."""
    count = int(np.sum(train.divider_rises(fall) <= fall))
    return count, capture.phase_after(train, fall)


def window_counts(word):
    measured, expected = [], []
    start, end = ends()
    for ratio in (8, 9, 10):
        for start_phase in range(capture.SUBPHASES):
            end_phase = (7 * start_phase + 3) % capture.SUBPHASES
            train = capture.window_train(ratio, start_phase, end_phase, DELAY)
            measured.append(capture.total(word(train, end), ratio) - capture.total(word(train, start), ratio))
            expected.append(capture.python_count(train, start, end))
    return measured, expected


# EDGE TRAIN

@pytest.mark.parametrize("ratio", [8, 9, 10])
@pytest.mark.parametrize("start_phase,end_phase", [(0, 15), (15, 0), (5, 5)])
def test_divider_edges_land_at_the_asked_phases(ratio, start_phase, end_phase):
    train = capture.window_train(ratio, start_phase, end_phase, DELAY)
    start, end = ends()
    rises = train.divider_rises(end + 1e-9)
    for fall, phase in ((start, start_phase), (end, end_phase)):
        nearest = rises[np.argmin(np.abs(rises - fall))]
        wanted = ((phase + 0.5) / capture.SUBPHASES - 0.5) * train.period_s
        assert nearest - fall == pytest.approx(wanted, abs=1e-15)


def test_train_starts_after_reset():
    for ratio in (8, 9, 10):
        for phase in range(capture.SUBPHASES):
            assert capture.window_train(ratio, phase, 15 - phase, DELAY).first_s >= capture.START_S


def test_python_count_takes_edges_between_the_ends():
    train = capture.EdgeTrain(8, 0.5e-9, 1e-9, DELAY)
    assert capture.python_count(train, 1.2e-9, 3.2e-9) == 4
    assert capture.python_count(train, 0.9e-9, 3.2e-9) == 5
    assert capture.python_count(train, 0.9e-9, 2.9e-9) == 4


def test_phase_counts_from_the_launch():
    train = capture.EdgeTrain(9, 0.5e-9, 1e-9, DELAY)
    assert [capture.phase_after(train, 1e-9 + 0.5e-9 * step + 1e-12) for step in (0, 1, 8, 9, 10)] == [0, 1, 8, 0, 1]


def test_phase_before_the_first_edge_fails():
    with pytest.raises(ValueError, match="no divide-by-two edge"):
        capture.phase_after(capture.EdgeTrain(8, 0.5e-9, 1e-9, DELAY), 0.5e-9)


# CHECKER

def test_capture_after_the_fall_passes():
    measured, expected = window_counts(capture.capture_word)
    assert capture.window_misses(measured, expected) == []


def test_capture_at_the_fall_fails():
    measured, expected = window_counts(fall_sampled_word)
    misses = capture.window_misses(measured, expected)
    assert misses
    # a miss is a whole ratio, where a divider edge lies between its launch and the fall
    assert all(abs(got - want) >= 7 for _, got, want in misses)


def test_one_cycle_off_passes_and_two_fail():
    assert capture.window_misses([65, 63], [64, 64]) == []
    assert capture.window_misses([66, 62], [64, 64]) == [(0, 66, 64), (1, 62, 64)]


def test_unequal_or_empty_lists_fail():
    with pytest.raises(ValueError, match="measured and"):
        capture.window_misses([64], [64, 64])
    with pytest.raises(ValueError, match="no window count"):
        capture.window_misses([], [])
