import dataclasses
from types import SimpleNamespace

import numpy as np
import pytest

from model.loop import (LEAD_S, RELEASE_S, agreement_steps, settling_model, correction_sign, divider_counts, divider_delay, measured_inputs,
                        reference_delay, ring_curve, ring_slope, run_start, settling_cycle, settling_settings,
                        tolerance, trimmed_code)
from model import trim
from model.spice import SimulationError

PROBE = RELEASE_S + 7e-9


def wave(divider, reference):
    return {"div": np.array(divider), "ref": np.array(reference)}


def test_delay_puts_reference_ahead_of_first_divider_edge():
    # Fixture delay of 16 ps: the source must fire 216 ps ahead of the divider edge.
    delay = reference_delay(wave([2.5e-9, 4.1e-9, 8.1e-9], [PROBE + 16e-12]), PROBE)
    assert delay == pytest.approx(4.1e-9 - LEAD_S - 16e-12, abs=1e-15)


def test_delay_ignores_edges_before_the_reset():
    delay = reference_delay(wave([1e-9, 5e-9], [PROBE + 10e-12]), PROBE)
    assert delay == pytest.approx(5e-9 - LEAD_S - 10e-12, abs=1e-15)


def test_slower_fixture_moves_the_source_earlier():
    fast = reference_delay(wave([4e-9], [PROBE + 5e-12]), PROBE)
    slow = reference_delay(wave([4e-9], [PROBE + 25e-12]), PROBE)
    assert fast - slow == pytest.approx(20e-12, abs=1e-15)


@pytest.mark.parametrize("divider, reference", [
    ([], [PROBE + 1e-11]),
    ([1e-9], [PROBE + 1e-11]),
    ([PROBE + 1e-9], [PROBE + 1e-11]),
    ([4e-9], []),
])
def test_missing_edges_fail(divider, reference):
    with pytest.raises(SimulationError):
        reference_delay(wave(divider, reference), PROBE)


# SETTLING

def test_settling_cycle_is_the_first_quiet_cycle():
    assert settling_cycle([200, -120, 40, 20, -10, 5, 3], 25) == 3


def test_settling_cycle_of_a_quiet_run_is_zero():
    assert settling_cycle([10, -5, 3], 25) == 0


def test_settling_cycle_sees_a_late_excursion():
    assert settling_cycle([200, 10, 5, 30, 4, 2], 25) == 4


def test_unsettled_run_has_no_settling_cycle():
    assert settling_cycle([200, 10, 5, 4, 30], 25) is None


def test_fine_run_sets_the_charge_tolerance(tmp_path):
    assert tolerance(tmp_path, True).joinpath("tolerance.spice").read_text() == ".options chgtol=1e-17\n"
    assert "options" not in tolerance(tmp_path, False).joinpath("tolerance.spice").read_text()


# TWO-RUN SUBSTITUTE

def ring_wave(divider, ring):
    return {"div": np.array(divider), "clk0": np.array(ring)}


def test_divider_delay_from_the_launching_ring_edge():
    first, delay = divider_delay(ring_wave([1e-9, 7.05e-9, 11e-9], [6.8e-9, 7.0e-9, 7.2e-9]))
    assert first == pytest.approx(7.05e-9, abs=1e-15)
    assert delay == pytest.approx(50e-12, abs=1e-15)


@pytest.mark.parametrize("divider, ring", [([1e-9], [0.5e-9]), ([7e-9], [7.5e-9]), ([7e-9], [])])
def test_divider_delay_without_edges_fails(divider, ring):
    with pytest.raises(SimulationError):
        divider_delay(ring_wave(divider, ring))


def test_counts_ring_edges_in_each_divider_period():
    ring = np.arange(100) * 0.2e-9 + 0.05e-9
    divider = [1e-9, 1e-9 + 18 * 0.2e-9, 1e-9 + 27 * 0.2e-9]
    assert list(divider_counts(divider, ring)) == [18, 9]


@pytest.mark.parametrize("divider, ring", [
    ([1e-9], np.arange(10) * 0.2e-9),
    ([1e-9, 2e-9], np.arange(5) * 0.2e-9 + 1.1e-9),
    ([1e-9, 2e-9], np.arange(5) * 0.2e-9),
])
def test_count_without_cover_fails(divider, ring):
    with pytest.raises(SimulationError):
        divider_counts(divider, ring)


@pytest.mark.parametrize("errors, sign", [
    ([20, 12, 6, 3, 1, 0], 1),
    ([-20, -12, -6, -3, -1, 0], 1),
    ([20, 25, 30, 35, 40, 45], -1),
    ([-20, -25, -30, -35, -40, -45], -1),
])
def test_correction_sign(errors, sign):
    assert correction_sign(errors) == sign


@pytest.mark.parametrize("errors", [[20, 10, 5], [0, 1, 2, 3], []])
def test_correction_without_a_lead_fails(errors):
    with pytest.raises(SimulationError):
        correction_sign(errors)


CURVE = {0.6: 4.0e9, 0.1: 5.0e9, 0.35: 4.5e9, 0.2: 4.75e9, 0.5: 4.2e9}


def test_behavioural_divider_starts_on_the_transistor_edge():
    # At 4.5 GHz the first edge at 7.05 ns, 50 ps after its ring edge, is at phase 36.225.
    settings = settling_settings(SimpleNamespace(vdd=0.7), 4, 0.35, 8e-9, CURVE, 7.05e-9, 50e-12, 30, 55)
    assert float(settings["delaycycles"]) == pytest.approx(0.225, abs=1e-6)
    assert float(settings["phase0"]) == pytest.approx(4.5, abs=1e-6)
    assert float(settings["tgate"]) == pytest.approx(7.05e-9 - 1e-9, abs=1e-15)


def test_ring_curve_lists_the_taps_in_order(tmp_path):
    ring_curve(tmp_path, CURVE)
    line = (tmp_path / "ring_curve.spice").read_text()
    assert line.index("0.10000, 5.000000e+09") < line.index("0.60000, 4.000000e+09")
    assert "pwl(v(vtune)" in line


# MODEL COMPARISON

from model import loopeq  # noqa: E402
from model.loop import LAST_CYCLES, MARGIN_CYCLES, read_errors, run_length, step_error_pct  # noqa: E402

FILTER = loopeq.Filter(7e3, 9e-12, 0.2e-12, 3e3, 0.08e-12)


def test_step_error_is_the_largest_difference_after_the_start():
    transistor = [200, 150, 60, -20, -10]
    model = [200, 140, 80, -20, -9]
    assert step_error_pct(model, transistor) == pytest.approx(10.0)
    assert step_error_pct(transistor, model) == pytest.approx(20 / 200 * 100)


def test_step_error_ignores_the_start_and_sees_either_sign():
    assert step_error_pct([150, 100, 0], [200, 100, 0]) == 0
    assert step_error_pct([200, 100, -40], [200, 100, 0]) == pytest.approx(20.0)
    assert step_error_pct([200, 100, 40], [200, 100, 0]) == pytest.approx(20.0)


@pytest.mark.parametrize("model, transistor", [([200, 1], [200, 1, 2]), ([200], [200]),
                                               ([200, np.nan], [200, 1]), ([0, 1], [0, 1])])
def test_step_error_garbled_fails(model, transistor):
    with pytest.raises(SimulationError):
        step_error_pct(model, transistor)


@pytest.mark.parametrize("icp", [100e-6, 15e-6])
def test_run_length_is_the_models_settling_the_cycles_read_and_the_margin(icp):
    loop = loopeq.Loop(FILTER, icp, 2e9, 18, 250e6)
    settled = loopeq.settling_cycle(loopeq.step_errors(loop, 200e-12, 200) * 1e12, 20)
    assert run_length(loop) == settled + LAST_CYCLES + MARGIN_CYCLES


def test_run_length_waits_for_an_undershoot_near_the_limit():
    # The model's errors at tt, band 9 (clean-clone run on commit 67d61e6): an undershoot to
    # -23.6 ps reads settled within 25 ps at cycle 5, but not within 20 ps until cycle 17.
    errors = [200.0, 152.6, 106.9, 70.4, 42.5, 21.4, 5.7, -5.6, -13.4, -18.4, -21.5, -23.0, -23.6, -23.5,
              -22.8, -21.8, -20.5, -19.1, -17.7, -16.2]
    assert loopeq.settling_cycle(errors, 25) == 5
    assert loopeq.settling_cycle(errors, 20) == 17


def test_run_length_follows_the_rings_start():
    # A ring 1200 ppm fast at the start moves the divider 4.8 ps a cycle until the loop has
    # moved vtune, so the model settles later and the run is longer.
    loop = loopeq.Loop(FILTER, 100e-6, 2e9, 18, 250e6)
    assert run_length(loop, loopeq.Start(frequency_error=1200e-6)) > run_length(loop) + 3


def test_run_length_of_a_model_that_never_settles_fails():
    with pytest.raises(SimulationError):
        run_length(loopeq.Loop(FILTER, 0.1e-6, 2e9, 18, 250e6))


def test_errors_table_reads(tmp_path):
    path = tmp_path / "loop_errors.csv"
    path.write_text("cycle,phase_error_ps\n0,200.1\n1,177.5\n2,137\n")
    assert read_errors(path) == pytest.approx([200.1, 177.5, 137])


@pytest.mark.parametrize("text", [None, "cycle,error\n0,1\n1,2\n", "cycle,phase_error_ps\n0,200\n1,x\n",
                                  "cycle,phase_error_ps\n0,200\n2,100\n"])
def test_errors_table_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "loop_errors.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError):
        read_errors(path)


def test_trimmed_code_from_the_lock_point_taps():
    # Taps 4.75, 4.5 and 4.2 GHz count 2432, 2304 and 2150, and the high tap's bracket count
    # 134 (2144 scaled); the centre on the target 2304 puts the lock point there, where the
    # quadratic's slope is (2432 - 2144) / 2.
    assert trimmed_code(CURVE, 0.7) == (4 * trim.TRIM_GAIN * 18 + 288) // 576 - trim.ICP_FIXED_CODES
    window = {0.15: 4.9e9, 0.275: 4.6e9, 0.425: 4.35e9, 0.55: 4.1e9, **CURVE}
    assert trimmed_code(window, 0.7) == trimmed_code(CURVE, 0.7)
    with pytest.raises(ValueError):
        trimmed_code({tap: 4.5e9 for tap in CURVE}, 0.7)
    with pytest.raises(SimulationError):
        trimmed_code({0.1: 5.0e9, 0.35: 4.5e9, 0.6: 4.0e9}, 0.7)


# TRANSISTOR CHECK ON MADE-UP WAVEFORMS

from model import loop as loop_module  # noqa: E402

CHECK_PERIOD = 1 / loop_module.REFERENCE_HZ
CHECK_ICP = 60e-6
CHECK_FILTER = SimpleNamespace(c1=9e-12, c2=0.2e-12, c3=0.08e-12)


def made_up_check(divider_stops_after=None, pump_gain=1.0, ring_fast=0.0, offset_c=0.0,
                  cycles=loop_module.CHECK_CYCLES, lead=20e-12):
    """A check run at tt made up from the loop's own arithmetic: the reference leads by
    20 ps, and each cycle the pump's charge pulls the divider in by half the error,
    unless the pump is dead. The pump also leaves offset_c on the filter each cycle. The
    ring runs ring_fast (a share) faster than 18 fref. With cycles and lead set, a whole
    loop's run instead of the check's ten cycles."""
    tref = 5e-9
    reference = tref + CHECK_PERIOD * np.arange(cycles + 1)
    errors, error = [], lead
    for _ in reference:
        errors.append(error)
        error = error * (1 - 0.5 * pump_gain) - ring_fast * CHECK_PERIOD
    divider = reference + np.array(errors)
    if divider_stops_after is not None:
        divider = divider[:divider_stops_after]
    ring = np.sort(np.concatenate([np.linspace(d - CHECK_PERIOD + CHECK_PERIOD / 18, d, 18) for d in reference + errors]))
    time = np.linspace(0, reference[-1] + 1e-9, 20001)
    total = CHECK_FILTER.c1 + CHECK_FILTER.c2 + CHECK_FILTER.c3
    node = np.full_like(time, 0.35)
    for edge, e in zip(reference, errors):
        node = node + (offset_c - pump_gain * CHECK_ICP * e) / total * (time > edge + 0.1e-9)
    corner = SimpleNamespace(vdd=0.7)
    wave = {"time": time, "ref": reference, "div": divider, "clk0": ring, "zero": node, "vctrl": node,
            "vtune": node, "current": np.full_like(time, -1e-3)}
    return loop_module.transistor_check(corner, wave, tref, CHECK_ICP, CHECK_FILTER, cycles)


WHOLE = {"cycles": 51, "lead": 200e-12}


def test_whole_run_check_passes_a_working_loop():
    result = made_up_check(**WHOLE)
    assert all(result[flag] for flag in loop_module.CHECK_FLAGS)
    assert result["pump_gain_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert result["divider_periods"] == 50


def test_whole_run_check_fails_a_divider_that_stops_after_three_edges():
    assert not made_up_check(divider_stops_after=3, **WHOLE)["count_ok"]


def test_whole_run_check_fails_a_dead_pump_with_a_fast_ring():
    result = made_up_check(pump_gain=0.0, ring_fast=0.005, **WHOLE)
    assert not result["pump_ok"]
    assert abs(result["pump_gain_ratio"]) < 0.01


def test_check_passes_a_working_loop():
    result = made_up_check()
    assert all(result[flag] for flag in loop_module.CHECK_FLAGS)
    assert result["pump_ok"]
    assert result["pump_gain_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert result["divider_periods"] == loop_module.CHECK_CYCLES - 1


def test_pump_gain_sees_through_the_pumps_own_offset():
    # An offset of 1 fC a cycle, larger than the 20 ps lead's 1.2 fC after two cycles.
    result = made_up_check(offset_c=1e-15)
    assert result["pump_gain_ratio"] == pytest.approx(1.0, rel=1e-3)
    assert result["pump_offset_fc"] == pytest.approx(1.0, rel=1e-3)


def test_check_fails_a_divider_that_stops_after_three_edges():
    result = made_up_check(divider_stops_after=3)
    assert not result["count_ok"]


def test_check_fails_a_dead_pump_with_a_fast_ring():
    # A dead pump and a ring 0.5% fast: the error runs from 20 ps past -160 ps, which the
    # correction sign alone took for a correction.
    result = made_up_check(pump_gain=0.0, ring_fast=0.005)
    assert result["correction_sign_ok"]
    assert not result["pump_ok"]
    assert abs(result["pump_gain_ratio"]) < 0.01


def test_check_fails_errors_beyond_a_quarter_period():
    assert loop_module.errors_ok([20e-12, -5e-12])
    assert not loop_module.errors_ok([20e-12, 1.1e-9])
    assert not loop_module.errors_ok([])


def test_pump_ok_needs_the_size_within_a_factor_of_two():
    assert loop_module.pump_ok(1.0)
    assert loop_module.pump_ok(0.55)
    assert not loop_module.pump_ok(0.45)
    assert not loop_module.pump_ok(2.2)
    assert not loop_module.pump_ok(-1.0)
    assert not loop_module.pump_ok(float("nan"))


def test_pump_gain_needs_a_moving_error():
    wave = {"time": np.array([0.0, 1e-8]), "zero": np.zeros(2), "vctrl": np.zeros(2), "vtune": np.zeros(2)}
    with pytest.raises(SimulationError):
        loop_module.pump_gain(wave, [1e-9, 2e-9, 3e-9, 4e-9], [1e-12] * 4, CHECK_FILTER)


def test_count_needs_exactly_nine_periods_of_eighteen():
    assert loop_module.count_ok([18] * 9, 10)
    assert not loop_module.count_ok([18] * 8, 10)
    assert not loop_module.count_ok([18] * 8 + [17], 10)


# SETTLING RUN'S OWN RING AND START

SETTLING_CURVE = {0.15: 5.0e9, 0.2: 4.87e9, 0.35: 4.39e9, 0.5: 4.07e9, 0.55: 4.03e9}


def test_ring_slope_is_the_segment_holding_the_lock_voltage():
    assert ring_slope(SETTLING_CURVE, 0.31) == pytest.approx((4.87e9 - 4.39e9) / 0.15)


@pytest.mark.parametrize("curve, vlock", [(SETTLING_CURVE, 0.6), (SETTLING_CURVE, 0.15), ({0.2: 4.0e9, 0.35: 4.5e9}, 0.3)])
def test_ring_slope_outside_the_taps_or_rising_fails(curve, vlock):
    with pytest.raises(SimulationError):
        ring_slope(curve, vlock)


def start_wave(frequency, vctrl, stop=4e-9):
    time = np.linspace(0, stop, 4001)
    return {"time": time, "clk0": np.arange(0, stop, 1 / frequency), "vctrl": np.full_like(time, vctrl)}


def test_start_reads_the_ring_fast_and_the_filter_offset():
    start = run_start(start_wave(4.5e9 * 1.004, 0.31), 3.7e-9, 0.31, 3e9)
    assert start.frequency_error == pytest.approx(0.004, abs=2e-5)
    assert start.vctrl_v == pytest.approx(0.0, abs=1e-12)


def test_start_refers_the_ring_to_the_lock_voltage():
    # 1 mV above vlock slows the ring by 3 MHz, which the ring's own error must not hold.
    start = run_start(start_wave(4.5e9 - 3e6, 0.311), 3.7e-9, 0.31, 3e9)
    assert start.frequency_error == pytest.approx(0.0, abs=2e-5)
    assert start.vtune_v == pytest.approx(1e-3)


def test_start_without_ring_edges_fails():
    with pytest.raises(ValueError):
        run_start(start_wave(4.5e9, 0.31, stop=1e-9), 3.7e-9, 0.31, 3e9)


def test_agreement_steps_reach_zero_on_a_run_that_is_the_model():
    model = loopeq.Loop(FILTER, 50e-6, 3e9, 18, 250e6,
                        pump=loopeq.PulseCharge((-200e-12, 0.0, 200e-12), (8e-15, 0.0, -8e-15)))
    start = loopeq.Start(frequency_error=0.003)
    run = loopeq.step_errors(dataclasses.replace(model, kvco=3.2e9), 200e-12, 40, start) * 1e12
    steps = agreement_steps(model, run, start, 3.2e9)
    assert steps["pulse"] == pytest.approx(0.0, abs=1e-9)
    assert steps["typed"] > 10
    assert list(steps) == ["typed", "slope", "start", "pulse"]


def test_measured_inputs_read_an_ideal_pump_as_one():
    leads = (-200e-12, 0.0, 200e-12)
    model = loopeq.Loop(FILTER, 50e-6, 3e9, 18, 250e6, tuning_pole_hz=2e9,
                        pump=loopeq.PulseCharge(leads, tuple(1e-16 - 50e-6 * lead for lead in leads)))
    inputs = measured_inputs(model)
    assert "tuning_pole_mhz" not in inputs
    assert all(inputs[key] == pytest.approx(1) for key in inputs if key.startswith("pulse_gain"))


def test_measured_inputs_see_a_weak_lead_side():
    leads = (-200e-12, 0.0, 200e-12)
    model = loopeq.Loop(FILTER, 50e-6, 3e9, 18, 250e6, pump=loopeq.PulseCharge(leads, (10e-15, 0.0, -5e-15)))
    assert measured_inputs(model)["pulse_gain_lead_200ps"] == pytest.approx(0.5)
    assert measured_inputs(model)["pulse_gain_lag_200ps"] == pytest.approx(1.0)


def test_settling_model_takes_the_tables_own_frequency_and_slope():
    # The table gives 4.39 GHz at 0.35 V, 2.4% under 18 fref, and 3.2 GHz/V there.
    loop = loopeq.Loop(FILTER, 100e-6, 2e9, 18, 250e6)
    model, start = settling_model(loop, SETTLING_CURVE, 0.35)
    assert start.frequency_error == pytest.approx(4.39 / 4.5 - 1)
    assert model.kvco == pytest.approx(3.2e9)
    assert run_length(model, start) > run_length(model)
