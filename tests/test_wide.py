import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import wide  # noqa: E402
from model.spice import SimulationError  # noqa: E402

GOOD = {"threshold_lag_ps": 140, "threshold_lag_pulse_ps": 195, "missed_lag_cycles": 0,
        "held_after_clear_lag_reads": 0, "threshold_lead_ps": 125, "threshold_lead_pulse_ps": 188,
        "missed_lead_cycles": 0, "held_after_clear_lead_reads": 0, "steady_50ps_sets": 0, "cycles": 17}

SAMPLED = {"up_0p3ns_set_reads": 4, "up_1ns_set_reads": 4, "dn_0p3ns_set_reads": 4, "dn_1ns_set_reads": 4,
           "steady_50ps_set_reads": 0, "reads": 4, "flag_low_ps": 85}


def printout(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def figures(**changes):
    return wide.wide_figures(printout({**GOOD, **changes}))


def sampled(**changes):
    return wide.sample_figures(printout({**SAMPLED, **changes}))


# FLAG BENCH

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


def test_negative_pulse_read_fails():
    assert not wide.judge_wide(figures(threshold_lag_pulse_ps=-1770)).passed


def test_steady_offset_that_sets_fails():
    verdict = wide.judge_wide(figures(steady_50ps_sets=1))
    assert any("steady 50 ps" in failure for failure in verdict.failures)


def test_flag_lost_before_the_sample_fails():
    verdict = wide.judge_wide(figures(missed_lead_cycles=4))
    assert any("left it clear" in failure for failure in verdict.failures)


def test_flag_left_set_through_the_clear_fails():
    verdict = wide.judge_wide(figures(held_after_clear_lag_reads=3))
    assert any("after the clear" in failure for failure in verdict.failures)


def test_sweep_that_never_sets_fails():
    log = printout(GOOD) + "no cycle set the flag on the lead side\n"
    with pytest.raises(SimulationError, match="lead side"):
        wide.wide_figures(log)


def test_missing_figure_fails():
    values = dict(GOOD)
    del values["steady_50ps_sets"]
    with pytest.raises(SimulationError, match="steady_50ps_sets"):
        wide.wide_figures(printout(values))


# SAMPLING DECK

def test_flag_read_at_every_edge_passes():
    assert wide.judge_sample(sampled()).passed


@pytest.mark.parametrize("case", wide.SAMPLE_CASES)
def test_flag_missed_at_one_edge_fails(case):
    verdict = wide.judge_sample(sampled(**{f"{case}_set_reads": 3}))
    assert any(case in failure for failure in verdict.failures)


def test_flag_cleared_at_the_reference_edge_fails():
    # the old detector: the 0.3 ns divider lead is gone before refclk falls
    verdict = wide.judge_sample(sampled(dn_0p3ns_set_reads=0))
    assert not verdict.passed


def test_steady_lead_read_set_fails():
    verdict = wide.judge_sample(sampled(steady_50ps_set_reads=1))
    assert any("50 ps" in failure for failure in verdict.failures)


def test_clear_inside_the_hold_fails():
    assert not wide.judge_sample(sampled(flag_low_ps=-5)).passed


def test_no_reads_fails():
    assert not wide.judge_sample(sampled(reads=0, up_0p3ns_set_reads=0, up_1ns_set_reads=0,
                                         dn_0p3ns_set_reads=0, dn_1ns_set_reads=0)).passed


def test_sample_missing_figure_fails():
    values = dict(SAMPLED)
    del values["dn_1ns_set_reads"]
    with pytest.raises(SimulationError, match="dn_1ns_set_reads"):
        wide.sample_figures(printout(values))


# THRESHOLDS FILE

def run_folder(tmp_path, corner, values):
    folder = tmp_path / f"pfd-wide-{corner}"
    log = wide.bench_log(folder, corner)
    log.parent.mkdir(parents=True)
    log.write_text(printout(values))
    return folder


def test_thresholds_file_takes_the_shorter_side(tmp_path):
    folders = {corner: run_folder(tmp_path, corner, GOOD) for corner in wide.CORNERS}
    path = tmp_path / "thresholds.json"
    wide.write_thresholds(folders, path)
    assert wide.corner_threshold("ss", path) == pytest.approx(188e-12)
    assert json.loads(path.read_text())["corners"]["ff"]["threshold_lag_pulse_ps"] == 195


def test_failed_bench_is_not_written(tmp_path):
    folders = {"tt": run_folder(tmp_path, "tt", {**GOOD, "threshold_lag_pulse_ps": -1770})}
    path = tmp_path / "thresholds.json"
    with pytest.raises(SimulationError, match="tt"):
        wide.write_thresholds(folders, path)
    assert not path.exists()


def test_threshold_out_of_range_is_written_with_its_verdict(tmp_path):
    folders = {"ss": run_folder(tmp_path, "ss", {**GOOD, "threshold_lag_pulse_ps": 368})}
    path = tmp_path / "thresholds.json"
    wide.write_thresholds(folders, path)
    assert wide.corner_threshold("ss", path) == pytest.approx(188e-12)
    assert "FAIL" in json.loads(path.read_text())["corners"]["ss"]["verdict"]


def test_missing_run_fails(tmp_path):
    with pytest.raises(SimulationError, match="no flag bench run"):
        wide.write_thresholds({"ff": tmp_path / "pfd-wide-ff"}, tmp_path / "thresholds.json")


def test_corner_not_run_fails(tmp_path):
    path = tmp_path / "thresholds.json"
    wide.write_thresholds({"tt": run_folder(tmp_path, "tt", GOOD)}, path)
    with pytest.raises(SimulationError, match="ff"):
        wide.corner_threshold("ff", path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no wide thresholds"):
        wide.corner_threshold("tt", tmp_path / "absent.json")


def test_committed_file_holds_every_corner():
    for corner in wide.CORNERS:
        assert 0 < wide.corner_threshold(corner) < wide.PULSE_READ_LIMIT_PS * 1e-12
