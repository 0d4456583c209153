import asyncio
import json
import math
from pathlib import Path

import pytest

from model import trim
from model.coldstart import check_schedule, cold_start, settling_cycle, shortest_schedule_us
from model.spice import SimulationError
from rtl.tb import test_cold_start as bench

CASES = Path(__file__).parent / "cases"
WEAK_PUMP = 0.1


# SETTLING RULE

def test_settling_cycle_is_the_first_after_the_last_outside():
    errors = [None, 300e-12, -40e-12, 10e-12, 26e-12, -24e-12, 5e-12, 0.0]
    assert settling_cycle(errors) == 5
    assert settling_cycle([1e-12, -2e-12]) == 0


@pytest.mark.parametrize("last", [30e-12, -30e-12, None, math.nan])
def test_error_outside_at_the_end_has_not_settled(last):
    assert settling_cycle([0.0] * 40 + [last]) is None


def test_cycle_without_an_edge_pair_counts_as_outside():
    assert settling_cycle([0.0, 0.0, None, 0.0, 0.0]) == 3


# SETTLE WAIT

class RingingHarness:
    """Stands in for the testbench harness, its phase error a decaying swing."""

    def __init__(self, amplitude, decay_cycles, period_cycles=160):
        self.plant = type("Plant", (), {"period": 4e-9})()
        self.released = 4
        self.phase_errors = [None] * self.released
        self.amplitude, self.decay_cycles, self.period_cycles = amplitude, decay_cycles, period_cycles

    async def run(self, cycles):
        for _ in range(cycles):
            cycle = len(self.phase_errors) - self.released
            envelope = self.amplitude * math.exp(-cycle / self.decay_cycles) if self.decay_cycles else self.amplitude
            self.phase_errors.append(envelope * math.sin(2 * math.pi * cycle / self.period_cycles))


def test_settle_waits_out_a_ringing_error():
    harness = RingingHarness(200e-12, 300)
    settled = asyncio.run(bench.settle(harness))
    assert settling_cycle(harness.phase_errors[harness.released:]) == settled
    assert 300 * math.log(200 / 25) - 160 < settled <= 300 * math.log(200 / 25)
    assert len(harness.phase_errors) - harness.released - settled >= bench.SETTLED_CYCLES


def test_settle_fails_on_an_error_that_never_settles():
    harness = RingingHarness(30e-12, 0)
    with pytest.raises(AssertionError, match="not within 25 ps"):
        asyncio.run(bench.settle(harness, limit_us=4.0))
    assert len(harness.phase_errors) - harness.released == 1000


# WEAK PUMP
# One ratio each way keeps the run short. Only the pump's unit current changes.

def test_weak_pump_slows_settling_and_lock(tmp_path):
    data = json.loads((CASES / "plant_tt.json").read_text())
    data["icp_unit_a"] *= WEAK_PUMP
    weak_path = tmp_path / "plant_tt_weak_pump.json"
    weak_path.write_text(json.dumps(data))

    nominal = cold_start(CASES / "plant_tt.json", tmp_path / "nominal", ratios=(18,))[18]
    weak = cold_start(weak_path, tmp_path / "weak", ratios=(18,))[18]
    assert weak["settle_time_us"] > nominal["settle_time_us"]
    assert weak["lock_time_us"] > nominal["lock_time_us"]


def test_slow_pump_references_slow_settling(tmp_path):
    data = json.loads((CASES / "plant_tt.json").read_text())
    data["pump_settle_s"] = 20e-6
    slow_path = tmp_path / "plant_tt_slow_pump.json"
    slow_path.write_text(json.dumps(data))

    nominal = cold_start(CASES / "plant_tt.json", tmp_path / "nominal", ratios=(18,))[18]
    slow = cold_start(slow_path, tmp_path / "slow", ratios=(18,))[18]
    assert slow["settle_time_us"] > nominal["settle_time_us"]


def test_cold_start_rejects_a_ratio_it_cannot_run(tmp_path):
    with pytest.raises(SimulationError):
        cold_start(CASES / "plant_tt.json", tmp_path / "run", ratios=(17,))


# SCHEDULE

def test_lock_sooner_than_the_count_lengths_allow_fails():
    shortest = shortest_schedule_us()
    check_schedule({16: {"lock_time_us": shortest + 0.5}, 18: {"lock_time_us": shortest}})
    with pytest.raises(SimulationError, match="N = 20"):
        check_schedule({18: {"lock_time_us": shortest + 0.5}, 20: {"lock_time_us": shortest - 0.1}})


def test_schedule_follows_the_count_lengths(monkeypatch):
    nominal = shortest_schedule_us()
    monkeypatch.setattr(trim, "SLOPE_CYCLES", 64)
    assert shortest_schedule_us() == pytest.approx(nominal - 2 * 192 * 4e-3)
