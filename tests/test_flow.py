from pathlib import Path

import pytest

from flow import bench
from flow.bench import FlowError, failed_step, read_route, read_route_log, read_route_markers, read_timing

CASES = Path(__file__).parent / "cases" / "flow"


# ROUTE
def test_clean_route_reads_zero():
    assert read_route(CASES / "route_clean.log", CASES / "route_clean.rpt") == 0


def test_violations_are_counted():
    assert read_route_log(CASES / "route_three.log") == 3
    assert read_route(CASES / "route_three.log", CASES / "route_three.rpt") == 3


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="did not complete"):
        read_route_log(CASES / "route_unfinished.log")


def test_missing_route_report_fails():
    with pytest.raises(FlowError, match="no detailed-route report"):
        read_route(CASES / "route_clean.log", CASES / "absent.rpt")


def test_report_that_disagrees_with_log_fails():
    with pytest.raises(FlowError, match="lists 2"):
        read_route(CASES / "route_three.log", CASES / "route_two.rpt")


def test_unparsed_marker_line_fails():
    with pytest.raises(FlowError, match="line 4: not understood"):
        read_route_markers(CASES / "route_unparsed.rpt")


def test_cut_marker_fails():
    with pytest.raises(FlowError, match="cut short"):
        read_route_markers(CASES / "route_cut.rpt")


# TIMING
def test_negative_setup_slack_is_read():
    assert read_timing(CASES / "timing_slow.rpt", "slow") == (-42.68, 63.84)


def test_report_of_other_corner_fails():
    with pytest.raises(FlowError, match="not fast"):
        read_timing(CASES / "timing_slow.rpt", "fast")


@pytest.mark.parametrize("name, message", [
    ("timing_no_hold.rpt", "worst slack min missing"),
    ("timing_cut.rpt", "sections missing: end"),
    ("timing_nothing_timed.rpt", "no path was timed"),
    ("timing_unconstrained.rpt", "leave paths out: Warning: There are 3 unconstrained"),
    ("timing_unannotated.rpt", "4 loaded drivers without parasitics"),
    ("timing_unparsed.rpt", "line 18: not understood"),
    ("timing_nanoseconds.rpt", "time unit 1ns"),
    ("absent.rpt", "no timing report"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(FlowError, match=message):
        read_timing(CASES / name, "slow")


# RUNS
def test_failed_step_names_target_and_error():
    assert failed_step(CASES / "flow_failed.log") == (
        "do-5_1_grt: [ERROR GRT-0116] Global routing finished with congestion. "
        "Check the congestion regions in the DRC Viewer.")


def test_missing_flow_home_prints_no_figure(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setattr("sys.argv", ["flow", "--work", str(tmp_path / "run")])
    assert bench.main() == 1
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "missing: " in captured.err and "FLOW_HOME" in captured.err
    assert not (tmp_path / "run").exists()
