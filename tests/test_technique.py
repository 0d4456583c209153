import json

import numpy as np
import pytest

import model.__main__ as main_module
from model import technique
from model.spice import ROOT

VDD = 0.7


def clock(frequency, stop, halt=None, step=2e-12):
    """A made-up clk0 from a converter, rail to rail with steep edges, held low from halt on."""
    time = np.arange(0.0, stop, step)
    wave = VDD / 2 * (1 + np.tanh(8 * np.sin(2 * np.pi * frequency * time)))
    if halt is not None:
        wave[time >= halt] = 0.0
    return time, wave


def figures_of(frequency, current=6.0e-3, **kwargs):
    time, wave = clock(frequency, technique.stop_time())
    return technique.ring_figures(time, wave, np.full_like(time, current), VDD, **kwargs)


def three_rings():
    return {"design": figures_of(4.4e9, 6.5e-3), "equal": figures_of(5.0e9, 7.0e-3),
            "dummy": figures_of(3.6e9, 10.8e-3)}


# ONE RING

def test_running_ring_reads_its_frequency_and_power():
    figures = figures_of(4.4e9, 6.5e-3)
    assert figures["clk0_ghz"] == pytest.approx(4.4, rel=1e-5)
    assert figures["supply_ma"] == pytest.approx(6.5, rel=1e-9)
    assert figures["power_mw"] == pytest.approx(6.5 * VDD, rel=1e-9)
    assert figures["ghz_per_mw"] == pytest.approx(4.4 / (6.5 * VDD), rel=1e-5)
    assert abs(figures["drift_pct"]) < 1e-3


def test_stopped_ring_fails():
    time, wave = clock(4.4e9, technique.stop_time(), halt=technique.SETTLE_S + 5e-9)
    with pytest.raises(ValueError, match="stopped"):
        technique.ring_figures(time, wave, np.full_like(time, 6e-3), VDD)


def test_ring_that_never_started_fails():
    time = np.arange(0.0, technique.stop_time(), 2e-12)
    with pytest.raises(ValueError, match="stopped"):
        technique.ring_figures(time, np.full_like(time, VDD / 2 - 0.01), np.full_like(time, 6e-3), VDD)


def test_ring_slower_than_the_run_allows_for_fails():
    with pytest.raises(ValueError, match="need"):
        figures_of(0.8 * technique.SLOWEST_HZ)


def test_read_starts_after_the_settling():
    # A ring 1% fast until the settling ends reads its settled frequency.
    time = np.arange(0.0, technique.stop_time(), 2e-12)
    settled = 4.4e9
    phase = np.where(time < technique.SETTLE_S, time * settled * 1.01,
                     technique.SETTLE_S * settled * 1.01 + (time - technique.SETTLE_S) * settled)
    wave = np.where((phase % 1.0) < 0.5, VDD, 0.0)
    figures = technique.ring_figures(time, wave, np.full_like(time, 6e-3), VDD)
    assert figures["clk0_ghz"] == pytest.approx(4.4, rel=1e-4)


def test_run_covers_the_read_at_the_slowest_frequency():
    stop = technique.stop_time()
    assert stop >= technique.SETTLE_S + (technique.READ_CYCLES + 1) / technique.SLOWEST_HZ
    assert round(stop / 0.1e-9, 6) == round(stop / 0.1e-9)


# COMPARISON

def test_comparison_gives_the_design_over_each_ring():
    figures = technique.compare(three_rings())
    assert figures["design_over_equal_speed"] == pytest.approx(4.4 / 5.0, rel=1e-4)
    assert figures["design_over_dummy_speed"] == pytest.approx(4.4 / 3.6, rel=1e-4)
    per_mw = {name: ghz / ma for name, ghz, ma in (("design", 4.4, 6.5), ("equal", 5.0, 7.0),
                                                    ("dummy", 3.6, 10.8))}
    assert figures["design_over_dummy_ghz_per_mw"] == pytest.approx(per_mw["design"] / per_mw["dummy"], rel=1e-4)
    assert figures["design_over_equal_ghz_per_mw"] == pytest.approx(per_mw["design"] / per_mw["equal"], rel=1e-4)
    for name in technique.RINGS:
        for key in ("clk0_ghz", "supply_ma", "power_mw", "ghz_per_mw"):
            assert figures[f"{name}_{key}"] > 0


def test_missing_ring_fails():
    rings = three_rings()
    del rings["dummy"]
    with pytest.raises(ValueError, match="dummy"):
        technique.compare(rings)


def test_missing_or_broken_figure_fails():
    rings = three_rings()
    del rings["equal"]["supply_ma"]
    with pytest.raises(ValueError, match="supply_ma"):
        technique.compare(rings)
    rings = three_rings()
    rings["design"]["clk0_ghz"] = float("nan")
    with pytest.raises(ValueError, match="clk0_ghz"):
        technique.compare(rings)


def test_current_of_the_wrong_sign_fails():
    rings = three_rings()
    rings["design"] = figures_of(4.4e9, -6.5e-3)
    with pytest.raises(ValueError, match="not positive"):
        technique.compare(rings)


def test_ring_still_drifting_fails():
    # Made-up clk0 whose frequency climbs 0.5% over the read.
    time = np.arange(0.0, technique.stop_time(), 2e-12)
    rate = 4.4e9 * (1 + 0.005 * np.clip((time - technique.SETTLE_S) / 15e-9, 0, None))
    phase = np.concatenate(([0.0], np.cumsum(rate[1:] * np.diff(time))))
    wave = np.where((phase % 1.0) < 0.5, VDD, 0.0)
    rings = three_rings()
    rings["equal"] = technique.ring_figures(time, wave, np.full_like(time, 7e-3), VDD)
    with pytest.raises(ValueError, match="not settled"):
        technique.compare(rings)


# BENCH

class FakeCorner:
    def __init__(self, folder):
        self.name, self.vdd, self.folder = "tt", VDD, folder


def test_bench_writes_its_figures_and_verdict(tmp_path, monkeypatch, capsys):
    figures = technique.compare(three_rings())
    monkeypatch.setattr(main_module, "Corner", lambda: FakeCorner(tmp_path))
    monkeypatch.setattr(technique, "technique", lambda corner: (figures, {name: 1.5 for name in technique.RINGS}))
    monkeypatch.setattr(technique, "head_commit", lambda: "abc1234")
    main_module.technique_bench()
    printed = capsys.readouterr().out
    assert "technique_ok = 1" in printed
    assert "design_over_dummy_speed = 1.222" in printed
    saved = json.loads((tmp_path / "technique.json").read_text())
    assert saved["commit"] == "abc1234"
    assert saved["figures"]["dummy_clk0_ghz"] == pytest.approx(3.6, rel=1e-4)


def test_bench_with_a_stopped_ring_prints_no_verdict(tmp_path, monkeypatch, capsys):
    def stopped(corner):
        rings = three_rings()
        time, wave = clock(4.4e9, technique.stop_time(), halt=technique.SETTLE_S)
        rings["design"] = technique.ring_figures(time, wave, np.full_like(time, 6e-3), VDD)
        return technique.compare(rings), {}

    monkeypatch.setattr(main_module, "Corner", lambda: FakeCorner(tmp_path))
    monkeypatch.setattr(technique, "technique", stopped)
    monkeypatch.setattr("sys.argv", ["python3 -m model", "technique"])
    assert main_module.main() == 1
    captured = capsys.readouterr()
    assert "technique_ok" not in captured.out
    assert "stopped" in captured.err
    assert not (tmp_path / "technique.json").exists()


# DECK

def test_variant_rings_are_built_by_instance():
    deck = (ROOT / "bench" / "technique.sp").read_text()
    for ring in ("ring_equal", "ring_dummy"):
        body = deck.split(f".subckt {ring} ")[1].split(f".ends {ring}")[0]
        cells = [line.split()[-1] for line in body.splitlines() if line.startswith("X")]
        assert cells.count("vco_cell") == 4
        assert "vco_cell_half" not in cells
        assert cells.count("vco_swing") == 1
        assert " m=" not in body
    dummy = deck.split(".subckt ring_dummy ")[1].split(".ends ring_dummy")[0]
    assert [line.split()[-1] for line in dummy.splitlines() if line.startswith("X")].count("cml2cmos") == 8
    assert [line.split()[-1] for line in dummy.splitlines() if line.startswith("X")].count("div2") == 3
    for value in technique.RINGS.values():
        assert value == 0 or f".if (ring == {value})" in deck or f".elseif (ring == {value})" in deck
