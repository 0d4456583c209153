import fcntl

import numpy as np
import pytest

from model import ring

VDD = 0.7
POINTS = ring.window_points(VDD)


def line(gain, offset=5e9):
    return offset + gain * (np.array(POINTS) - POINTS[0])


# WINDOW AND STEPS

def test_window_points_hold_the_ends_and_the_taps():
    assert POINTS[0] == pytest.approx(0.15)
    assert POINTS[1] == pytest.approx(0.20)
    assert POINTS[3] == pytest.approx(0.35)
    assert POINTS[5] == pytest.approx(0.50)
    assert POINTS[-1] == pytest.approx(0.55)


def test_stimulus_holds_vctrl_from_vdd():
    text = ring.stimulus(VDD, [0.15, 0.55])
    assert text.startswith("Vctrl vdd vctrl pwl(")
    values = [float(word) for word in text.split("pwl(")[1].rstrip(")\n").split()]
    assert values[1] == pytest.approx(VDD - 0.15)
    assert values[-1] == pytest.approx(VDD - 0.55)


def test_read_windows_follow_each_step():
    windows = ring.step_windows(3)
    assert windows[0][0] == pytest.approx(ring.START_S + ring.SETTLE_S)
    assert windows[2][1] - windows[2][0] == pytest.approx(ring.READ_S)


def test_double_dwell_reads_the_last_read_of_each_step():
    dwell = ring.SETTLE_S + ring.READ_S
    windows = ring.step_windows(3, dwell=2 * dwell, settle=2 * dwell - ring.READ_S)
    for index, (start, stop) in enumerate(windows):
        assert stop == pytest.approx(ring.START_S + (index + 1) * 2 * dwell)
        assert stop - start == pytest.approx(ring.READ_S)
        assert start - (ring.START_S + index * 2 * dwell) == pytest.approx(2 * ring.SETTLE_S + ring.READ_S)


@pytest.mark.parametrize("count, dwell, stop", [(7, ring.SETTLE_S + ring.READ_S, 23.5e-9),
                                                 (3, ring.SETTLE_S + 2.0e-9, 13.1e-9),
                                                 (1, ring.SETTLE_S + ring.READ_S, 4.3e-9)])
def test_run_stops_on_a_whole_tenth_of_a_nanosecond(count, dwell, stop):
    assert ring.stop_time(count, dwell) == pytest.approx(stop, abs=1e-15)
    assert ring.stop_time(count, dwell) >= ring.step_windows(count, dwell=dwell)[-1][1] + 0.05e-9 - 1e-15


# BAND PLAN

def test_overlap_of_bands_a_third_apart():
    lower = np.array([5.0, 4.0])
    upper = np.array([5.6, 4.6])
    assert ring.overlap_pct(lower, upper) == pytest.approx(40.0)


def test_bands_with_a_gap_have_negative_overlap():
    assert ring.overlap_pct(np.array([5.0, 4.0]), np.array([6.5, 5.5])) == pytest.approx(-50.0)


def test_reversed_band_fails():
    with pytest.raises(ValueError):
        ring.overlap_pct(np.array([4.0, 5.0]), np.array([5.6, 4.6]))


def test_straight_curve_is_flat():
    assert ring.flatness_pct(POINTS, line(-2e9), VDD) == pytest.approx(0.0, abs=1e-9)


def test_flatness_sees_a_bend_in_the_upper_half():
    frequency = line(-2e9)
    frequency[5:] = frequency[4] - 1e9 * (np.array(POINTS[5:]) - POINTS[4])
    # upper half: segments of -2 and -1 GHz/V against an average of -1.5
    assert ring.flatness_pct(POINTS, frequency, VDD) == pytest.approx(100 / 3, rel=1e-6)


def test_flatness_needs_points_in_each_half():
    with pytest.raises(ValueError):
        ring.flatness_pct([0.15, 0.2, 0.55], [5e9, 4.9e9, 4e9], VDD)


def test_centring_picks_the_better_band_in_either_order():
    near_edge = np.array([4.55e9, 4.05e9])
    centred = np.array([4.75e9, 4.25e9])
    assert ring.centring_pct({0: near_edge, 1: centred}, 4.5e9) == pytest.approx(50.0)
    assert ring.centring_pct({0: centred, 1: near_edge}, 4.5e9) == pytest.approx(50.0)


def test_target_outside_every_band_is_negative():
    assert ring.centring_pct({0: np.array([4.2e9, 4.0e9])}, 4.5e9) < 0


def test_interpolated_vtune_on_a_falling_curve():
    assert ring.interpolate_vtune([0.2, 0.5], [5e9, 4e9], 4.5e9) == pytest.approx(0.35)


# FREQUENCY READ

def sequences(frequency, offsets, stop=5e-9, pattern=0.0):
    """Edge times of several sequences at one frequency, each from its own offset, with every
    other period longer by pattern and the next shorter by as much."""
    period = 1 / frequency
    result = []
    for offset in offsets:
        count = int((stop - offset) / period) + 1
        jitter = pattern * period * (np.arange(count) % 2)
        result.append(offset + period * np.arange(count) + jitter)
    return result


def test_frequency_from_every_sequence():
    edges = sequences(2.5e9, [0.0, 0.05e-9, 0.1e-9, 0.15e-9, 0.2e-9, 0.25e-9, 0.3e-9, 0.35e-9])
    assert ring.read_frequency(edges, 1.0e-9, 1.9e-9) == pytest.approx(2.5e9, rel=1e-9)


def test_frequency_is_not_twice_or_half():
    edges = sequences(5.0e9, [0.0, 0.1e-9])
    assert ring.read_frequency(edges, 1.0e-9, 1.9e-9) == pytest.approx(5.0e9, rel=1e-9)


def test_alternating_periods_leave_a_small_error():
    # 0.02% longer and shorter periods in turn, as the divider's load gives clk0
    edges = sequences(2.43e9, np.arange(8) * 0.05e-9, pattern=2e-4)
    frequency = ring.read_frequency(edges, 1.0e-9, 1.0e-9 + ring.READ_S)
    assert abs(frequency / 2.43e9 - 1) < 1e-4


def test_one_edge_in_a_sequence_fails():
    edges = sequences(2.0e9, [0.0, 0.25e-9])
    with pytest.raises(ValueError, match="1 edge"):
        ring.read_frequency(edges, 1.1e-9, 1.6e-9)


def test_no_sequence_fails():
    with pytest.raises(ValueError):
        ring.read_frequency([], 1.0e-9, 2.0e-9)


def test_edges_out_of_order_fail():
    edges = [np.array([2.0e-9, 1.6e-9, 1.2e-9])]
    with pytest.raises(ValueError):
        ring.read_frequency(edges, 1.0e-9, 2.1e-9)


def write_ring(folder, frequency, stop):
    time = np.arange(0, stop, 2e-12)
    phases = [0.35 + 0.35 * np.sin(2 * np.pi * frequency * time - quarter * np.pi / 2) for quarter in range(4)]
    swing = 0.6 + 0.1 * np.sin(2 * np.pi * frequency * time)
    rows = [" ".join(f"{value:.6e}" for value in row) for row in np.column_stack([time, *phases, swing])]
    header = "time v(clk0) v(clk90) v(clk180) v(clk270) v(xvco.ring2p)"
    (folder / "ring.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def test_steps_read_the_ring_frequency(tmp_path):
    write_ring(tmp_path, 2.43e9, ring.stop_time(2))
    frequencies, swings, _ = ring.read_steps(tmp_path, VDD, 2)
    assert frequencies == pytest.approx(2.43e9, rel=1e-5)
    assert swings == pytest.approx(0.2, rel=1e-2)


def write_clocks(folder, frequency, stop, duties):
    """Square clocks a quarter period apart, each high for its own share of the period."""
    time = np.arange(0, stop, 1e-12)
    phases = [np.where((frequency * time - quarter / 4) % 1.0 < duty, 0.7, 0.0) for quarter, duty in enumerate(duties)]
    swing = 0.6 + 0.1 * np.sin(2 * np.pi * frequency * time)
    rows = [" ".join(f"{value:.6e}" for value in row) for row in np.column_stack([time, *phases, swing])]
    header = "time v(clk0) v(clk90) v(clk180) v(clk270) v(xvco.ring2p)"
    (folder / "ring.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


LEVELS = {phase: 0.35 for phase in ring.PHASES}


def test_spacing_is_read_on_the_falling_edges(tmp_path):
    early = 0.5 - 10 / 360  # clk90 falls 10 degrees early and rises on time
    write_clocks(tmp_path, 2.43e9, ring.stop_time(2), [0.5, early, 0.5, 0.5])
    _, _, spacings = ring.read_steps(tmp_path, VDD, 2, levels=LEVELS)
    assert spacings == pytest.approx(10.0, abs=1.0)  # a 1 ps sample is 0.9 degrees


def test_spacing_is_read_at_each_switch_level(tmp_path):
    write_ring(tmp_path, 2.43e9, ring.stop_time(2))
    levels = dict(LEVELS, clk90=0.35 + 0.35 * np.sin(np.radians(10)))
    _, _, spacings = ring.read_steps(tmp_path, VDD, 2, levels=levels)
    assert spacings == pytest.approx(10.0, abs=0.3)
    _, _, even = ring.read_steps(tmp_path, VDD, 2, levels=LEVELS)
    assert even == pytest.approx(0.0, abs=0.3)


def test_spacing_without_levels_is_read_on_the_rising_edges(tmp_path):
    early = 0.5 - 10 / 360  # clk90 falls 10 degrees early and rises on time
    write_clocks(tmp_path, 2.43e9, ring.stop_time(2), [0.5, early, 0.5, 0.5])
    _, _, spacings = ring.read_steps(tmp_path, VDD, 2)
    assert spacings == pytest.approx(0.0, abs=1.0)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises((OSError, ValueError)):
        ring.read_steps(tmp_path, VDD, 2)


# SETTLED DWELL

def test_dwell_move_is_the_largest_in_either_order():
    short = {0: [2.5e9, 2.4e9], 8: [4.5e9, 4.4e9]}
    long = {0: [2.5005e9, 2.4e9], 8: [4.5e9, 4.4088e9]}
    assert ring.dwell_move_pct(short, long) == (pytest.approx(0.2), 8, 1)
    long = {0: [2.5005e9, 2.4e9], 8: [4.5e9, 4.4011e9]}
    assert ring.dwell_move_pct(short, long) == (pytest.approx(0.025), 8, 1)
    swapped = {0: [2.5e9, 2.4048e9], 8: [4.5009e9, 4.4e9]}
    assert ring.dwell_move_pct(short, swapped) == (pytest.approx(0.2), 0, 1)


def test_dwell_move_counts_a_fall():
    move, band, index = ring.dwell_move_pct({3: [3.0e9]}, {3: [2.997e9]})
    assert (move, band, index) == (pytest.approx(0.1), 3, 0)


def test_settled_bands_do_not_move():
    curves = {0: np.array([2.5e9, 2.4e9]), 15: np.array([6.0e9, 5.6e9])}
    assert ring.dwell_move_pct(curves, curves)[0] == 0.0


@pytest.mark.parametrize("short, long", [({0: [2.5e9]}, {1: [2.5e9]}),
                                         ({0: [2.5e9, 2.4e9]}, {0: [2.5e9]}),
                                         ({0: [2.5e9]}, {0: [float("nan")]}),
                                         ({0: [0.0]}, {0: [2.5e9]}),
                                         ({}, {})])
def test_garbled_dwell_curves_fail(short, long):
    with pytest.raises(ValueError):
        ring.dwell_move_pct(short, long)


# SHARED LOCK POINTS

def shared_corner(tmp_path, bench, header="* tt\n.param vdd=0.7\n", netlist=None):
    from types import SimpleNamespace
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    cells = netlist or "".join(f".subckt {cell} a b\nR1 a b 1k\n.ends {cell}\n" for cell in ring.LOCK_CELLS)
    (folder / "cells.spice").write_text(cells)
    return SimpleNamespace(name="tt", folder=folder, header=folder / "header.spice", netlist=folder / "cells.spice")


def test_second_bench_reads_the_first_benchs_lock_point(tmp_path):
    calls = []

    def search(corner, target, label):
        calls.append(corner.folder)
        return 7, 0.3123, {0.2: 4.2e9, 0.35: 4.0e9, 0.5: 3.8e9}

    first = ring.shared_lock_point(shared_corner(tmp_path, "quadrature"), 4.0e9, "lock_4.0g", search)
    second = ring.shared_lock_point(shared_corner(tmp_path, "supply"), 4.0e9, "lock_4.0g", search)
    assert first == second == (7, 0.3123, {0.2: 4.2e9, 0.35: 4.0e9, 0.5: 3.8e9})
    assert len(calls) == 1


def test_lock_point_is_not_shared_across_decks_or_targets(tmp_path):
    calls = []

    def search(corner, target, label):
        calls.append((corner.folder.parent.name, target))
        return 7, 0.3, {0.35: target}

    ring.shared_lock_point(shared_corner(tmp_path, "quadrature"), 4.0e9, "lock", search)
    ring.shared_lock_point(shared_corner(tmp_path, "supply"), 5.0e9, "lock", search)
    other_cells = "".join(f".subckt {cell} a b\nR1 a b 2k\n.ends {cell}\n" for cell in ring.LOCK_CELLS)
    ring.shared_lock_point(shared_corner(tmp_path, "loop", netlist=other_cells), 4.0e9, "lock", search)
    ring.shared_lock_point(shared_corner(tmp_path, "model", header="* tt\n.param vdd=0.71\n"), 4.0e9, "lock", search)
    assert len(calls) == 4


def test_failed_search_leaves_nothing_to_share(tmp_path):
    def broken(corner, target, label):
        raise ring.SimulationError("no band holds it")

    with pytest.raises(ring.SimulationError):
        ring.shared_lock_point(shared_corner(tmp_path, "quadrature"), 4.0e9, "lock", broken)
    result = ring.shared_lock_point(shared_corner(tmp_path, "supply"), 4.0e9, "lock",
                                    lambda corner, target, label: (3, 0.33, {0.35: 4.0e9}))
    assert result[0] == 3


def test_missing_cell_in_the_netlist_fails(tmp_path):
    with pytest.raises(ring.SimulationError):
        ring.shared_lock_point(shared_corner(tmp_path, "supply", netlist=".subckt bias a b\n.ends bias\n"),
                               4.0e9, "lock", lambda corner, target, label: (3, 0.33, {}))


# SHARED TUNING RUNS

def test_second_bench_reads_each_band_the_first_ran(tmp_path):
    runs = []

    def run(band):
        runs.append(band)
        return (np.array([5e9, 4e9]) + band * 1e8, np.array([0.2, 0.21]), np.array([0.1, 0.3]))

    vtunes = [0.2, 0.5]
    first = ring.shared_tuning_runs(shared_corner(tmp_path, "vco"), [0, 1, 2], vtunes, "band", run=run)
    second = ring.shared_tuning_runs(shared_corner(tmp_path, "model"), [2, 1, 5], vtunes, "fit", run=run)
    assert runs == [0, 1, 2, 5]
    for band in (1, 2):
        for a, b in zip(first[band], second[band]):
            assert np.array_equal(a, b)


def test_tuning_runs_are_not_shared_across_points_or_dwells(tmp_path):
    runs = []

    def run(band):
        runs.append(band)
        return (np.array([5e9]), np.array([0.2]), np.array([0.1]))

    ring.shared_tuning_runs(shared_corner(tmp_path, "vco"), [3], [0.35], "band", run=run)
    ring.shared_tuning_runs(shared_corner(tmp_path, "model"), [3], [0.36], "fit", run=run)
    ring.shared_tuning_runs(shared_corner(tmp_path, "dwell"), [3], [0.35], "fit", dwell=6.4e-9, run=run)
    assert runs == [3, 3, 3]


def test_the_model_fit_reads_the_vco_benchs_band_runs(tmp_path):
    from model import fits

    vtunes = ring.window_points(0.7)
    curve = np.linspace(5e9, 4e9, len(vtunes))
    runs = []

    def run(band):
        runs.append(band)
        return (curve + band * 1e8, np.zeros(len(vtunes)), np.zeros(len(vtunes)))

    ring.shared_tuning_runs(shared_corner(tmp_path, "vco"), [3, 4], vtunes, "band", max_step=ring.BAND_STEP_S, run=run)
    model = shared_corner(tmp_path, "model")
    model.vdd = 0.7
    # a band that the store does not hold would start ngspice on these dummy cells and fail
    curves = fits.RingCurves(model).simulate([3, 4])
    assert runs == [3, 4]
    assert np.array_equal(curves[4], curve + 4e8)


def test_a_row_at_a_moved_temperature_keeps_its_own_runs(tmp_path):
    runs = []

    def run(band):
        runs.append(band)
        return (np.array([5e9]), np.array([0.2]), np.array([0.1]))

    plain = shared_corner(tmp_path, "vco")
    cold = shared_corner(tmp_path, "bandwidth", header="* tt temp=-40\n.temp -40\n.param vdd=0.7\n")
    cold.folder = cold.folder.rename(cold.folder.with_name("tt_temp_-40"))
    cold.header, cold.netlist = cold.folder / "header.spice", cold.folder / "cells.spice"
    ring.shared_tuning_runs(plain, [3], [0.35], "band", run=run)
    ring.shared_tuning_runs(cold, [3], [0.35], "band", run=run)
    ring.shared_tuning_runs(shared_corner(tmp_path, "model"), [3], [0.35], "band", run=run)
    assert runs == [3, 3]


def test_a_band_that_another_bench_holds_is_taken_last(tmp_path):
    corner = shared_corner(tmp_path, "vco")
    store = corner.folder.parent.parent / "tuning_runs"
    store.mkdir(parents=True)
    held = open(store / f"{corner.name}_b1.lock", "w")
    fcntl.flock(held, fcntl.LOCK_EX)
    runs = []

    def run(band):
        runs.append(band)
        if band == 2:
            held.close()
        return (np.array([5e9]) + band * 1e8, np.array([0.2]), np.array([0.1]))

    result = ring.shared_tuning_runs(corner, [0, 1, 2], [0.35], "band", run=run)
    assert runs == [0, 2, 1]
    assert list(result) == [0, 1, 2]


def test_lock_point_takes_the_best_centred_band(tmp_path, monkeypatch):
    vtunes = ring.window_points(0.7)
    curves = {band: np.linspace(5e9, 4e9, len(vtunes)) + (band - 8) * 0.3e9 for band in range(ring.BANDS)}
    checked = []

    def read_steps(folder, vdd, count, dwell=None, settle=None, levels=None):
        checked.append(folder.name)
        return (np.array([4.52e9]), np.array([0.2]), np.array([0.1]))

    monkeypatch.setattr(ring, "run_many", lambda jobs, workers: None)
    monkeypatch.setattr(ring, "read_steps", read_steps)
    corner = shared_corner(tmp_path, "loop")
    corner.vdd = 0.7
    band, vtune, curve = ring.checked_point(corner, 4.5e9, vtunes, curves, "lock", ring.SETTLE_S + ring.READ_S)
    assert band == 8 and checked == ["lock_check_b8"]
    # 4.5 GHz lies at the middle of band 8; the check read 20 MHz fast, so vtune moves up
    # along the segment below the middle, 1/6 GHz over 75 mV.
    assert vtune == pytest.approx(0.35 + 0.02e9 / (1e9 / 6 / 0.075), abs=1e-6)
    assert sorted(curve) == vtunes
    with pytest.raises(ring.SimulationError):
        ring.checked_point(corner, 9e9, vtunes, curves, "lock", ring.SETTLE_S + ring.READ_S)


def test_lock_point_reads_only_the_bands_of_its_search(tmp_path, monkeypatch):
    vtunes = ring.window_points(0.7)
    asked = []

    def shared(corner, bands, points, label, dwell=None, settle=None, run=None, max_step=None):
        asked.extend(bands)
        return {band: (np.linspace(5e9, 4e9, len(points)) + (band - 8) * 0.3e9, None, None) for band in bands}

    monkeypatch.setattr(ring, "shared_tuning_runs", shared)
    monkeypatch.setattr(ring, "checked_point", lambda corner, target, points, curves, label, dwell, step: sorted(curves))
    corner = shared_corner(tmp_path, "loop")
    corner.vdd = 0.7
    # 4.5 GHz sits at band 8's middle, and 5.1 GHz near band 10's
    assert ring.lock_point(corner, 4.5e9) == [7, 8, 9]
    assert ring.lock_point(corner, 5.1e9) == [9, 10, 11]
    assert len(set(asked)) < ring.BANDS
