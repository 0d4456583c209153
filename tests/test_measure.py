import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402

FREQUENCY = 4.5e9
PERIOD = 1 / FREQUENCY
PHASE = 0.3  # radians at t = 0


# SIGNALS

def uneven_time(stop, count, seed=7):
    rng = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(rng.uniform(0.0, stop, count)), [stop]))


def sine(time):
    return np.sin(2 * np.pi * FREQUENCY * time + PHASE)


def sine_crossings(level, edge, stop):
    # sin(x) = level rising at asin(level), falling at pi - asin(level)
    angle = np.arcsin(level) if edge == "rise" else np.pi - np.arcsin(level)
    first = (angle - PHASE) / (2 * np.pi) * PERIOD
    times = first + PERIOD * np.arange(-2, 20)
    return times[(times > 0) & (times < stop)]


WRDATA = """\
 time            v(ref)          v(div)          i(vdd)         
 0.00000000e+00  0.00000000e+00  7.00000000e-01 -1.00000000e-04 
 1.00000000e-12  3.50000000e-01  6.00000000e-01 -2.00000000e-04 
 3.00000000e-12  7.00000000e-01  1.00000000e-01 -3.00000000e-04 
"""


def write(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


# READ_WRDATA

def test_read_wrdata_columns(tmp_path):
    waves = measure.read_wrdata(write(tmp_path, WRDATA), ["v(div)", "i(vdd)"])
    assert set(waves) == {"time", "v(div)", "i(vdd)"}
    np.testing.assert_array_equal(waves["time"], [0.0, 1e-12, 3e-12])
    np.testing.assert_array_equal(waves["v(div)"], [0.7, 0.6, 0.1])
    np.testing.assert_array_equal(waves["i(vdd)"], [-1e-4, -2e-4, -3e-4])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(ref)"])


@pytest.mark.parametrize("text", ["", WRDATA.splitlines()[0] + "\n"])
def test_read_wrdata_empty(tmp_path, text):
    with pytest.raises(ValueError, match="no data"):
        measure.read_wrdata(write(tmp_path, text), ["v(ref)"])


@pytest.mark.parametrize("line", [
    " 4.00000000e-12  7.00000000e-01  garbled        -3.00000000e-04",
    " 4.00000000e-12  7.00000000e-01  1.00000000e-01",
    "Error: simulation interrupted",
])
def test_read_wrdata_garbled_line(tmp_path, line):
    with pytest.raises(ValueError, match=":5: cannot parse"):
        measure.read_wrdata(write(tmp_path, WRDATA + line + "\n"), ["v(ref)"])


def test_read_wrdata_nan(tmp_path):
    text = WRDATA.replace("6.00000000e-01", "nan")
    with pytest.raises(ValueError, match="NaN"):
        measure.read_wrdata(write(tmp_path, text), ["v(ref)"])


def test_read_wrdata_absent_vector(tmp_path):
    with pytest.raises(ValueError, match="no vector 'v\\(vtune\\)'"):
        measure.read_wrdata(write(tmp_path, WRDATA), ["v(ref)", "v(vtune)"])


def test_read_wrdata_time_not_increasing(tmp_path):
    text = WRDATA.replace("3.00000000e-12", "1.00000000e-12")
    with pytest.raises(ValueError, match="strictly increasing"):
        measure.read_wrdata(write(tmp_path, text), ["v(ref)"])


def test_read_wrdata_without_time_column(tmp_path):
    text = WRDATA.replace(" time ", " v(a) ", 1)
    with pytest.raises(ValueError, match="expected 'time'"):
        measure.read_wrdata(write(tmp_path, text), ["v(ref)"])


# CROSSINGS

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("level", [0.0, 0.5])
def test_crossings_of_uneven_sine(edge, level):
    stop = 2e-9
    time = uneven_time(stop, 4000)
    found = measure.crossings(time, sine(time), level, edge)
    np.testing.assert_allclose(found, sine_crossings(level, edge, stop), rtol=0, atol=0.1e-12)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 10e-12, 30e-12, 40e-12])
    signal = np.array([0.0, 0.2, 0.6, 0.1])
    np.testing.assert_allclose(measure.crossings(time, signal, 0.35, "rise"), [17.5e-12])
    np.testing.assert_allclose(measure.crossings(time, signal, 0.35, "fall"), [35e-12])


def test_crossings_unknown_edge():
    with pytest.raises(ValueError, match="unknown edge"):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "rising")


# EDGE_FREQUENCY

def test_edge_frequency_uses_window_only():
    inside = 10e-9 + PERIOD * np.arange(12)
    outside = np.array([1e-9, 2e-9, 20e-9])
    edges = np.sort(np.concatenate((outside, inside)))
    frequency = measure.edge_frequency(edges, 9e-9, inside[-1] + 1e-12)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-12)


def test_edge_frequency_of_sine_crossings():
    time = uneven_time(2e-9, 4000)
    edges = measure.crossings(time, sine(time), 0.0, "rise")
    assert measure.edge_frequency(edges, 0.0, 2e-9) == pytest.approx(FREQUENCY, rel=1e-4)


def test_edge_frequency_needs_two_edges():
    with pytest.raises(ValueError, match="need 2"):
        measure.edge_frequency([1e-9, 5e-9], 0.0, 2e-9)


# PHASE_ERRORS

REFERENCE = 1e-9 + 4e-9 * np.arange(10)


@pytest.mark.parametrize("lag", [30e-12, -30e-12])
def test_phase_errors_sign(lag):
    errors = measure.phase_errors(REFERENCE, REFERENCE + lag, 0.0, 1.0)
    np.testing.assert_allclose(errors, np.full(10, lag), rtol=0, atol=1e-18)


def test_phase_errors_window_and_nearest_edge():
    divider = np.sort(np.concatenate((REFERENCE + 30e-12, REFERENCE - 3e-9)))
    errors = measure.phase_errors(REFERENCE, divider, 4e-9, 14e-9)
    np.testing.assert_allclose(errors, [30e-12, 30e-12, 30e-12], rtol=0, atol=1e-18)


def test_phase_errors_without_pair():
    with pytest.raises(ValueError, match="no reference and divider edge pair"):
        measure.phase_errors(REFERENCE, REFERENCE, 50e-9, 60e-9)
    with pytest.raises(ValueError, match="no reference and divider edge pair"):
        measure.phase_errors(REFERENCE, [], 0.0, 1.0)


# LARGEST_PHASE_ERROR

@pytest.mark.parametrize("errors", [
    [10e-12, -30e-12],
    [-30e-12, 10e-12],
    [-10e-12, 30e-12],
    [30e-12, -10e-12],
])
def test_largest_phase_error_either_order(errors):
    assert measure.largest_phase_error(errors) == pytest.approx(30e-12, rel=1e-12)


def test_largest_phase_error_empty():
    with pytest.raises(ValueError, match="no phase errors"):
        measure.largest_phase_error([])


# FREQUENCY_ERROR_PPM

def test_frequency_error_ppm():
    assert measure.frequency_error_ppm(4.5e9 + 450, 4.5e9) == pytest.approx(0.1, rel=1e-9)
    assert measure.frequency_error_ppm(4.5e9 * (1 - 20e-6), 4.5e9) == pytest.approx(-20, rel=1e-9)


def test_frequency_error_ppm_zero_target():
    with pytest.raises(ValueError, match="zero"):
        measure.frequency_error_ppm(4.5e9, 0.0)


# MEAN_POWER

def test_mean_power_of_ramp():
    # 1 mA per ns drawn, so the mean over 2 ns to 6 ns is 4 mA
    time = uneven_time(10e-9, 300)
    current = 1e-3 * time / 1e-9
    power = measure.mean_power(time, current, 0.7, 2e-9, 6e-9)
    assert power == pytest.approx(0.7 * 4e-3, rel=1e-9)


def test_mean_power_of_sine_current():
    time = uneven_time(4e-9, 4000)
    current = 2e-3 + 1e-3 * np.sin(2 * np.pi * time / 1e-9)
    power = measure.mean_power(time, current, 0.7, 0.25e-9, 3.25e-9)
    assert power == pytest.approx(1.4e-3, rel=1e-4)


def test_mean_power_needs_two_samples():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError, match="fewer than 2 samples"):
        measure.mean_power(time, np.ones(4), 0.7, 0.5e-9, 1.5e-9)


# CYCLE FREQUENCY

def test_cycle_frequency_counts_partial_cycles():
    edges = np.arange(0, 200) * PERIOD + 0.3 * PERIOD
    start, stop = 10.25 * PERIOD, 30.6 * PERIOD
    assert measure.cycle_frequency(edges, start, stop) == pytest.approx(FREQUENCY, rel=1e-9)


def test_cycle_frequency_sees_a_slow_second_half():
    fast = np.arange(0, 50) * PERIOD
    slow = fast[-1] + np.arange(1, 51) * 2 * PERIOD
    edges = np.concatenate((fast, slow))
    # 10 fast cycles then 5 slow ones in a window of 20 periods
    frequency = measure.cycle_frequency(edges, 39 * PERIOD, 59 * PERIOD)
    assert frequency == pytest.approx(15 / (20 * PERIOD), rel=1e-9)


@pytest.mark.parametrize("edges, start, stop", [
    ([], 0.0, 1e-9),
    ([0.0, 1e-9], 0.2e-9, 2e-9),
    ([0.0, 1e-9, 2e-9], 1.5e-9, 0.5e-9),
])
def test_cycle_frequency_needs_edges_around_the_window(edges, start, stop):
    with pytest.raises(ValueError):
        measure.cycle_frequency(edges, start, stop)

# SUPPLY RIPPLE

RIPPLE = 100e6
RECORD_START = 25e-9
RECORD_STOP = 55e-9


def edge_grid(period=PERIOD):
    count = int((RECORD_STOP - RECORD_START) / period)
    return RECORD_START + period * np.arange(count)


def ripple_edges(amplitude, trend=lambda time: 0.0, period=PERIOD):
    grid = edge_grid(period)
    return grid + trend(grid) + amplitude * np.sin(2 * np.pi * RIPPLE * grid + 0.7)


def modulated_edges(depth):
    # Edges of a clock whose frequency is f0 (1 + depth sin(w t)), from its phase.
    time = np.linspace(RECORD_START, RECORD_STOP, 400001)
    angular = 2 * np.pi * RIPPLE
    cycles = FREQUENCY * (time - RECORD_START - depth * (np.cos(angular * time) - np.cos(angular * RECORD_START)) / angular)
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


def test_ripple_jitter_of_ramp_and_sine():
    # 400 ppm fast, so the error ramps by 12 ps over the record
    edges = ripple_edges(3e-12, period=PERIOD * (1 - 400e-6))
    fit = measure.ripple_jitter(edges, RIPPLE, RECORD_START, RECORD_STOP)
    assert fit.peak_to_peak == pytest.approx(6e-12, rel=0.01)


@pytest.mark.parametrize("amplitude", [0.0, 1e-12])
def test_ripple_jitter_ignores_quadratic_trend(amplitude):
    # 15 ps of curvature over the record, larger than the ripple
    curve = lambda time: 15e-12 * ((time - RECORD_START) / (RECORD_STOP - RECORD_START)) ** 2
    fit = measure.ripple_jitter(ripple_edges(amplitude, curve), RIPPLE, RECORD_START, RECORD_STOP)
    assert fit.amplitude == pytest.approx(amplitude, abs=0.01e-12)


def test_ripple_jitter_of_modulated_clock():
    # 0.5 /V with a 5 mV peak gives 7.96 ps peak to peak
    edges = modulated_edges(0.5 * 5e-3)
    fit = measure.ripple_jitter(edges, RIPPLE, RECORD_START, RECORD_STOP)
    assert fit.peak_to_peak == pytest.approx(7.96e-12, rel=0.01)
    assert measure.fractional_sensitivity(fit.amplitude, RIPPLE, 5e-3) == pytest.approx(0.5, rel=0.01)


def test_ripple_jitter_window():
    inside = ripple_edges(2e-12)
    early = np.array([1e-9, 1e-9 + PERIOD * 1.6])
    fit = measure.ripple_jitter(np.concatenate((early, inside)), RIPPLE, RECORD_START - 1e-12, RECORD_STOP)
    assert fit.amplitude == pytest.approx(2e-12, rel=0.01)


@pytest.mark.parametrize("change", ["missing", "extra"])
def test_ripple_jitter_odd_edge(change):
    edges = ripple_edges(1e-12)
    if change == "missing":
        edges = np.delete(edges, 40)
    else:
        edges = np.sort(np.append(edges, edges[40] + PERIOD / 2))
    with pytest.raises(ValueError, match="missing or extra edge"):
        measure.ripple_jitter(edges, RIPPLE, RECORD_START, RECORD_STOP)


@pytest.mark.parametrize("stop, message", [
    (RECORD_START - 1e-9, "0 edge"),
    (RECORD_START + 2.5 * PERIOD, "2 edge"),
    (RECORD_START + 5e-9, "0.4. ripple period"),
])
def test_ripple_jitter_too_few_edges(stop, message):
    with pytest.raises(ValueError, match=message):
        measure.ripple_jitter(ripple_edges(1e-12), RIPPLE, RECORD_START, stop)


def test_fit_ripple_of_samples():
    time = uneven_time(RECORD_STOP - RECORD_START, 3000) + RECORD_START
    ramp = 0.3 + 2e-3 * (time - RECORD_START) / (RECORD_STOP - RECORD_START)
    fit = measure.fit_ripple(time, ramp + 5e-3 * np.sin(2 * np.pi * RIPPLE * time), RIPPLE)
    assert fit.amplitude == pytest.approx(5e-3, rel=0.001)
    assert fit.drift() == pytest.approx(2e-3, rel=0.001)
    assert fit.level() == pytest.approx(0.301, rel=1e-4)


def test_fit_ripple_garbled():
    time = np.linspace(RECORD_START, RECORD_STOP, 100)
    values = np.sin(2 * np.pi * RIPPLE * time)
    values[50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.fit_ripple(time, values, RIPPLE)
    with pytest.raises(ValueError, match="differ in shape"):
        measure.fit_ripple(time, values[:-1], RIPPLE)


def test_fractional_sensitivity():
    # s = 1 /V and a 5 mV peak at 100 MHz give 15.9 ps peak to peak
    assert measure.fractional_sensitivity(15.915e-12 / 2, RIPPLE, 5e-3) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(ValueError, match="not positive"):
        measure.fractional_sensitivity(1e-12, RIPPLE, 0.0)


# WORST

@pytest.mark.parametrize("values", [{"clk0": 3.0, "clk90": 5.0}, {"clk90": 5.0, "clk0": 3.0}])
def test_worst_either_order(values):
    assert measure.worst(values) == ("clk90", 5.0)


def test_worst_needs_finite_values():
    with pytest.raises(ValueError, match="no values"):
        measure.worst({})
    with pytest.raises(ValueError, match="clk0 is nan"):
        measure.worst({"clk0": float("nan"), "clk90": 1.0})
# AVERAGE

def test_average_of_ramp():
    time = uneven_time(10e-9, 300)
    assert measure.average(time, 2 * time / 10e-9, 2e-9, 6e-9) == pytest.approx(0.8, rel=1e-9)


def test_average_outside_record():
    time = np.linspace(0.0, 4e-9, 50)
    with pytest.raises(ValueError, match="outside the record"):
        measure.average(time, np.ones(50), 1e-9, 5e-9)


# FRACTIONAL_SENSITIVITY

def test_step_sensitivity_sign_and_size():
    assert measure.step_sensitivity(3.99e9, 4.01e9, 0.01) == pytest.approx(0.25, rel=1e-9)
    assert measure.step_sensitivity(4.01e9, 3.99e9, 0.01) == pytest.approx(-0.25, rel=1e-9)


@pytest.mark.parametrize("low, high, step", [(4e9, 4e9, 0.0), (4e9, 4e9, -0.01), (0.0, 4e9, 0.01)])
def test_step_sensitivity_bad_input(low, high, step):
    with pytest.raises(ValueError):
        measure.step_sensitivity(low, high, step)


# FREQUENCY_MODULATION

TONE = 100e6


def drifting_edges(deviation, angle, drift, stop=55e-9):
    """Rising edges of a clock at FREQUENCY * (1 + drift * t / stop + deviation * sin(w t + angle))."""
    omega = 2 * np.pi * TONE
    time = np.linspace(0.0, stop, 500001)
    phase = FREQUENCY * (time + drift * time ** 2 / (2 * stop)
                         - deviation * (np.cos(omega * time + angle) - np.cos(angle)) / omega)
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


@pytest.mark.parametrize("deviation", [1e-4, -1e-4, 2e-4])
@pytest.mark.parametrize("angle", [0.0, np.pi / 3])
def test_frequency_modulation_known_tone(deviation, angle):
    edges = drifting_edges(deviation, angle, drift=3e-3)
    frequency, in_phase, quadrature = measure.frequency_modulation(edges, 25e-9, 55e-9, TONE)
    assert frequency == pytest.approx(FREQUENCY * (1 + 3e-3 * 40 / 55), rel=1e-5)
    assert in_phase == pytest.approx(deviation * np.cos(angle), abs=2e-6)
    assert quadrature == pytest.approx(deviation * np.sin(angle), abs=2e-6)


def test_frequency_modulation_short_window():
    with pytest.raises(ValueError, match="under two periods"):
        measure.frequency_modulation(drifting_edges(1e-4, 0.0, 0.0), 25e-9, 40e-9, TONE)


def test_frequency_modulation_bad_edges():
    edges = drifting_edges(1e-4, 0.0, 0.0)
    with pytest.raises(ValueError, match="need 16"):
        measure.frequency_modulation(edges[:10], 0.0, 30e-9, TONE)
    edges[200] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.frequency_modulation(edges, 25e-9, 55e-9, TONE)


# SAMPLING SWITCH

def test_turn_off_level_of_a_square_law_switch():
    # conductance k (vg - 0.55)^2 below 0.75 V and linear past it: steepest at 0.75 V,
    # whose tangent meets zero at 0.65 V
    gate = np.linspace(0, 1.0, 1001)
    rising = np.where(gate > 0.55, 2e-3 * (gate - 0.55) ** 2, 0)
    linear = 2e-3 * 0.04 + 2 * 2e-3 * 0.2 * (gate - 0.75)
    conductance = np.where(gate < 0.75, rising, linear) - 1e-4 * np.maximum(gate - 0.9, 0) ** 2
    assert measure.turn_off_level(gate, conductance) == pytest.approx(0.65, abs=2e-3)


@pytest.mark.parametrize("shift", [-0.03, 0.03])
def test_turn_off_level_follows_threshold(shift):
    gate = np.linspace(0, 1.0, 1001)
    base = 1e-3 * np.logaddexp(0, (gate - 0.55) / 0.03) * np.exp(-((gate - 0.8) / 0.15) ** 2)
    moved = 1e-3 * np.logaddexp(0, (gate - 0.55 - shift) / 0.03) * np.exp(-((gate - 0.8 - shift) / 0.15) ** 2)
    assert measure.turn_off_level(gate, moved) - measure.turn_off_level(gate, base) == pytest.approx(shift, abs=2e-3)


@pytest.mark.parametrize("gate, conductance, message", [
    (np.linspace(0, 1, 101), np.linspace(0, 1, 101) ** 2, "no steepest point"),
    (np.linspace(0, 1, 101), -np.linspace(0, 1, 101), "no steepest point"),
    (np.linspace(0, 1, 3), np.zeros(3), "under 5 points"),
    (np.linspace(1, 0, 101), np.linspace(0, 1, 101), "not strictly increasing"),
    (np.linspace(0, 1, 101), np.full(101, np.nan), "NaN"),
])
def test_turn_off_level_bad_sweep(gate, conductance, message):
    with pytest.raises(ValueError, match=message):
        measure.turn_off_level(gate, conductance)


@pytest.mark.parametrize("high", [0.3, 0.7])
def test_duty_cycle_of_a_pulse_train(high):
    period = 250e-12
    rises = period * np.arange(12)
    falls = rises + high * period
    assert measure.duty_cycle(rises, falls, 0, 12 * period) == pytest.approx(high)
    # the falls alone moved by a tenth of a period move the duty the same way
    assert measure.duty_cycle(rises, falls + 0.1 * period, 0, 12 * period) == pytest.approx(high + 0.1)


def test_duty_cycle_missing_or_extra_fall():
    rises = 250e-12 * np.arange(12)
    with pytest.raises(ValueError, match="0 falling"):
        measure.duty_cycle(rises, rises[:5] + 100e-12, 0, 3e-9)
    with pytest.raises(ValueError, match="2 falling"):
        measure.duty_cycle(rises, np.sort(np.concatenate([rises + 50e-12, rises + 100e-12])), 0, 3e-9)
    with pytest.raises(ValueError, match="no whole period"):
        measure.duty_cycle(rises, rises + 100e-12, 0, 100e-12)


# CUBIC CROSSINGS

def sampled_clock(step=4e-12, frequency=2.5e9, stop=4e-9):
    time = np.arange(0, stop, step)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_cubic_crossings_near_the_top_of_the_swing(edge):
    time, clock = sampled_clock()
    level = 0.6  # 0.714 of the way up, where the edge is curved
    phase = np.arcsin((level - 0.35) / 0.35)
    first = (phase if edge == "rise" else np.pi - phase) / (2 * np.pi * 2.5e9)
    exact = first + np.arange(10) / 2.5e9
    cubic = measure.crossings_cubic(time, clock, level, edge)[:10]
    linear = measure.crossings(time, clock, level, edge)[:10]
    assert np.max(np.abs(cubic - exact)) < 0.02e-12
    assert np.max(np.abs(linear - exact)) > 5 * np.max(np.abs(cubic - exact))


def test_cubic_crossings_keep_the_edge_kind():
    time, clock = sampled_clock()
    rises = measure.crossings_cubic(time, clock, 0.35, "rise")
    falls = measure.crossings_cubic(time, clock, 0.35, "fall")
    assert rises[0] == pytest.approx(0.0, abs=0.05e-12) or rises[0] == pytest.approx(0.4e-9, abs=0.05e-12)
    assert falls[0] == pytest.approx(0.2e-9, abs=0.05e-12)


def test_cubic_crossings_unknown_edge():
    time, clock = sampled_clock()
    with pytest.raises(ValueError):
        measure.crossings_cubic(time, clock, 0.35, "both")
