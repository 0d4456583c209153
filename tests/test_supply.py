import numpy as np
import pytest

from model.supply import PHASES, RIPPLE_HZ, RIPPLE_PERIODS, SETTLE_S, read_record

VDD = 0.7
FREQUENCY = 4.0e9
PEAK = 5e-3
STOP = SETTLE_S + RIPPLE_PERIODS / RIPPLE_HZ


def write_record(folder, sensitivities, columns=None):
    """Clock phases whose frequency moves by s * PEAK at the ripple frequency, vdd with
    the ripple, and vtune following it on a 1 mV ramp."""
    time = np.arange(SETTLE_S, STOP + 0.5e-12, 1e-12)
    angular = 2 * np.pi * RIPPLE_HZ
    ripple = PEAK * np.sin(angular * (time - SETTLE_S))
    waves = {}
    for index, phase in enumerate(PHASES):
        depth = sensitivities.get(phase, 0.0) * PEAK
        cycles = FREQUENCY * (time + depth * np.cos(angular * (time - SETTLE_S)) / angular)
        waves[f"v({phase})"] = VDD / 2 + 0.3 * np.sin(2 * np.pi * (cycles - index / 4))
    waves["v(vtune)"] = 0.35 + ripple + 1e-3 * (time - SETTLE_S) / (STOP - SETTLE_S)
    waves["v(vdd)"] = VDD + ripple

    names = columns or list(waves)
    table = np.column_stack([time] + [waves[name] for name in names])
    lines = [" ".join(["time"] + names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    (folder / "supply.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("worse", ["clk0", "clk90"])
def test_record_takes_the_worse_phase(tmp_path, worse):
    # 0.4 /V and a 5 mV peak at 100 MHz give 6.37 ps peak to peak
    better = "clk90" if worse == "clk0" else "clk0"
    write_record(tmp_path, {worse: 0.4, better: 0.2, "clk180": 0.2, "clk270": 0.2})
    result = read_record(tmp_path, VDD)
    assert result["sj_pp_ps"] == pytest.approx(6.366, rel=0.01)
    assert result["s_per_v"] == pytest.approx(0.4, rel=0.01)
    assert result["phases_pp_ps"][better] == pytest.approx(3.183, rel=0.01)
    assert result["f_ghz"] == pytest.approx(4.0, rel=1e-4)


def test_record_vtune_drift_and_level(tmp_path):
    write_record(tmp_path, {phase: 0.3 for phase in PHASES})
    result = read_record(tmp_path, VDD)
    assert result["vtune_drift_mv"] == pytest.approx(1.0, rel=0.01)
    assert result["vdd_vtune_v"] == pytest.approx(0.3495, rel=1e-4)


def test_record_missing_phase(tmp_path):
    write_record(tmp_path, {}, columns=["v(clk0)", "v(clk180)", "v(clk270)", "v(vtune)", "v(vdd)"])
    with pytest.raises(ValueError, match="no vector 'v\\(clk90\\)'"):
        read_record(tmp_path, VDD)


def test_record_absent(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_record(tmp_path, VDD)
