import pytest

from model.plant import check_plant
from model.plant_cases import plant_case, read_tuning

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


def test_corner_scales_resistors_and_capacitors_apart(tmp_path):
    case = plant_case("ss", tuning_file(tmp_path / "tuning.csv"))
    check_plant(case)
    assert case["filter"]["r1_ohm"] == pytest.approx(8400)
    assert case["filter"]["c1_f"] == pytest.approx(10.8e-12)
    # the pump's unit is vdd across a resistor of the filter's kind
    assert case["icp_unit_a"] == pytest.approx(1.25e-6 * 0.665 / 0.70 / 1.2)
    assert case["taps_v"] == pytest.approx([0.2, 0.3325, 0.465])


def test_short_or_missing_tuning_fails(tmp_path):
    with pytest.raises(ValueError):
        read_tuning(tuning_file(tmp_path / "short.csv", bands=15))
    with pytest.raises(OSError):
        read_tuning(tmp_path / "missing.csv")
