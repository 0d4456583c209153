import numpy as np
import pytest

from model import tuning_step
from model.spice import SimulationError

FILTER_TAU = 240e-12


def ring_edges(tau, step=5e-9, stop=15e-9, f0=4.5e9, move=30e6, alternation=0.0):
    """Ring edges whose frequency follows the filter's pole and a ring pole tau after a step."""
    time = np.arange(0, stop, 0.2e-12)
    frequency = f0 + move * (time >= step) * tuning_step.two_pole_step(time - step, FILTER_TAU, tau)
    phase = np.cumsum(frequency) * 0.2e-12
    count = np.arange(1, int(phase[-1]))
    edges = np.interp(count, phase, time)
    return edges + alternation * (count % 2)


def test_the_step_shares_reach_one():
    intervals, shares, move = tuning_step.period_response(ring_edges(1e-9), 5e-9, 5e-9, 15e-9)
    assert move == pytest.approx(30e6, rel=1e-3)
    assert shares[-1] == pytest.approx(1, abs=0.01)
    assert shares[0] < 0.5


@pytest.mark.parametrize("tau", [100e-12, 1e-9, 3e-9])
def test_the_ring_pole_is_found_behind_the_filter(tau):
    intervals, shares, _ = tuning_step.period_response(ring_edges(tau), 5e-9, 5e-9, 15e-9)
    fitted, misfit = tuning_step.fit_pole(intervals, shares, FILTER_TAU)
    assert fitted == pytest.approx(tau, rel=0.1)
    assert misfit < 0.02


def test_the_fit_sees_through_the_divider_loads_alternation():
    intervals, shares, _ = tuning_step.period_response(ring_edges(1e-9, alternation=0.05e-12), 5e-9, 5e-9, 15e-9)
    assert tuning_step.fit_pole(intervals, shares, FILTER_TAU)[0] == pytest.approx(1e-9, rel=0.1)


def test_a_ring_that_does_not_move_fails():
    edges = np.arange(0, 15e-9, 1 / 4.5e9)
    with pytest.raises(SimulationError):
        tuning_step.period_response(edges, 5e-9, 5e-9, 15e-9)


def test_a_response_slower_than_the_range_fails():
    starts = np.linspace(0, 8e-9, 40)
    intervals = np.vstack([starts, starts + 0.2e-9]).T
    with pytest.raises(SimulationError):
        tuning_step.fit_pole(intervals, starts / 1e-6, FILTER_TAU)


def test_too_few_points_fail():
    with pytest.raises(SimulationError):
        tuning_step.fit_pole([[0.0, 1e-9], [1e-9, 2e-9]], [0.0, 1.0], FILTER_TAU)


def test_the_levels_step_both_ways_from_the_lock_point():
    assert tuning_step.step_levels(0.3) == pytest.approx([0.3, 0.31, 0.3, 0.29])


def test_a_ring_as_fast_as_the_filter_has_no_lag_of_its_own():
    intervals, shares, _ = tuning_step.period_response(ring_edges(1e-13), 5e-9, 5e-9, 15e-9)
    assert tuning_step.fit_pole(intervals, shares, FILTER_TAU)[0] == pytest.approx(0.0, abs=30e-12)
