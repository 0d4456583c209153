import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import div_state  # noqa: E402
from model.spice import SimulationError  # noqa: E402

PERIOD = 0.5e-9
RIPPLE = 60e-12
VDD = 0.7


# SIGNALS

def clock_edges(count=40):
    return np.arange(count) * PERIOD


def divider_edges(ratio=8, count=40):
    return clock_edges(count)[::ratio] + RIPPLE


def square(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = VDD
    return wave


def waves(ratio=8, offset=0.2e-9, flip=None):
    """A clean run: clock, divider, reference falling edges and the ideal phase word."""
    time = np.arange(0, 20e-9, 5e-12)
    clock = clock_edges(36) + 1e-9
    divider = clock[::ratio] + RIPPLE
    reference = 1e-9 + np.arange(1, 4) * (ratio + 1) * PERIOD + offset
    data = {"time": time, "v(ck)": square(time, clock - 5e-12, PERIOD / 2),
            "v(out)": square(time, divider - 5e-12, 2 * PERIOD), "v(ref)": VDD - square(time, reference - 5e-12, 2e-9)}
    _, counts = div_state.expected_phases(reference, clock, divider)
    if flip is not None:
        counts = counts.copy()
        counts[flip] ^= 1
    period = float(np.median(np.diff(reference)))
    for bit in range(div_state.BITS):
        data[f"v(dp{bit})"] = np.zeros_like(time)
        for sample, count in zip(reference, counts):
            if (count >> bit) & 1:
                data[f"v(dp{bit})"][(time >= sample) & (time < sample + period)] = VDD
    return data


# EXPECTED COUNTS

def test_counts_clock_edges_since_the_launch():
    samples = [1.25e-9, 4.03e-9, 7.9e-9]
    kept, counts = div_state.expected_phases(samples, clock_edges(), divider_edges())
    assert list(kept) == samples
    assert list(counts) == [2, 0, 7]


def test_samples_before_the_first_launch_are_dropped():
    clock = clock_edges() + 1e-9
    kept, counts = div_state.expected_phases([0.5e-9, 1.7e-9], clock, clock[::8] + RIPPLE)
    assert list(kept) == [1.7e-9]
    assert list(counts) == [1]


def test_divider_edge_before_any_clock_fails():
    with pytest.raises(ValueError, match="before the first clock edge"):
        div_state.launch_edges(clock_edges() + 1e-9, [0.5e-9])


def test_edge_offsets_are_signed():
    offsets = div_state.edge_offsets(np.array([1.02e-9, 1.47e-9]), clock_edges())
    assert offsets == pytest.approx([20e-12, -30e-12])


# LATCHED WORD

def test_latched_word_is_binary():
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full(11, VDD), np.zeros(11), np.full(11, VDD), np.zeros(11)]
    assert list(div_state.latched_values(time, bits, [0.5e-9], VDD)) == [5]


def test_bit_at_mid_rail_fails():
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full(11, VDD / 2)] + [np.zeros(11)] * 3
    with pytest.raises(SimulationError, match="neither level"):
        div_state.latched_values(time, bits, [0.5e-9], VDD)


# COMPARISON

def test_wrong_samples_inside_and_outside_the_aperture():
    offsets = np.array([100e-12, 200e-12, -20e-12, -100e-12])
    result = div_state.compare([1, 2, 3, 4], [0, 9, 9, 4], offsets)
    assert (result.samples, result.wrong, result.wrong_near_edge) == (4, 1, 2)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_farthest_wrong_sample_in_either_order(order):
    offsets = np.array([40e-12, -210e-12])[order]
    result = div_state.compare([1, 2], [0, 0], offsets)
    assert result.worst_offset_s == pytest.approx(210e-12)


def test_empty_comparison_fails():
    with pytest.raises(ValueError, match="no sample"):
        div_state.compare([], [], np.array([]))


# WHOLE RUN

def test_clean_run_has_no_wrong_sample():
    result = div_state.check_waves(waves(), 16, VDD)
    assert (result.samples, result.wrong) == (3, 0)


def test_one_flipped_bit_is_caught():
    assert div_state.check_waves(waves(flip=1), 16, VDD).wrong == 1


def test_run_without_divider_edges_fails():
    data = waves()
    data["v(out)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError, match="divider"):
        div_state.check_waves(data, 16, VDD)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        div_state.measure.read_wrdata(tmp_path / "state_16.txt", ["v(ck)"])
