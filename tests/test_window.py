import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import window  # noqa: E402
from model.spice import SimulationError  # noqa: E402

GOOD = {"high_enter_mv": -2.7, "high_leave_mv": -6.6, "low_enter_mv": 1.2, "low_leave_mv": 5.7,
        "high_enter_ns": 1.6, "high_leave_ns": 0.5, "low_enter_ns": 1.4, "low_leave_ns": 0.4,
        "supply_ua": 13.5, "off_supply_ua": 0.004, "inside_output_v": 2e-6, "off_output_v": 1e-6}


def printout(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def figures(**changes):
    return window.window_figures(printout({**GOOD, **changes}))


def test_known_figures():
    result = figures()
    assert result["hysteresis_high_mv"] == pytest.approx(3.9)
    assert result["hysteresis_low_mv"] == pytest.approx(4.5)
    assert result["tap_error_mv"] == pytest.approx(6.6)
    assert result["response_ns"] == pytest.approx(1.6)
    assert window.judge_window(result, 0.7).passed


@pytest.mark.parametrize("first, second", [(-3.0, 12.0), (12.0, -3.0)])
def test_worst_threshold_in_either_order(first, second):
    result = figures(low_enter_mv=first, low_leave_mv=second + 4)
    assert result["tap_error_mv"] == pytest.approx(max(abs(first), abs(second + 4)))


def test_threshold_past_its_tap_fails():
    verdict = window.judge_window(figures(high_enter_mv=10.5, high_leave_mv=6.0), 0.7)
    assert not verdict.passed
    assert "high_enter" in verdict.failures[0]


def test_swapped_hysteresis_fails():
    verdict = window.judge_window(figures(low_enter_mv=5.7, low_leave_mv=1.2), 0.7)
    assert any("hysteresis_low" in failure for failure in verdict.failures)


def test_double_current_fails():
    assert not window.judge_window(figures(supply_ua=27.0), 0.7).passed


def test_output_high_while_disabled_fails():
    assert not window.judge_window(figures(off_output_v=0.35), 0.7).passed


def test_missing_figure_fails():
    values = dict(GOOD)
    del values["low_leave_ns"]
    with pytest.raises(SimulationError, match="low_leave_ns"):
        window.window_figures(printout(values))


def test_blank_figure_fails():
    with pytest.raises(SimulationError, match="high_enter_mv"):
        window.window_figures(printout(GOOD).replace("high_enter_mv = -2.7", "high_enter_mv = "))
