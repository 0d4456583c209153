import numpy as np
import pytest

from model import enable
from model.spice import SimulationError

CLOSE = enable.CLOSE_S


def run(tail_pct=0.0, tau=50e-9, current=50e-6):
    time = np.arange(0, CLOSE + enable.SETTLE_S + 1e-10, 1e-10)
    after = np.clip(time - CLOSE, 0, None)
    values = current * (1 - tail_pct / 100 * np.exp(-after / tau))
    return time, np.where(time >= CLOSE, values, 0.0)


def test_settled_pump_reads_no_error():
    error, within, settled = enable.settling(*run(), run())
    assert error == pytest.approx(0.0, abs=1e-9)
    assert within == pytest.approx(enable.READ_S[0])
    assert settled == pytest.approx(50e-6)


def test_slow_references_read_their_tail():
    # A 3% shortfall decaying with 50 ns stays outside 1% for 50 ln 3 = 55 ns.
    error, within, _ = enable.settling(*run(tail_pct=3.0), run())
    assert -3.0 < error < -2.0
    assert 50e-9 < within < 60e-9


def test_dead_pump_fails():
    with pytest.raises(SimulationError, match="no current"):
        enable.settling(*run(), run(current=0.0))


def test_short_run_fails():
    time, current = run()
    keep = time < CLOSE + 100e-9
    with pytest.raises(SimulationError, match="before"):
        enable.settling(time[keep], current[keep], run())


def test_verdict_passes_within_one_percent_and_fails_beyond():
    figures = {"bias_code64_up_first_pulse_pct": 0.4, "bias_code255_dn_first_pulse_pct": -0.9,
               "close_code64_up_first_pulse_pct": -95.0}
    assert enable.enable_verdict(figures).passed
    figures["bias_code255_dn_first_pulse_pct"] = -1.2
    verdict = enable.enable_verdict(figures)
    assert not verdict.passed
    assert "bias_code255_dn" in verdict.failures[0]


def test_verdict_without_figures_fails():
    with pytest.raises(SimulationError):
        enable.enable_verdict({"close_code64_up_first_pulse_pct": -95.0})


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "pump_enable.txt"
    path.write_text("time current\n0 1\n")
    with pytest.raises(SimulationError, match="columns"):
        enable.read_enable(path)
    with pytest.raises(SimulationError, match="no such file"):
        enable.read_enable(tmp_path / "missing.txt")


# PRESET WITH THE PUMP PARKED

def preset_log(vdd=0.665, **changes):
    values = {"tap_low_v": 2 / 7 * vdd, "tap_centre_v": vdd / 2, "tap_high_v": 5 / 7 * vdd,
              "held_low_error_mv": 0.001, "held_centre_error_mv": 0.002, "held_high_error_mv": -0.002,
              "zero_low_error_mv": 0.001, "zero_centre_error_mv": 0.001, "zero_high_error_mv": -0.003,
              "settle_vctrl_ns": 25.7, "settle_zero_ns": 27.4, "settle_ns": 27.4, **changes}
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


def test_parked_pump_that_holds_passes_and_prints_its_shift():
    logs = {0: preset_log(), 1: preset_log(held_high_error_mv=0.005)}
    figures = enable.parked_figures(logs)
    assert figures["shift_held_high_error_mv"] == pytest.approx(0.007)
    assert figures["parked_settle_ns"] == pytest.approx(27.4)
    assert enable.parked_verdict(logs, 0.665).passed


def test_parked_pump_that_pulls_vctrl_off_its_tap_fails():
    # A parked pump leaking into vctrl drags the held centre tap 3 mV off.
    logs = {0: preset_log(), 1: preset_log(held_centre_error_mv=-3.0)}
    verdict = enable.parked_verdict(logs, 0.665)
    assert not verdict.passed
    assert "centre tap held -3.00 mV off" in verdict.failures[0]


def test_parked_pump_that_slows_the_step_fails():
    logs = {0: preset_log(), 1: preset_log(settle_ns=80.0)}
    assert not enable.parked_verdict(logs, 0.665).passed


def test_parked_run_without_its_figures_fails():
    with pytest.raises(SimulationError, match="no value for settle_ns"):
        enable.parked_figures({0: preset_log(), 1: preset_log().replace("settle_ns = 27.4\n", "")})
