import pytest

from model.coldstart import lock_times
from model.spice import SimulationError
from rtl.bench import BenchError, read_results

RESULTS = """<testsuites><testsuite name="logic">
<testcase name="cold_start/corner=tt/ratio=16" />
<testcase name="band_short_of_target/short=0.0044"><failure message="locked" /></testcase>
<testcase name="reference_out_of_range/side=low"><error message="crash" /></testcase>
<testcase name="trimmed_gain/corner=ss"><skipped /></testcase>
</testsuite></testsuites>
"""


def test_results_count_failures_errors_and_skips_as_misses(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert read_results(path) == [("cold_start/corner=tt/ratio=16", True), ("band_short_of_target/short=0.0044", False),
                                  ("reference_out_of_range/side=low", False), ("trimmed_gain/corner=ss", False)]


def test_missing_or_empty_results_fail(tmp_path):
    with pytest.raises(BenchError):
        read_results(tmp_path / "results.xml")
    empty = tmp_path / "empty.xml"
    empty.write_text("<testsuites><testsuite name='logic' /></testsuites>")
    with pytest.raises(BenchError):
        read_results(empty)


def test_cold_start_on_a_bad_plant_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        lock_times(tmp_path / "missing.json", tmp_path / "run")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt"}')
    with pytest.raises(SimulationError):
        lock_times(garbled, tmp_path / "garbled_run")
