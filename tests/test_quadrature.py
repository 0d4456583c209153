import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402
from model.mismatch import PLACES, cell_word, logical_lines, scatter, subcircuits, top_level  # noqa: E402
from model.quadrature import sigma_per_fin  # noqa: E402
from model.spice import SimulationError  # noqa: E402

SIGMA = 0.030
CELLS = ["vco_cell", "vco_cell_half", "vco_swing", "cml2cmos", "div2", "div_tspc", "bias", "vco", "divider"]
PERIOD = 200e-12


def design():
    """The quadrature deck with every cell written in where it includes cells.spice."""
    cells = "\n".join((ROOT / "ip" / f"{cell}.sp").read_text() for cell in CELLS)
    return (ROOT / "bench" / "quadrature.sp").read_text().replace(".include cells.spice", cells)


def devices_under(lines, blocks, cell):
    """Device count below one subcircuit, through every level of instances."""
    start, end = blocks[cell]
    count = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if not words:
            continue
        if words[0][0] in "nN":
            count += 1
        elif words[0][0] in "xX":
            count += devices_under(lines, blocks, words[cell_word(words)].lower())
    return count


def device_lines(text, subcircuit):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", subcircuit])
    stop = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return [line for line in lines[start + 1:stop] if line.startswith(("N", "n"))]


def small(devices):
    cell = [".subckt unit a b vss"] + devices + [".ends unit"]
    parent = [".subckt top a b vss", "Xone a b vss unit", "Xtwo b a vss unit", ".ends top"]
    return "\n".join(cell + parent) + "\n"


# OFFSETS ON THE NETLIST

def test_same_seed_same_offsets():
    first = scatter(design(), SIGMA, 3)
    second = scatter(design(), SIGMA, 3)
    assert first == second


def test_seeds_differ():
    _, first = scatter(design(), SIGMA, 1)
    _, second = scatter(design(), SIGMA, 2)
    assert [path for path, _, _ in first] == [path for path, _, _ in second]
    assert all(a[2] != b[2] for a, b in zip(first, second))


def test_every_device_of_every_instance_gets_one():
    text, offsets = scatter(design(), SIGMA, 1)
    expected = 0
    for parent, instance in PLACES:
        line = next(line for line in text.splitlines() if line.split()[:1] == [instance])
        copy = line.split()[-1]
        assert copy.endswith("_" + instance.lower())
        devices = device_lines(text, copy)
        assert devices and all("delvtrand=" in device for device in devices)
        expected += len(devices)
    assert len(offsets) == expected
    assert len({path for path, _, _ in offsets}) == expected
    for shared in ("vco_cell", "vco_cell_half", "vco_swing", "cml2cmos", "div2", "div_tspc", "bias",
                   "sampling_switch"):
        assert not any("delvtrand" in device for device in device_lines(text, shared))
    assert "bias_xbias" in text


def test_every_device_of_the_deck_is_in_the_offsets():
    text = design()
    lines = logical_lines(text)
    blocks = subcircuits(lines)
    expected = 0
    for row in top_level(lines, blocks):
        words = lines[row].split()
        if words and words[0][0] in "nN":
            expected += 1
        elif words and words[0][0] in "xX":
            expected += devices_under(lines, blocks, words[cell_word(words)].lower())
    _, offsets = scatter(text, SIGMA, 1)
    assert expected > 400
    assert len(offsets) == expected
    paths = {path for path, _, _ in offsets}
    for device in ("xs90.ns", "vco.xswing.", "divider.xcount.ngate1", "vco.xc270.", "vco.xdummy.", "xbias.npa2"):
        assert any(path.startswith(device) or path.endswith(device) for path in paths), device


def test_top_level_copies_go_ahead_of_end():
    text, offsets = scatter(design(), SIGMA, 2)
    lines = text.splitlines()
    end = max(index for index, line in enumerate(lines) if line.split()[:1] == [".end"])
    copy = max(index for index, line in enumerate(lines) if line.startswith(".ends sampling_switch_xs270"))
    assert copy < end
    assert ("xs270.ns", 32) in [(path, nfin) for path, nfin, _ in offsets]
    assert "Xs270 clk270 half 0 sampling_switch_xs270" in text


def test_top_level_place_skips_control_and_subcircuits():
    text = "\n".join(["title", ".subckt unit a vss", "N1 a a vss vss nmos_lvt l=20n nfin=4", ".ends unit",
                      ".subckt top a vss", "Xone a vss unit", ".ends top", "Xone a 0 unit",
                      ".control", "Xone is not an instance here", ".endc", ".end"])
    scattered, offsets = scatter(text, SIGMA, 1, places=[(None, "Xone")])
    assert [path for path, _, _ in offsets] == ["xone.n1"]
    assert "Xone a 0 unit_xone" in scattered
    assert "Xone a vss unit\n" in scattered


def test_offset_written_is_the_one_drawn():
    text, offsets = scatter(design(), SIGMA, 5)
    written = [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]
    np.testing.assert_allclose(written, [offset for _, _, offset in offsets], rtol=1e-6)


def test_sigma_falls_as_root_of_fins():
    devices = [f"N{index} a b vss vss nmos_lvt l=20n nfin={1 if index % 2 else 16}" for index in range(4000)]
    _, offsets = scatter(small(devices), SIGMA, 11, places=[("top", "Xone")])
    one = np.array([offset for _, nfin, offset in offsets if nfin == 1])
    sixteen = np.array([offset for _, nfin, offset in offsets if nfin == 16])
    assert np.std(one) == pytest.approx(SIGMA, rel=0.06)
    assert np.std(sixteen) == pytest.approx(SIGMA / 4, rel=0.06)
    assert abs(np.mean(one)) < 0.1 * SIGMA


def test_continuation_and_comment_are_read():
    devices = ["N1 a b", "+ vss vss nmos_lvt l=20n nfin=4  $ pair", "R1 a b 1k"]
    text, offsets = scatter(small(devices), SIGMA, 1, places=[("top", "Xone"), ("top", "Xtwo")])
    assert [(path, nfin) for path, nfin, _ in offsets] == [("top.xone.n1", 4), ("top.xtwo.n1", 4)]
    assert "Xtwo b a vss unit_xtwo" in text
    assert "R1 a b 1k" in text


@pytest.mark.parametrize("text, places, message", [
    (small(["N1 a b vss vss nmos_lvt l=20n nfin=4"]), [("top", "Xthree")], "0 instances named Xthree"),
    (small(["N1 a b vss vss nmos_lvt l=20n nfin=4"]), [("middle", "Xone")], "no subcircuit middle"),
    (small(["N1 a b vss vss nmos_lvt l=20n"]), [("top", "Xone")], "has no nfin"),
    (small(["N1 a b vss vss nmos_lvt l=20n nfin=4 delvtrand=0.01"]), [("top", "Xone")], "already carries"),
    (small(["R1 a b 1k"]), [("top", "Xone")], "no device"),
    (".subckt unit a b\nN1 a b b b nmos_lvt l=20n nfin=2\n", [("top", "Xone")], "has no .ends"),
    ("Xone a b unit\n", [("top", "Xone")], "no subcircuit top"),
    (".subckt top a b\nXone a b missing\n.ends top\n", [("top", "Xone")], "no subcircuit missing"),
])
def test_bad_netlist_fails(text, places, message):
    with pytest.raises(ValueError, match=message):
        scatter(text, SIGMA, 1, places=places)


def test_sigma_from_environment():
    assert sigma_per_fin({"SIGNOFF_VT_SIGMA_FIN": "0.03"}) == 0.03
    with pytest.raises(SimulationError, match="not set"):
        sigma_per_fin({})
    with pytest.raises(SimulationError, match="positive"):
        sigma_per_fin({"SIGNOFF_VT_SIGMA_FIN": "0"})


# SPACINGS

def edges(shares, cycles=20, period=PERIOD):
    """Rising edges of each phase placed at the given shares of the period."""
    starts = period * np.arange(cycles)
    return [starts + share * period for share in shares]


def test_even_phases_read_zero():
    errors = measure.spacing_errors(edges([0, 0.25, 0.5, 0.75]), 0, 20 * PERIOD)
    np.testing.assert_allclose(errors, 0, atol=1e-9)


def test_late_phase_reads_signed_degrees():
    # clk90 2 degrees late: its first spacing grows and the next one shrinks
    errors = measure.spacing_errors(edges([0, 0.25 + 2 / 360, 0.5, 0.75]), 0, 20 * PERIOD)
    np.testing.assert_allclose(errors, [2, -2, 0, 0], atol=1e-9)


def test_error_is_a_share_of_the_period():
    shares = [0, 0.25, 0.5 - 3 / 360, 0.75]
    slow = measure.spacing_errors(edges(shares, period=250e-12), 0, 20 * 250e-12)
    fast = measure.spacing_errors(edges(shares, period=200e-12), 0, 20 * 200e-12)
    np.testing.assert_allclose(slow, [0, -3, 3, 0], atol=1e-9)
    np.testing.assert_allclose(fast, slow, atol=1e-9)


def test_converters_on_the_odd_cell_read_45_degrees():
    errors = measure.spacing_errors(edges([0, 0.125, 0.5, 0.625]), 0, 20 * PERIOD)
    np.testing.assert_allclose(errors, [-45, 45, -45, 45], atol=1e-9)


def test_spacing_from_sampled_waveforms():
    frequency = 4.0e9
    time = np.sort(np.random.default_rng(2).uniform(0, 4e-9, 40000))
    delays = np.array([0, 0.25, 0.5, 0.75]) + np.array([0, 1.5, -0.5, 0]) / 360
    waves = [0.35 + 0.35 * np.sin(2 * np.pi * (frequency * time - delay)) for delay in delays]
    rising = [measure.crossings(time, wave, 0.35, "rise") for wave in waves]
    errors = measure.spacing_errors(rising, 3e-9, 4e-9)
    np.testing.assert_allclose(errors, [1.5, -2, 0.5, 0], atol=0.01)


def test_window_keeps_whole_periods_only():
    phases = edges([0, 0.25, 0.5, 0.75])
    phases[1][15:] += 5 / 360 * PERIOD
    before = measure.spacing_errors(phases, 0, 15 * PERIOD)
    after = measure.spacing_errors(phases, 15 * PERIOD, 20 * PERIOD)
    np.testing.assert_allclose(before, 0, atol=1e-9)
    np.testing.assert_allclose(after, [5, -5, 0, 0], atol=1e-9)


@pytest.mark.parametrize("phases, message", [
    ([[0.0, PERIOD]], "1 phase"),
    (edges([0, 0.25, 0.5, 0.75], cycles=1), "no whole period"),
    (edges([0, 0.25, 0.5]) + [np.array([])], "phase 3 has 0 edges"),
    (edges([0, 0.25, 0.5]) + edges([0.75], cycles=10), "phase 3 has 0 edges"),
    ([*edges([0, 0.25]), np.sort(np.concatenate(edges([0.4, 0.6]))), *edges([0.75])], "phase 2 has 2"),
])
def test_missing_or_extra_edges_fail(phases, message):
    with pytest.raises(ValueError, match=message):
        measure.spacing_errors(phases, 0, 20 * PERIOD)


# WORST ERROR

@pytest.mark.parametrize("errors, worst", [
    ([1.0, -2.5], 2.5),
    ([-2.5, 1.0], 2.5),
    ([2.5, -1.0], 2.5),
    ([-1.0, 2.5], 2.5),
    ([[0.5, -0.2], [0.1, 1.7]], 1.7),
])
def test_worst_error_either_sign_either_order(errors, worst):
    assert measure.worst_error(errors) == worst


@pytest.mark.parametrize("errors", [[], [1.0, np.nan]])
def test_worst_error_of_nothing_fails(errors):
    with pytest.raises(ValueError):
        measure.worst_error(errors)


# BENCH FIGURES

def reading(fall, rise=(0, 0, 0, 0), duty=(50, 50, 50, 50), frequency=4.0e9):
    return {"fall": np.array(fall, dtype=float), "rise": np.array(rise, dtype=float), "duty": list(duty),
            "frequency": frequency}


@pytest.mark.parametrize("late, early", [(4.0e9, 5.0e9), (5.0e9, 4.0e9)])
def test_bench_takes_worst_over_seeds_and_frequencies(monkeypatch, late, early):
    from model import quadrature

    def fake(corner, seeds, stop, windows, workers):
        readings = {(target, seed, windows[0]): reading([0, 0, 0, 0]) for target in quadrature.TARGETS_HZ
                    for seed in seeds}
        readings[(late, 4, windows[0])] = reading([0.5, -3.5, 2.0, 1.0], rise=[7.5, 0, 0, -1], duty=[48, 50, 51, 50],
                                                  frequency=3.1e9)
        readings[(early, 7, windows[0])] = reading([2.5, 0.0, -2.5, 0.0], rise=[-8.0, 0, 0, 1], duty=[50, 52.5, 50, 50])
        readings[(late, None, windows[0])] = reading([0.1, -0.2, 0.0, 0.1], rise=[0.3, 0, 0, 0])
        levels = {(seed, phase): 0.57 for seed in seeds for phase in quadrature.PHASES}
        return {target: (7, 0.35) for target in quadrature.TARGETS_HZ}, readings, levels

    monkeypatch.setattr(quadrature, "run_phases", fake)
    result, _ = quadrature.quadrature(None)
    assert result["error_deg"] == 3.5
    assert result["seed4_error_deg"] == 3.5
    assert result["seed7_error_deg"] == 2.5
    assert result["rise_error_deg"] == 8.0
    assert result["seed4_rise_error_deg"] == 7.5
    assert result["duty_min_pct"] == 48
    assert result["duty_max_pct"] == 52.5
    assert result["seeds"] == 10
    assert result[f"nominal_{quadrature.label(late)}_error_deg"] == pytest.approx(0.2)
    assert result[f"nominal_{quadrature.label(late)}_rise_error_deg"] == pytest.approx(0.3)
    assert result["level_clk90_v"] == 0.57
    assert result[f"seed_min_{quadrature.label(late)}_ghz"] == pytest.approx(3.1)
    assert result[f"seed_max_{quadrature.label(late)}_ghz"] == pytest.approx(4.0)
    assert result[f"seed_min_{quadrature.label(early)}_ghz"] == pytest.approx(4.0)


def test_spacings_file_holds_every_reading(tmp_path):
    from model import quadrature

    readings = {(4.0e9, None, (3e-9, 4e-9)): reading([0.1, -0.1, 0, 0]),
                (5.0e9, 3, (3e-9, 4e-9)): reading([1, -2, 3, -2], rise=[4, 0, 0, -4], duty=[49, 50, 51, 52])}
    quadrature.write_spacings(tmp_path / "quadrature.csv", readings)
    lines = (tmp_path / "quadrature.csv").read_text().splitlines()
    assert len(lines[0].split(",")) == 2 + 12
    assert lines[2].split(",")[:3] == ["5", "3", "1.0000"]
    assert lines[2].split(",")[-1] == "52.0000"


# SAMPLING SWITCHES

def test_switch_subcircuit_is_the_same_in_both_decks():
    from model.sampler import switch_device

    quadrature = (ROOT / "bench" / "quadrature.sp").read_text()
    vco = (ROOT / "bench" / "vco.sp").read_text()
    assert switch_device(quadrature) == switch_device(vco) == "nmos_lvt l=20n nfin=32"

    def block(text):
        lines = text.splitlines()
        start = lines.index(".subckt sampling_switch gate middle vss")
        return lines[start:lines.index(".ends sampling_switch")]
    assert block(quadrature) == block(vco)


def test_switch_device_of_a_copy_carries_its_offset():
    from model.sampler import switch_device

    text, offsets = scatter(design(), SIGMA, 3)
    drawn = dict((path, offset) for path, _, offset in offsets)
    device = switch_device(text, "Xs180")
    assert float(device.split("delvtrand=")[1]) == pytest.approx(drawn["xs180.ns"], rel=1e-6)
    with pytest.raises(ValueError, match="no subcircuit sampling_switch_xs45"):
        switch_device(text, "Xs45")
    with pytest.raises(ValueError, match="expected the switch alone"):
        switch_device(".subckt sampling_switch g m vss\nNA a g m vss nmos_lvt nfin=1\n"
                      "NB a g m vss nmos_lvt nfin=1\n.ends sampling_switch\n")


def test_sampling_edges_fall_at_each_level():
    from model.sampler import PHASES, sampling_edges

    time = np.linspace(0, 1e-9, 100001)
    data = {"time": time}
    for number, phase in enumerate(PHASES):
        data[f"v({phase})"] = 0.35 + 0.35 * np.cos(2 * np.pi * (4e9 * time - number / 4))
    levels = dict(zip(PHASES, (0.35, 0.6, 0.35, 0.1)))
    found = sampling_edges(data, levels)
    # a cosine falls through 0.35 + 0.35 cos(x) = level at x = arccos((level - 0.35) / 0.35)
    for number, (phase, edges) in enumerate(zip(PHASES, found)):
        angle = np.arccos((levels[phase] - 0.35) / 0.35)
        assert edges[0] == pytest.approx((angle / (2 * np.pi) + number / 4) / 4e9 % 250e-12, abs=1e-14)


# SHARES OF ONE SPACING'S SIGMA

def test_share_table_counts_each_place_and_its_copies():
    from model.quadrature import share_table
    nominal = [0.5, -0.5, 0.5, -0.5]
    moves = {("half cell base tail", "NT2"): [1.5, -1.5, 0.5, -0.5],   # mean square 0.5, two copies
             ("half cell base tail", "NT1"): [0.5, -0.5, 0.5, -0.5],   # no move
             ("converter pair", "NM1"): [1.0, -1.0, 0.5, -0.5]}        # mean square 0.125, four copies
    groups, devices, total = share_table(nominal, moves, {"half cell base tail": 2, "converter pair": 4})
    assert groups["half cell base tail"] == pytest.approx(1.0, abs=1e-12)
    assert groups["converter pair"] == pytest.approx(np.sqrt(0.5), abs=1e-12)
    assert devices[("half cell base tail", "NT1")] == 0
    assert total == pytest.approx(np.sqrt(1.5), abs=1e-12)


def test_share_table_takes_the_move_not_the_reading():
    from model.quadrature import share_table
    moves = {("switch switch", "NS"): [2.0, 0.0, 0.0, 0.0]}
    groups, _, _ = share_table([2.0, 0.0, 0.0, 0.0], moves, {"switch switch": 4})
    assert groups["switch switch"] == 0


@pytest.mark.parametrize("broken", [[1.0, 2.0, 3.0], [1.0, float("nan"), 0.0, 0.0]])
def test_share_table_fails_on_a_garbled_reading(broken):
    from model.quadrature import share_table
    with pytest.raises(ValueError):
        share_table([0, 0, 0, 0], {("dummy devices", "NM1"): broken}, {"dummy devices": 1})


def test_share_table_fails_with_no_device():
    from model.quadrature import share_table
    with pytest.raises(ValueError):
        share_table([0, 0, 0, 0], {}, {})


def test_roles_leave_out_slices_whose_bit_is_low():
    from model.quadrature import role
    assert role("full cell", "NS32", 8) == "band slices"
    assert role("full cell", "NS32", 7) is None
    assert role("full cell", "NL0p1", 1) == "band slices"
    assert role("full cell", "NLBp1", 0) == "base loads"
    assert role("full cell", "NTT2", 0) == "tuning tail share"
    assert role("full cell", "NT2", 0) == "base tail"
    assert role("full cell", "NG3P", 15) is None
    assert role("converter", "NP1", 0) == "first inverter"
    with pytest.raises(ValueError):
        role("converter", "NQ1", 0)


def test_one_offset_lands_on_one_device_only():
    from model.mismatch import offset_one
    text = small(["N1 a b vss vss nmos_lvt l=20n nfin=4", "N2 b a vss vss nmos_lvt l=20n nfin=16"])
    text += "Xtop a b 0 top\n.end\n"
    scattered, offsets = offset_one(text, "top", "Xtwo", "N2", SIGMA, sign=-1)
    assert offsets == [("top.xtwo.n2", 16, pytest.approx(-SIGMA / 4, abs=1e-15))]
    assert scattered.count("delvtrand") == 1
    with pytest.raises(ValueError):
        offset_one(text, "top", "Xtwo", "N9", SIGMA)
