import pytest

import json

from model import plant_cases
from model.plant import check_plant
from model.plant_cases import plant_case, read_blocks, read_tuning

HEADER = "band,f_0.150v_ghz,f_0.200v_ghz,f_0.266v_ghz,f_0.333v_ghz,f_0.399v_ghz,f_0.465v_ghz,f_0.515v_ghz"


def tuning_file(path, bands=16):
    # rows out of order, so the reader must sort them
    rows = [f"{band}," + ",".join(f"{3.0 + 0.1 * band - 0.2 * point:.5f}" for point in range(7))
            for band in reversed(range(bands))]
    path.write_text("\n".join([HEADER] + rows) + "\n")
    return path


def test_tuning_points_and_frequencies(tmp_path):
    vtunes, curves = read_tuning(tuning_file(tmp_path / "tuning.csv"))
    assert vtunes == [0.15, 0.2, 0.266, 0.333, 0.399, 0.465, 0.515]
    assert curves[0][0] == pytest.approx(3.0e9)
    assert curves[15][6] == pytest.approx(3.3e9)


BLOCKS = {"divider_delay_s": 139.1e-12, "pfd_reset_s": 122.1e-12, "preset_tau_s": 5.6e-9, "wide_threshold_s": 330e-12}


def test_corner_scales_resistors_and_capacitors_apart(tmp_path):
    case = plant_case("ss", tuning_file(tmp_path / "tuning.csv"), BLOCKS, "abc1234")
    check_plant(case)
    assert case["filter"]["r1_ohm"] == pytest.approx(8400)
    assert case["filter"]["c1_f"] == pytest.approx(10.8e-12)
    # the pump's unit is vdd across a resistor of the filter's kind
    assert case["icp_unit_a"] == pytest.approx(20e-6 / 24 * 0.665 / 0.70 / 1.2)
    assert case["taps_v"] == pytest.approx([0.2, 0.3325, 0.465])


def test_short_or_missing_tuning_fails(tmp_path):
    with pytest.raises(ValueError):
        read_tuning(tuning_file(tmp_path / "short.csv", bands=15))
    with pytest.raises(OSError):
        read_tuning(tmp_path / "missing.csv")


def test_block_constants_and_their_run_go_into_the_file(tmp_path):
    case = plant_case("tt_hot", tuning_file(tmp_path / "tuning.csv"), BLOCKS, "abc1234")
    assert case["divider_delay_s"] == pytest.approx(139.1e-12)
    assert case["preset_tau_s"] == pytest.approx(5.6e-9)
    assert case["temp_c"] == 125
    assert "commit abc1234" in case["source"] and "make plant-cases" in case["source"]


def blocks_file(tmp_path, monkeypatch, content):
    path = tmp_path / "blocks.json"
    path.write_text(content)
    monkeypatch.setattr(plant_cases, "ROOT", tmp_path)
    monkeypatch.setitem(plant_cases.BLOCKS, "tt", "blocks.json")


def test_blocks_of_the_condition_are_read(tmp_path, monkeypatch):
    blocks_file(tmp_path, monkeypatch, json.dumps({"tt_cold": BLOCKS}))
    assert read_blocks("tt_cold") == BLOCKS


def test_missing_or_incomplete_blocks_fail(tmp_path, monkeypatch):
    blocks_file(tmp_path, monkeypatch, json.dumps({"tt": BLOCKS}))
    with pytest.raises(ValueError):
        read_blocks("tt_hot")
    blocks_file(tmp_path, monkeypatch, json.dumps({"tt": dict(BLOCKS, preset_tau_s=-1.0)}))
    with pytest.raises(ValueError):
        read_blocks("tt")
    monkeypatch.setitem(plant_cases.BLOCKS, "tt", "missing.json")
    with pytest.raises(FileNotFoundError):
        read_blocks("tt")


def test_missing_tuning_carries_the_curves_and_fails(tmp_path, monkeypatch):
    blocks_file(tmp_path, monkeypatch, json.dumps({"tt": BLOCKS, "tt_cold": BLOCKS}))
    monkeypatch.setattr(plant_cases, "commit", lambda: "abc1234")
    tuning_file(tmp_path / "tuning.csv")
    monkeypatch.setitem(plant_cases.TUNING, "tt", "tuning.csv")
    previous = plant_case("tt_cold", tmp_path / "tuning.csv", dict(BLOCKS, preset_tau_s=10e-9))
    (tmp_path / "plant_tt_cold.json").write_text(json.dumps(previous))
    with pytest.raises(FileNotFoundError):
        plant_cases.write_cases(["tt", "tt_cold"], tmp_path)
    carried = json.loads((tmp_path / "plant_tt_cold.json").read_text())
    assert carried["preset_tau_s"] == pytest.approx(5.6e-9)
    assert carried["f_hz"] == previous["f_hz"] and "carried" in carried["source"]
    assert json.loads((tmp_path / "plant_tt.json").read_text())["source"].startswith("written by make plant-cases")
