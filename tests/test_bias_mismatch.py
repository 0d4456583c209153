import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bias_mismatch  # noqa: E402
from model.bias_mismatch import GROUPS, WRAPPER, moves_pct, read_frequency, worst_move  # noqa: E402
from model.mismatch import scatter  # noqa: E402

VDD = 0.7


# MOVES FROM THE NOMINAL FREQUENCY

def test_moves_known_answer():
    moves = moves_pct(4.5e9, {1: 4.5e9, 2: 4.95e9, 3: 2.25e9})
    assert moves[1] == pytest.approx(0.0, abs=1e-12)
    assert moves[2] == pytest.approx(10.0)
    assert moves[3] == pytest.approx(-50.0)


@pytest.mark.parametrize("nominal", [0.0, -4.5e9, float("nan"), float("inf")])
def test_moves_refuse_a_bad_nominal(nominal):
    with pytest.raises(ValueError):
        moves_pct(nominal, {1: 4.5e9})


@pytest.mark.parametrize("value", [None, 0.0, -1e9, float("nan")])
def test_moves_refuse_a_missing_frequency(value):
    with pytest.raises(ValueError):
        moves_pct(4.5e9, {1: 4.4e9, 2: value})


def test_moves_refuse_no_frequencies():
    with pytest.raises(ValueError):
        moves_pct(4.5e9, {})


def test_worst_move_in_both_orders():
    assert worst_move({1: 3.0, 2: -7.0}) == (2, -7.0)
    assert worst_move({2: -7.0, 1: 3.0}) == (2, -7.0)
    assert worst_move({1: 7.0, 2: -3.0}) == (1, 7.0)
    assert worst_move({2: -3.0, 1: 7.0}) == (1, 7.0)


def test_worst_move_refuses_nothing_or_nan():
    with pytest.raises(ValueError):
        worst_move({})
    with pytest.raises(ValueError):
        worst_move({1: 2.0, 2: float("nan")})


# FREQUENCY FROM THE RING RECORD

def write_record(folder, frequency, stop=bias_mismatch.STOP_S, step=1e-12):
    time = np.arange(0.0, stop, step)
    columns = [VDD / 2 + 0.3 * np.sin(2 * np.pi * frequency * time - shift)
               for shift in (0, np.pi / 2, np.pi, 3 * np.pi / 2)]
    header = "time v(clk0) v(clk90) v(clk180) v(clk270)"
    rows = np.column_stack([time] + columns)
    np.savetxt(folder / "ring.txt", rows, header=header, comments="")


@pytest.mark.parametrize("frequency", [1.1e9, 4.5e9, 8.4e9])
def test_read_frequency_known_answer(tmp_path, frequency):
    write_record(tmp_path, frequency)
    assert read_frequency(tmp_path, VDD) == pytest.approx(frequency, rel=1e-3)


def test_read_frequency_needs_two_edges(tmp_path):
    write_record(tmp_path, 0.4e9)
    with pytest.raises(ValueError):
        read_frequency(tmp_path, VDD)


def test_read_frequency_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_frequency(tmp_path, VDD)


def test_read_frequency_garbled_file(tmp_path):
    (tmp_path / "ring.txt").write_text("time v(clk0) v(clk90) v(clk180) v(clk270)\n0 0.1 x 0.3 0.4\n")
    with pytest.raises(ValueError):
        read_frequency(tmp_path, VDD)


# OFFSETS REACH ONLY THE CHOSEN GROUP

def design():
    cells = ["bias", "vco_swing", "vco_cell", "vco_cell_half", "cml2cmos", "div2", "vco"]
    return "\n".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in cells) + WRAPPER


@pytest.mark.parametrize("group, prefixes", [("both", ("bias_wrap.xcore.", "vco.xswing.")),
                                             ("bias", ("bias_wrap.xcore.",)),
                                             ("swing", ("vco.xswing.",))])
def test_groups_reach_their_devices(group, prefixes):
    _, offsets = scatter(design(), 0.030, 1, GROUPS[group])
    paths = [path for path, _, _ in offsets]
    for prefix in prefixes:
        assert any(path.startswith(prefix) for path in paths)
    assert all(path.startswith(prefixes) for path in paths)
    assert not any(".x1." in path or ".xc0." in path for path in paths)
