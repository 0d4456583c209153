import numpy as np
import pytest

from model import figures, fits, ring, trim
from model.loopeq import Filter
from model.spice import SimulationError

FILTER = Filter(7e3, 9e-12, 0.2e-12, 3e3, 0.08e-12)
VTUNES = ring.window_points(0.7)


def point(icp, kvco=2e9, ratio=18, code=32, centring=0.3, delivery=1.0):
    return {"ratio": ratio, "band": 7, "vtune": 0.35, "code": code, "kvco": kvco, "icp": icp,
            "centring": centring, "delivery": delivery}


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    points = [point(60e-6), point(140e-6)][::order]
    result = figures.loop_figures(points, FILTER, 0.5e-15)
    low, high = sorted(p["fc"] for p in points)
    assert result["bw_min_mhz"] == pytest.approx(low / 1e6)
    assert result["bw_max_mhz"] == pytest.approx(high / 1e6)
    assert result["bw_max_mhz"] > 1.8 * result["bw_min_mhz"]
    assert result["pm_min_deg"] == pytest.approx(min(p["pm"] for p in points))


def test_half_delivery_acts_as_half_the_current():
    full, half, same = point(100e-6), point(100e-6, delivery=0.5), point(50e-6)
    for each in (full, half, same):
        figures.loop_figures([each], FILTER, 0.5e-15)
    assert half["fc"] == pytest.approx(same["fc"])
    assert half["fc"] < 0.6 * full["fc"]


def test_a_point_without_its_delivery_fails():
    bare = point(100e-6)
    del bare["delivery"]
    with pytest.raises(KeyError):
        figures.loop_figures([bare], FILTER, 0.5e-15)


@pytest.mark.parametrize("order", [1, -1])
def test_rows_name_the_delivery_of_their_point(order):
    points = [point(60e-6, delivery=0.8), point(140e-6, delivery=0.95)][::order]
    result = figures.loop_figures(points, FILTER, 0.5e-15)
    assert result["bw_min_delivery"] == 0.8
    assert result["bw_max_delivery"] == 0.95


@pytest.mark.parametrize("order", [1, -1])
def test_spur_worst_in_both_orders(order):
    points = [point(100e-6, kvco=1e9), point(100e-6, kvco=4e9)][::order]
    result = figures.loop_figures(points, FILTER, 0.5e-15)
    assert result["spur_dbc"] == pytest.approx(max(p["spur"] for p in points))
    assert abs(points[0]["spur"] - points[1]["spur"]) == pytest.approx(20 * np.log10(4), abs=1e-6)


def test_spur_scales_with_code():
    low, high = point(100e-6, code=0), point(100e-6, code=trim.ICP_FIXED_CODES)
    figures.loop_figures([low, high], FILTER, 0.5e-15)
    assert high["spur"] - low["spur"] == pytest.approx(20 * np.log10(2), abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_centred_keeps_the_better_band(order):
    worse, better = point(1e-4, centring=0.1), point(1e-4, centring=0.4)
    worse["band"], better["band"] = 6, 8
    assert figures.centred([worse, better][::order])[18]["band"] == 8


def test_operating_points_from_curves():
    curves = {band: 3.3e9 * 1.05**band * (1 - 0.6 * (np.asarray(VTUNES) - 0.35)) for band in range(16)}
    holders = {ratio * 250e6: [band for band in curves if fits.brackets(curves[band], ratio * 250e6)]
               for ratio in fits.RATIOS}
    codes = {code for r in fits.RATIOS for b in holders[r * 250e6] for code in fits.trimmed_codes(VTUNES, curves[b], r)}
    pumps = {code: (np.linspace(0.15, 0.55, 41), np.full(41, (trim.ICP_FIXED_CODES + code) * 1.25e-6),
                    np.full(41, (trim.ICP_FIXED_CODES + code) * 1.25e-6)) for code in codes}
    points = figures.operating_points(VTUNES, curves, holders, pumps, {min(codes): 0.9, max(codes): 1.0})
    assert len(points) == sum(len(bands) for bands in holders.values())
    for item in points:
        frequency = np.interp(item["vtune"], VTUNES, curves[item["band"]])
        assert frequency == pytest.approx(item["ratio"] * 250e6, rel=1e-3)
        assert item["kvco"] > 0
        assert 0.9 <= item["delivery"] <= 1.0


def test_no_holder_fails():
    with pytest.raises(SimulationError):
        figures.operating_points(VTUNES, {}, {ratio * 250e6: [] for ratio in fits.RATIOS}, {}, {0: 1.0})


def test_missing_module_fails_loudly():
    with pytest.raises(SimulationError, match="not in the tree"):
        figures.module("model.no_such_module")


def test_cold_start_without_a_wide_threshold_fails(tmp_path):
    path = tmp_path / "plant.json"
    path.write_text('{"wide_threshold_s": null}')
    with pytest.raises(SimulationError, match="wide threshold"):
        figures.cold_start(path)


def fake_coldstart(times):
    return type("Coldstart", (), {"FIGURES": ("lock_time_us", "settle_time_us"),
                                  "cold_start": staticmethod(lambda plant_path: times)})


@pytest.mark.parametrize("order", [1, -1])
def test_cold_start_takes_the_worst_ratio_of_each_figure(tmp_path, monkeypatch, order):
    path = tmp_path / "plant.json"
    path.write_text('{"wide_threshold_s": 2e-10}')
    locks = dict(zip((16, 18, 20), [3.1, 4.2, 3.5][::order]))
    settles = dict(zip((16, 18, 20), [2.9, 2.7, 4.6][::order]))
    times = {ratio: {"lock_time_us": locks[ratio], "settle_time_us": settles[ratio]} for ratio in locks}
    monkeypatch.setattr(figures, "module", lambda name: fake_coldstart(times))
    assert figures.cold_start(path) == {"lock_time_us": 4.2, "settle_time_us": 4.6}


def test_cold_start_missing_a_ratio_fails(tmp_path, monkeypatch):
    path = tmp_path / "plant.json"
    path.write_text('{"wide_threshold_s": 2e-10}')
    times = {ratio: {"lock_time_us": 3.0, "settle_time_us": 2.8} for ratio in (16, 18)}
    monkeypatch.setattr(figures, "module", lambda name: fake_coldstart(times))
    with pytest.raises(SimulationError):
        figures.cold_start(path)


def test_cold_start_with_an_unsettled_ratio_fails(tmp_path, monkeypatch):
    path = tmp_path / "plant.json"
    path.write_text('{"wide_threshold_s": 2e-10}')
    times = {ratio: {"lock_time_us": 3.0, "settle_time_us": 2.8} for ratio in (16, 18, 20)}
    times[20]["settle_time_us"] = float("nan")
    monkeypatch.setattr(figures, "module", lambda name: fake_coldstart(times))
    with pytest.raises(ValueError):
        figures.cold_start(path)


def test_jitter_runs_once_at_n18_and_loops_each_ratio(monkeypatch):
    measured, calls = [], []

    def measure_sources(corner, band, vtune, ratio, icp_code=32):
        measured.append((band, ratio, icp_code))
        return {"ratio": ratio}

    def loop_jitter(corner, sources, ratio, open_loop, reset_s, filter, kvco, icp=None, delivery=1.0):
        calls.append((ratio, icp, reset_s, filter, kvco, abs(open_loop(1e6)) > 1))
        return {"rj_ps": 2.0}

    fake = type("Jitter", (), {"measure_sources": staticmethod(measure_sources),
                               "loop_jitter": staticmethod(loop_jitter)})
    monkeypatch.setattr(figures, "module", lambda name: fake)
    points = [dict(point(1e-4 * ratio / 18, ratio=ratio, code=ratio), band=ratio) for ratio in (20, 16, 18)]
    results = figures.random_jitter(None, points, FILTER, 122e-12)
    assert measured == [(18, 18, 18)]
    assert calls == [(16, pytest.approx(1e-4 * 16 / 18), 122e-12, FILTER, 2e9, True),
                     (18, pytest.approx(1e-4), 122e-12, FILTER, 2e9, True),
                     (20, pytest.approx(1e-4 * 20 / 18), 122e-12, FILTER, 2e9, True)]
    assert {ratio: result["band"] for ratio, result in results.items()} == {16: 16, 18: 18, 20: 20}


def jitter_result(total, pload):
    return {"rj_ps": total,
            "rj_by_source_ps": {"ring": 1.0, "pload": pload, "nswing": 0.2, "pump": 0.1, "R1": 0.05, "R3": 0.01}}


@pytest.mark.parametrize("order", [1, -1])
def test_jitter_figures_take_the_worst_ratio_and_its_sources(order):
    totals, ploads = [2.5, 2.0, 2.2][::order], [0.9, 0.4, 0.6][::order]
    results = {ratio: jitter_result(total, pload) for ratio, total, pload in zip((16, 18, 20), totals, ploads)}
    values = figures.jitter_figures(results)
    worst = 16 if order == 1 else 20
    assert values["rj_ps"] == 2.5
    assert values["rj_worst_ratio"] == worst
    assert values["rj_pload_ps"] == results[worst]["rj_by_source_ps"]["pload"]
    assert values["rj_r1_ps"] == 0.05 and values["rj_r3_ps"] == 0.01 and values["rj_nswing_ps"] == 0.2
    assert [values[f"rj_n{ratio}_ps"] for ratio in (16, 18, 20)] == totals


def test_jitter_figures_refuse_a_nan_total():
    with pytest.raises(ValueError):
        figures.jitter_figures({16: jitter_result(float("nan"), 0.4), 18: jitter_result(2.0, 0.4)})


def test_phase_noise_plot_lands_in_the_bench_folder(tmp_path):
    from model import jitter
    corner = type("Corner", (), {"name": "tt", "folder": tmp_path})()
    frequency = jitter.log_grid()
    result = {"rj_ps": 2.0, "band": 7, "frequency_hz": frequency, "rj_by_source_ps": {"ring": 1.9},
              "phase_noise_dbc": {"ring": -100 + 0 * frequency, "total": -99 + 0 * frequency}}
    path = figures.phase_noise_plot(corner, {18: result})
    assert path == tmp_path / "phase_noise_n18.png"
    assert path.read_bytes()[:4] == b"\x89PNG"


def test_jitter_without_a_band_at_n18_fails(monkeypatch):
    fake = type("Jitter", (), {})
    monkeypatch.setattr(figures, "module", lambda name: fake)
    points = [dict(point(1e-4, ratio=16, code=16), band=16)]
    with pytest.raises(SimulationError):
        figures.random_jitter(None, points, FILTER, 100e-12)


def test_count_edge_codes_widen_the_extremes():
    plain = point(100e-6)
    edged = dict(point(100e-6), edge_codes=[31, 32, 33], edge_icps=[95e-6, 100e-6, 105e-6],
                 edge_deliveries=[1.0, 1.0, 1.0])
    nominal = figures.loop_figures([plain], FILTER, 0.5e-15)
    result = figures.loop_figures([edged], FILTER, 0.5e-15)
    assert result["bw_min_mhz"] < nominal["bw_min_mhz"]
    assert result["bw_max_mhz"] > nominal["bw_max_mhz"]
    assert edged["fc_low"] < edged["fc"] < edged["fc_high"]


def test_chosen_figure_from_the_better_centred_band():
    kept = dict(point(100e-6, centring=0.4), band=8)
    other = dict(point(160e-6, centring=0.1), band=9)
    result = figures.loop_figures([other, kept], FILTER, 0.5e-15)
    assert result["bw_chosen_max_mhz"] == pytest.approx(kept["fc"] / 1e6)
    assert result["bw_max_mhz"] == pytest.approx(other["fc"] / 1e6)
