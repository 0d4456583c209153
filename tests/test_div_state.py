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
START = 1e-9


# SIGNALS

def clock_edges(count=60):
    return START + np.arange(count) * PERIOD


def square(time, edges, width):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + width)] = VDD
    return wave


def waves(falls, ratio=8, wrong=None, skip=None, strobe_delay=30e-12):
    """A clean run of the capture: each fall armed by the next clock edge, the state word
    of that edge's phase on the bits from the strobe's rise."""
    time = np.arange(0, 32e-9, 5e-12)
    clock = clock_edges()
    divider = clock[::ratio] + RIPPLE
    data = {"time": time, "v(ck)": square(time, clock - 5e-12, PERIOD / 2),
            "v(out)": square(time, divider - 5e-12, 2 * PERIOD),
            "v(ref)": VDD - square(time, np.asarray(falls) - 5e-12, 1.5e-9)}
    strobes, words = [], []
    states = [div_state.state_word(state) for state in div_state.tspc_states(ratio)]
    for index, fall in enumerate(falls):
        arming = clock[clock > fall][0]
        if index == skip:
            continue
        strobes.append(arming + PERIOD / 2 + strobe_delay)
        phase = div_state.expected_phase(arming, clock, divider)
        word = states[phase] if phase is not None else 0
        words.append(word ^ 1 if index == wrong else word)
    data["v(capture)"] = square(time, np.asarray(strobes) - 5e-12, PERIOD / 2)
    bounds = list(strobes) + [time[-1] + 1]
    for bit in range(div_state.BITS):
        data[f"v(ds{bit})"] = np.zeros_like(time)
        for start, stop, word in zip(bounds, bounds[1:], words):
            if (word >> bit) & 1:
                data[f"v(ds{bit})"][(time >= start + 40e-12) & (time < stop + 40e-12)] = VDD
    return data


FALLS = [5.1e-9, 8.33e-9, 11.9e-9, 15.47e-9, 19.2e-9, 22.8e-9, 26.1e-9]


# TSPC STATE

@pytest.mark.parametrize("ratio", [8, 9, 10])
def test_every_phase_has_its_own_state(ratio):
    words = [div_state.state_word(state) for state in div_state.tspc_states(ratio)]
    assert len(set(words)) == ratio
    assert [div_state.decode(word, ratio) for word in words] == list(range(ratio))


def test_phase_zero_has_count1_just_raised():
    assert div_state.tspc_states(8)[0] == (1, 0, 0, 1)
    assert div_state.tspc_states(8)[-1][3] == 0


def test_word_outside_the_cycle_decodes_to_none():
    assert div_state.decode(div_state.state_word((0, 1, 0, 1)), 8) is None
    assert div_state.decode(div_state.state_word((0, 1, 0, 1)), 10) == 1


def test_unknown_ratio_fails():
    with pytest.raises(ValueError, match="no TSPC ratio"):
        div_state.tspc_states(7)


# EDGES

def test_phase_counts_clock_edges_since_the_launch():
    clock = clock_edges()
    divider = clock[::8] + RIPPLE
    assert [div_state.expected_phase(clock[index], clock, divider) for index in (0, 1, 7, 8, 9)] == [0, 1, 7, 0, 1]


def test_phase_before_the_first_launch_is_none():
    clock = clock_edges()
    assert div_state.expected_phase(0.5e-9, clock, clock[::8] + RIPPLE) is None


def test_divider_edge_before_any_clock_fails():
    with pytest.raises(ValueError, match="before the first clock edge"):
        div_state.launch_edges(clock_edges(), [0.5e-9])


def test_fall_inside_the_aperture_may_arm_either_edge():
    clock = clock_edges()
    assert div_state.arming_edges(2.2e-9, clock) == [pytest.approx(2.5e-9)]
    assert div_state.arming_edges(2.49e-9, clock) == [pytest.approx(2.5e-9), pytest.approx(3e-9)]


def test_edge_offset_is_after_the_last_edge():
    assert div_state.edge_offset(2.1e-9, clock_edges()) == pytest.approx(100e-12)


# WORDS

def test_word_is_binary():
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full(11, VDD), np.zeros(11), np.full(11, VDD), np.zeros(11)]
    assert div_state.read_word(time, bits, 0.5e-9, VDD) == 5


def test_bit_at_mid_rail_fails():
    time = np.linspace(0, 1e-9, 11)
    bits = [np.full(11, VDD / 2)] + [np.zeros(11)] * 3
    with pytest.raises(SimulationError, match="neither level"):
        div_state.read_word(time, bits, 0.5e-9, VDD)


# WHOLE RUN

def test_clean_run_has_no_wrong_word():
    result = div_state.check_waves(waves(FALLS), 16, VDD)
    assert (result.samples, result.wrong, result.late) == (7, 0, 0)


def test_lock_alignment_is_counted():
    # 5.1 and 26.1 ns are 100 ps after a clock edge
    result = div_state.check_waves(waves(FALLS), 16, VDD)
    assert result.lock == 2


def test_one_flipped_bit_is_caught():
    result = div_state.check_waves(waves(FALLS, wrong=0), 16, VDD)
    assert (result.wrong, result.wrong_lock) == (1, 1)
    result = div_state.check_waves(waves(FALLS, wrong=2), 16, VDD)
    assert (result.wrong, result.wrong_lock) == (1, 0)


def test_missing_strobe_is_caught():
    result = div_state.check_waves(waves(FALLS, skip=2), 16, VDD)
    assert result.late == 1 and result.wrong >= 1


def test_strobe_a_clock_period_late_is_caught():
    result = div_state.check_waves(waves(FALLS, strobe_delay=PERIOD + 30e-12), 16, VDD)
    assert result.late == 7


def test_run_without_divider_edges_fails():
    data = waves(FALLS)
    data["v(out)"] = np.zeros_like(data["time"])
    with pytest.raises(SimulationError, match="divider"):
        div_state.check_waves(data, 16, VDD)


def test_fastest_rate_of_an_unknown_corner_fails():
    class Corner:
        name = "typical"
    with pytest.raises(SimulationError, match="no fastest band rate"):
        div_state.div_state_figures(Corner(), fastest=True)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        div_state.measure.read_wrdata(tmp_path / "state_16.txt", ["v(ck)"])
