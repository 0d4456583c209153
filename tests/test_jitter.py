import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import jitter  # noqa: E402
from model.loopeq import Filter  # noqa: E402

OUTPUT_HZ = 4.5e9
PERIOD = 1 / OUTPUT_HZ


# INTEGRATION

def first_order_ring(level_at_corner, corner_hz):
    """One-sided phase density of a 1/f^2 ring behind a first-order high-pass at corner_hz."""
    frequency = jitter.log_grid()
    free = 2 * level_at_corner * (corner_hz / frequency) ** 2
    return frequency, free * frequency ** 2 / (frequency ** 2 + corner_hz ** 2)


def test_band_integral_matches_its_closed_form():
    level, corner = 10 ** (-101 / 10), 12.5e6
    frequency, psd = first_order_ring(level, corner)
    low, high = jitter.BAND_HZ
    variance = 2 * level * corner * (np.arctan(high / corner) - np.arctan(low / corner))
    exact = np.sqrt(variance) / (2 * np.pi * OUTPUT_HZ)
    assert jitter.integrated_jitter(frequency, psd, OUTPUT_HZ) == pytest.approx(exact, rel=0.002, abs=0)


def test_wide_band_matches_the_budget_formula():
    # -101 dBc/Hz at 12.5 MHz gives 2.0 ps at 4.5 GHz, sqrt(pi L(fc) fc) / (2 pi f0)
    level, corner = 10 ** (-101 / 10), 12.5e6
    band = (1.0, 1e13)
    frequency = jitter.log_grid(band, 200)
    psd = 2 * level * corner ** 2 / (frequency ** 2 + corner ** 2)
    estimate = jitter.integrated_jitter(frequency, psd, OUTPUT_HZ, band)
    assert estimate == pytest.approx(np.sqrt(np.pi * level * corner) / (2 * np.pi * OUTPUT_HZ), rel=0.005, abs=0)
    assert estimate * 1e12 == pytest.approx(1.98, abs=0.02)


@pytest.mark.parametrize("damage", ["nan", "negative", "short grid", "falling grid", "length"])
def test_integration_refuses_bad_input(damage):
    frequency, psd = first_order_ring(1e-10, 12.5e6)
    if damage == "nan":
        psd[5] = np.nan
    elif damage == "negative":
        psd[5] = -1e-12
    elif damage == "short grid":
        frequency, psd = frequency[:-10], psd[:-10]
    elif damage == "falling grid":
        frequency = frequency[::-1]
    else:
        psd = psd[:-1]
    with pytest.raises(ValueError):
        jitter.integrated_jitter(frequency, psd, OUTPUT_HZ)


# IMPULSE SENSITIVITY

def edge_train(kicks, steps, stop, drift=2e-4):
    """Rising edges of a ring whose phase jumps by steps at kicks, with a slow drift."""
    count = int(stop / PERIOD)
    edges = np.arange(count) * PERIOD + 0.1 * PERIOD
    edges = edges + drift * PERIOD * (edges / stop) ** 2 * count
    for kick, step in zip(kicks, steps):
        edges[edges > kick] -= step / (2 * np.pi) * PERIOD
    return edges


def test_phase_steps_read_sign_and_size():
    kicks = jitter.START_S + jitter.KICK_SPACING * PERIOD * np.arange(1, 7)
    steps = np.array([0.05, -0.03, 0.01, -0.07, 0.002, 0.02])
    edges = edge_train(kicks, steps, kicks[-1] + 8 * PERIOD)
    measured = jitter.phase_steps(edges, kicks, PERIOD)
    assert measured == pytest.approx(steps, abs=2e-4)


def test_a_lag_reads_as_a_negative_step():
    kicks = jitter.START_S + jitter.KICK_SPACING * PERIOD * np.arange(1, 3)
    edges = edge_train(kicks, [0.0, 0.0], kicks[-1] + 8 * PERIOD, drift=0)
    edges[edges > kicks[0]] += 0.01 * PERIOD
    assert jitter.phase_steps(edges, kicks, PERIOD)[0] == pytest.approx(-2 * np.pi * 0.01, rel=1e-3, abs=0)


def test_a_kick_half_a_period_from_an_edge_keeps_its_cycle_count():
    kicks = 0.1 * PERIOD + np.array([20.5, 26.5]) * PERIOD - 1e-4 * PERIOD
    steps = np.array([0.05, -0.05])
    edges = edge_train(kicks, steps, kicks[-1] + 8 * PERIOD, drift=0)
    assert jitter.phase_steps(edges, kicks, PERIOD) == pytest.approx(steps, abs=1e-6)


def test_a_step_too_large_for_a_small_kick_fails():
    kicks = jitter.START_S + jitter.KICK_SPACING * PERIOD * np.arange(1, 3)
    edges = edge_train(kicks, [0.01, 1.0], kicks[-1] + 8 * PERIOD)
    with pytest.raises(ValueError):
        jitter.phase_steps(edges, kicks, PERIOD)


def test_a_kick_without_edges_after_it_fails():
    kicks = jitter.START_S + jitter.KICK_SPACING * PERIOD * np.arange(1, 3)
    edges = edge_train(kicks, [0.01, 0.01], kicks[-1] + 2 * PERIOD)
    with pytest.raises(ValueError):
        jitter.phase_steps(edges, kicks, PERIOD)


def test_kick_phases_follow_the_node_crossings():
    crossings = 1e-9 + PERIOD * np.arange(20)
    kicks = crossings[[3, 8, 12]] + np.array([0.1, 0.5, 0.9]) * PERIOD
    assert jitter.kick_phases(crossings, kicks) == pytest.approx(2 * np.pi * np.array([0.1, 0.5, 0.9]))


def test_kick_train_spreads_over_the_cycle_and_carries_its_charge():
    times = jitter.kick_times(PERIOD)
    for actual in (PERIOD, PERIOD * 1.007, PERIOD * 0.993, PERIOD * 1.015):
        assert jitter.largest_gap(2 * np.pi * times / actual) < 0.15
    assert jitter.largest_gap(2 * np.pi * times / (PERIOD * 0.98)) > jitter.MAX_GAP
    text = jitter.kick_source([1e-9, 2e-9], charge=1e-15, width=4e-12)
    values = np.array(text.split("pwl(")[1].rstrip(")\n").split(), dtype=float)
    assert np.trapezoid(values[1::2], values[0::2]) == pytest.approx(2e-15, rel=1e-6, abs=0)


def test_largest_gap_goes_round_the_cycle():
    assert jitter.largest_gap(2 * np.pi * np.array([0.1, 0.4, 0.8])) == pytest.approx(0.4)
    assert jitter.largest_gap(2 * np.pi * np.array([0.95, 0.05, 0.5])) == pytest.approx(0.45)


def test_fourier_fit_recovers_rms_and_dc():
    phases = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 30))
    values = 0.1 + 0.4 * np.cos(phases) - 0.2 * np.sin(2 * phases)
    coefficients = jitter.fourier_fit(phases, values)
    assert coefficients[:5] == pytest.approx([0.1, 0.4, 0.0, 0.0, -0.2], abs=1e-9)
    with pytest.raises(ValueError):
        jitter.fourier_fit(phases[:5], values[:5])


# NOISE AND PHASE NOISE

def test_noise_fit_reads_floor_and_flicker():
    frequency = np.logspace(3, 10, 71)
    white, corner = 1e-22, 300e3
    floor, flicker, low_floor = jitter.noise_fit(frequency, white * (1 + corner / frequency), 4.5e9)
    assert floor == pytest.approx(white, rel=1e-3, abs=0)
    assert flicker == pytest.approx(white * corner, rel=1e-3, abs=0)
    assert low_floor == pytest.approx(white, rel=1e-3, abs=0)


def test_density_moves_a_power_law_exactly():
    frequency = np.logspace(3, 9, 7)
    grid = np.array([2e3, 3.3e5, 7.7e7])
    assert jitter.density_on(grid, (frequency, 1e-10 / frequency ** 2)) == pytest.approx(1e-10 / grid ** 2, rel=1e-9, abs=0)


def test_noise_fit_refuses_a_short_spectrum():
    frequency = np.logspace(5, 8, 31)
    with pytest.raises(ValueError):
        jitter.noise_fit(frequency, np.full_like(frequency, 1e-22), 4.5e9)


def test_white_ring_noise_has_the_impulse_sensitivity_level():
    # L = Gamma_rms^2 (i^2/df) / (2 q_max^2 (2 pi f)^2) for stationary white noise
    isf = np.array([0.1, 0.4, 0.0])
    phases = 2 * np.pi * np.arange(12) / 12
    node = {"phases": phases, "shift": 0.7, "qmax": 10e-15, "copies": 1,
            "white": np.full(12, 1e-22), "flicker": np.zeros(12)}
    level, _ = jitter.ring_phase_noise([1e6], isf, {"node": node})
    rms_squared = 0.1 ** 2 + 0.4 ** 2 / 2
    assert level[0] == pytest.approx(rms_squared * 1e-22 / (2 * 1e-28 * (2 * np.pi * 1e6) ** 2), rel=1e-9, abs=0)


def test_flicker_ring_noise_follows_the_isf_dc_value():
    isf = np.array([0.1, 0.4, 0.0])
    phases = 2 * np.pi * np.arange(12) / 12
    node = {"phases": phases, "shift": 0.0, "qmax": 10e-15, "copies": 2,
            "white": np.zeros(12), "flicker": np.full(12, 1e-16)}
    level, _ = jitter.ring_phase_noise([1e5, 1e6], isf, {"node": node})
    assert level[0] / level[1] == pytest.approx(1000, rel=1e-9, abs=0)
    assert level[1] == pytest.approx(2 * 0.1 ** 2 * 1e-16 / 1e6 / (2 * 1e-28 * (2 * np.pi * 1e6) ** 2), rel=1e-9, abs=0)


def test_resistor_noise_is_4kt_over_r_above_the_zero():
    density = jitter.resistor_noise([1e9], 27.0, 7e3, 9e-12)
    assert density[0] == pytest.approx(4 * jitter.BOLTZMANN * 300.15 / 7e3, rel=1e-3, abs=0)


def test_closed_loop_refuses_a_bad_open_loop():
    with pytest.raises(ValueError):
        jitter.closed_loop(lambda frequency: np.ones(3), np.array([1e6, 2e6]))
    with pytest.raises(ValueError):
        jitter.closed_loop(lambda frequency: np.full(frequency.shape, np.nan), np.array([1e6, 2e6]))


# CONTROL INPUTS

POLE_HZ, LOOP_HZ = 160e3, 12e6
S0, KP = (150e-9) ** 2, 20e9  # V^2/Hz at the source, Hz/V of the ring


def one_pole(frequency):
    return S0 / (1 + (np.asarray(frequency) / POLE_HZ) ** 2)


def first_order_closed(frequency):
    return jitter.closed_loop(lambda f: LOOP_HZ / (1j * f), frequency)


def test_control_input_without_a_loop_matches_its_closed_form():
    # integral of 1/(f^2 (1 + f^2/fp^2)) is -1/f - atan(f/fp)/fp
    frequency = jitter.log_grid()
    low, high = jitter.BAND_HZ

    def primitive(f):
        return -1 / f - np.arctan(f / POLE_HZ) / POLE_HZ
    exact = np.sqrt(KP ** 2 * S0 * (primitive(high) - primitive(low))) / (2 * np.pi * OUTPUT_HZ)
    psd = jitter.control_noise(frequency, KP, one_pole(frequency), 0.0)
    assert jitter.integrated_jitter(frequency, psd, OUTPUT_HZ) == pytest.approx(exact, rel=0.002, abs=0)


def test_control_input_in_a_first_order_loop_matches_its_closed_form():
    # |1 - H|^2 = f^2/(f^2 + fc^2), so the density is fp^2/((f^2 + fc^2)(f^2 + fp^2)) times Kp^2 S0
    frequency = jitter.log_grid()
    low, high = jitter.BAND_HZ

    def primitive(f):
        return POLE_HZ ** 2 / (POLE_HZ ** 2 - LOOP_HZ ** 2) * (np.arctan(f / LOOP_HZ) / LOOP_HZ
                                                              - np.arctan(f / POLE_HZ) / POLE_HZ)
    exact = np.sqrt(KP ** 2 * S0 * (primitive(high) - primitive(low))) / (2 * np.pi * OUTPUT_HZ)
    psd = jitter.control_noise(frequency, KP, one_pole(frequency), first_order_closed(frequency))
    assert jitter.integrated_jitter(frequency, psd, OUTPUT_HZ) == pytest.approx(exact, rel=0.002, abs=0)
    free = jitter.control_noise(frequency, KP, one_pole(frequency), 0.0)
    assert jitter.integrated_jitter(frequency, psd, OUTPUT_HZ) < 0.2 * jitter.integrated_jitter(frequency, free, OUTPUT_HZ)


def test_r3_noise_lands_on_vtune_below_its_pole_and_not_above():
    thermal = 4 * jitter.BOLTZMANN * 300.15 * FILTER.r3
    capacitance = FILTER.c1 + FILTER.c2
    low, high = jitter.r3_noise([1e3, 100e9], 27.0, FILTER)
    assert low == pytest.approx(thermal * (capacitance / (capacitance + FILTER.c3)) ** 2, rel=1e-4, abs=0)
    # far above every pole C3 takes R3's noise current
    assert high == pytest.approx(thermal / (2 * np.pi * 100e9 * FILTER.r3 * FILTER.c3) ** 2, rel=1e-3, abs=0)


def test_r3_share_is_its_control_input_integral():
    result = estimate()
    frequency = result["frequency_hz"]
    closed = jitter.closed_loop(lambda f: LOOP_HZ / (1j * f), frequency)
    psd = jitter.control_noise(frequency, 3e9, jitter.r3_noise(frequency, 27.0, FILTER), closed)
    share = jitter.integrated_jitter(frequency, psd, 18 * jitter.REFERENCE_HZ) * 1e12
    assert result["rj_by_source_ps"]["R3"] == pytest.approx(share, rel=1e-9, abs=0)
    assert share > 0


def test_pump_on_time_is_the_reset_or_fails():
    assert jitter.pump_on_time(122e-12) == 122e-12
    for bad in (0.0, -88e-12, float("nan"), 2.5e-9):
        with pytest.raises(ValueError):
            jitter.pump_on_time(bad)


# ESTIMATE FROM MEASURED SOURCES

FILTER = Filter(7e3 * 1.2, 9e-12 * 0.8, 0.2e-12 * 0.8, 3e3 * 1.2, 0.08e-12 * 0.8)


class FakeCorner:
    temp = 27.0


def fake_sources(ratio=18):
    spectrum = np.logspace(3, 10, 701)
    phases = 2 * np.pi * np.arange(12) / 12
    nodes = {node: {"phases": phases, "shift": 0.0, "qmax": 10e-15, "copies": 4,
                    "white": np.full(12, 1e-24), "flicker": np.full(12, 1e-19)} for node in jitter.NOISE_NODES}
    cells = {node: {"capacitance": np.full(12, 5e-15), "white": np.full(12, 1e-24), "flicker": np.full(12, 1e-19)}
             for node in jitter.NOISE_NODES}
    return {"ratio": ratio, "period": 1 / (ratio * jitter.REFERENCE_HZ), "phases": phases, "gamma": np.zeros(12),
            "isf": np.array([0.05, 0.4, 0.1]), "nodes": nodes, "qmax": {node: 10e-15 for node in jitter.NOISE_NODES},
            "cells": cells, "icp": 80e-6, "pump": (spectrum, np.full(spectrum.size, 1e-22)),
            "gains": {"pload": KP, "nswing": 3e9},
            "spectra": {"pload": (spectrum, one_pole(spectrum)), "nswing": (spectrum, np.full(spectrum.size, 1e-16))}}


def estimate(reset_s=100e-12, filter=FILTER, measured=None):
    return jitter.loop_jitter(FakeCorner(), measured or fake_sources(), 18, lambda f: LOOP_HZ / (1j * f),
                              reset_s, filter, 3e9)


def test_pload_share_is_its_control_input_integral():
    result = estimate()
    low, high = jitter.BAND_HZ

    def primitive(f):
        return POLE_HZ ** 2 / (POLE_HZ ** 2 - LOOP_HZ ** 2) * (np.arctan(f / LOOP_HZ) / LOOP_HZ
                                                              - np.arctan(f / POLE_HZ) / POLE_HZ)
    exact = np.sqrt(KP ** 2 * S0 * (primitive(high) - primitive(low))) / (2 * np.pi * 18 * jitter.REFERENCE_HZ)
    assert result["rj_by_source_ps"]["pload"] == pytest.approx(exact * 1e12, rel=0.003, abs=0)
    assert set(result["rj_by_source_ps"]) == {"ring", "pload", "nswing", "pump", "R1", "R3"}
    shares = np.array(list(result["rj_by_source_ps"].values()))
    assert result["rj_ps"] == pytest.approx(np.sqrt(np.sum(shares ** 2)), rel=1e-9, abs=0)


def test_pload_and_nswing_are_apart():
    measured = fake_sources()
    measured["gains"]["nswing"] *= 2
    before, after = estimate(), estimate(measured=measured)
    assert after["rj_by_source_ps"]["nswing"] == pytest.approx(2 * before["rj_by_source_ps"]["nswing"], rel=1e-9, abs=0)
    assert after["rj_by_source_ps"]["pload"] == pytest.approx(before["rj_by_source_ps"]["pload"], rel=1e-12, abs=0)


def test_pump_share_follows_the_reset_width():
    short, long = estimate(88e-12), estimate(176e-12)
    assert long["rj_by_source_ps"]["pump"] == pytest.approx(np.sqrt(2) * short["rj_by_source_ps"]["pump"], rel=1e-9, abs=0)
    assert long["rj_by_source_ps"]["R1"] == pytest.approx(short["rj_by_source_ps"]["R1"], rel=1e-12, abs=0)
    assert long["pump_on_time_s"] == 176e-12
    with pytest.raises(ValueError):
        estimate(0.0)


def test_resistor_share_takes_the_corners_filter():
    result = estimate()
    frequency = result["frequency_hz"]
    closed = jitter.closed_loop(lambda f: LOOP_HZ / (1j * f), frequency)
    current = jitter.resistor_noise(frequency, 27.0, FILTER.r1, FILTER.c1)
    expected = 10 * np.log10(current * (2 * np.pi / 80e-6) ** 2 * 18 ** 2 * np.abs(closed) ** 2 / 2)
    assert result["phase_noise_dbc"]["R1"] == pytest.approx(expected, abs=1e-9)
    doubled = estimate(filter=Filter(2 * FILTER.r1, FILTER.c1, FILTER.c2, FILTER.r3, FILTER.c3))
    assert doubled["rj_by_source_ps"]["R1"] != pytest.approx(result["rj_by_source_ps"]["R1"], rel=0.05, abs=0)


# FILES

def spectrum_file(path, body):
    path.write_text("frequency onoise_spectrum\n" + body)
    return path


def test_spectrum_is_read_as_a_power_density(tmp_path):
    path = spectrum_file(tmp_path / "noise.txt", "1e3 2e-11\n1e4 1e-11\n")
    frequency, psd = jitter.read_spectrum(path)
    assert frequency == pytest.approx([1e3, 1e4])
    assert psd == pytest.approx([4e-22, 1e-22], rel=1e-9, abs=0)


@pytest.mark.parametrize("body", ["1e3 2e-11\n1e4 oops\n", "1e3 2e-11\n1e4\n", "", "1e4 2e-11\n1e3 1e-11\n"])
def test_garbled_spectrum_fails(tmp_path, body):
    with pytest.raises(ValueError):
        jitter.read_spectrum(spectrum_file(tmp_path / "noise.txt", body))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(ValueError):
        jitter.read_spectrum(tmp_path / "absent.txt")


def test_time_file_is_not_a_spectrum(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("time onoise_spectrum\n0 1e-11\n1 1e-11\n")
    with pytest.raises(ValueError):
        jitter.read_spectrum(path)


# BIAS NODES

def test_swing_split_finds_the_ring_line():
    cells = (Path(__file__).resolve().parents[1] / "ip" / "vco.sp").read_text()
    text = jitter.split_swing(cells, [0.0, 0.005])
    assert "nswingb vdd vss vco_swing" in text and "Vnswing nswing nswingb pwl(" in text
    with pytest.raises(jitter.SimulationError):
        jitter.split_swing(cells.replace(jitter.SWING_LINE, ""), [0.0])


def test_step_source_changes_at_each_dwell():
    text = jitter.step_source("Vx", "a", "b", [-0.005, 0.005, 0.0])
    values = np.array(text.split("pwl(")[1].rstrip(")\n").split(), dtype=float)
    times, levels = values[0::2], values[1::2]
    windows = jitter.ring.step_windows(3)
    for (start, stop), level in zip(windows, [-0.005, 0.005, 0.0]):
        assert np.interp((start + stop) / 2, times, levels) == pytest.approx(level)


def test_phase_noise_plot_is_written(tmp_path):
    frequency = jitter.log_grid()
    result = {"frequency_hz": frequency,
              "phase_noise_dbc": {"ring": -100 + 0 * frequency, "total": -95 + 0 * frequency}}
    jitter.plot_phase_noise(result, tmp_path / "noise.png", "tt")
    assert (tmp_path / "noise.png").read_bytes()[:4] == b"\x89PNG"


def test_plot_title_names_the_run(monkeypatch):
    corner = type("Corner", (), {"name": "ss"})()
    title = jitter.plot_title(corner, "model", {"rj_ps": 3.21}, 18, 7)
    assert "model bench, ss, commit " in title and "N = 18, band 7" in title and "3.21 ps" in title

    def broken(*arguments, **options):
        raise OSError("no git")
    monkeypatch.setattr(jitter.subprocess, "run", broken)
    assert jitter.commit_label() == "commit unknown"
