import pytest

from model import wireload
from model.wireload import Row


def rows():
    return [Row("supply_jitter", "supply", "ps", None, 8.0, False),
            Row("range_high", "vco", "GHz", 5.0, None, False),
            Row("lock_frequency", "loop", "ppm", None, 500.0, False),
            Row("loop_settled", "loop", "", 0.0, None, False),
            Row("reference_spur", "model", "dBc", None, -35.0, False)]


def test_margins_of_each_kind():
    low = {"supply_jitter": 2.0, "range_high": 5.6, "lock_frequency": -480.0, "loop_settled": 6.0,
           "reference_spur": -41.0}
    records = {record["row"]: record for record in wireload.compare(rows(), low, low)}
    assert records["supply_jitter"]["low_share"] == pytest.approx(0.75)
    assert records["range_high"]["low_share"] == pytest.approx(0.12)
    assert records["lock_frequency"]["low_share"] == pytest.approx(0.04)
    assert records["loop_settled"]["low_share"] is None
    assert records["reference_spur"]["low_margin"] == pytest.approx(6.0)
    assert wireload.thin(records["lock_frequency"])
    assert not wireload.thin(records["supply_jitter"])


def test_a_row_over_its_limit_at_the_doubled_load_is_thin():
    low = {"supply_jitter": 2.0, "range_high": 5.6, "lock_frequency": 0.0, "loop_settled": 6.0, "reference_spur": -41.0}
    high = dict(low, range_high=4.9, loop_settled=-1.0)
    records = {record["row"]: record for record in wireload.compare(rows(), low, high)}
    assert records["range_high"]["move"] == pytest.approx(-0.7)
    assert records["range_high"]["high_share"] < 0
    assert wireload.thin(records["range_high"])
    assert wireload.thin(records["loop_settled"])


def test_a_missing_figure_fails(tmp_path, monkeypatch):
    low = {"supply_jitter": 2.0, "range_high": 5.6, "lock_frequency": 0.0, "loop_settled": 6.0, "reference_spur": -41.0}
    high = {name: value for name, value in low.items() if name != "loop_settled"}
    records = wireload.compare(rows(), low, high)
    assert wireload.missing(records) == ["loop_settled"]
    assert not wireload.thin(records[3])

    for name, values in (("ss_wire1", low), ("ss_wire2", high)):
        (tmp_path / name / "spec").mkdir(parents=True)
        lines = ["row,where,value,unit,netlist"] + [f"{row},ss,{value},x,schematic" for row, value in values.items()]
        (tmp_path / name / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(wireload, "read_rows", rows)
    assert wireload.main(["--corner", "ss", "--folder", str(tmp_path)]) == 1
    assert "loop_settled" in (tmp_path / "ss_scale2.csv").read_text()
    high["loop_settled"] = 5.0
    (tmp_path / "ss_wire2" / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{row},ss,{value},x,schematic\n" for row, value in high.items()))
    assert wireload.main(["--corner", "ss", "--folder", str(tmp_path)]) == 0


def test_a_garbled_table_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npower,ss,,mW,schematic\n")
    with pytest.raises(ValueError, match="unparsed"):
        wireload.read_values(tmp_path)
    with pytest.raises(ValueError, match="no such file"):
        wireload.read_values(tmp_path / "nothing")


def test_every_bench_row_is_read_from_the_configuration():
    names = {row.name for row in wireload.read_rows()}
    assert {"range_low", "supply_jitter", "quadrature_error", "bandwidth_low", "lock_phase", "swing_high"} <= names
    assert not names & {"logic_failures", "flow_violations"}
