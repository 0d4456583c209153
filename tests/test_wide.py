import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import wide  # noqa: E402
from model.spice import SimulationError  # noqa: E402

GOOD = {"threshold_lag_ps": 140, "threshold_lag_pulse_ps": 195, "missed_lag_cycles": 0,
        "set_after_clear_lag_cycles": 0, "threshold_lead_ps": 125, "threshold_lead_pulse_ps": 188,
        "missed_lead_cycles": 0, "set_after_clear_lead_cycles": 13, "steady_50ps_sets": 0, "cycles": 18}


def printout(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def figures(**changes):
    return wide.wide_figures(printout({**GOOD, **changes}))


def test_known_figures_pass():
    result = figures()
    assert (result["threshold_pulse_min_ps"], result["threshold_pulse_max_ps"]) == (188, 195)
    assert wide.judge_wide(result).passed


@pytest.mark.parametrize("lag, lead", [(160, 240), (240, 160)])
def test_pulse_range_in_either_order(lag, lead):
    result = figures(threshold_lag_pulse_ps=lag, threshold_lead_pulse_ps=lead)
    assert (result["threshold_pulse_min_ps"], result["threshold_pulse_max_ps"]) == (160, 240)


def test_threshold_at_twice_the_limit_fails():
    assert not wide.judge_wide(figures(threshold_lead_pulse_ps=500)).passed


def test_half_threshold_fails():
    assert not wide.judge_wide(figures(threshold_lag_pulse_ps=95)).passed


def test_steady_offset_that_sets_fails():
    verdict = wide.judge_wide(figures(steady_50ps_sets=1))
    assert any("steady 50 ps" in failure for failure in verdict.failures)


def test_flag_left_set_through_the_clear_fails():
    assert not wide.judge_wide(figures(set_after_clear_lag_cycles=3)).passed


def test_lead_pulse_not_set_again_fails():
    verdict = wide.judge_wide(figures(set_after_clear_lead_cycles=0))
    assert any("set the flag again" in failure for failure in verdict.failures)


def test_sweep_that_never_sets_fails():
    log = printout(GOOD) + "no cycle set the flag on the lead side\n"
    with pytest.raises(SimulationError, match="lead side"):
        wide.wide_figures(log)


def test_missing_figure_fails():
    values = dict(GOOD)
    del values["steady_50ps_sets"]
    with pytest.raises(SimulationError, match="steady_50ps_sets"):
        wide.wide_figures(printout(values))
