import json
from types import SimpleNamespace

import numpy as np
import pytest

from model import fits, ring, trim
from model.spice import SimulationError

VDD = 0.7
VTUNES = ring.window_points(VDD)


def synthetic(band, vtunes=VTUNES):
    """A falling curve, 3.3 GHz at the centre tap in band 0, 5% a band."""
    return 3.3e9 * 1.05**band * (1 - 0.6 * (np.asarray(vtunes) - VDD / 2))


class Counter:
    def __init__(self):
        self.calls = []

    def __call__(self, bands):
        self.calls += list(bands)
        return {band: synthetic(band) for band in bands}


def rings(runner):
    return fits.RingCurves(SimpleNamespace(vdd=VDD), runner)


def search_by_hand(target):
    band = 0
    for bit in (8, 4, 2, 1):
        if synthetic(band + bit)[3] <= target:
            band += bit
    return band


# BAND SEARCH

@pytest.mark.parametrize("target", [4.0e9, 4.5e9, 5.0e9])
def test_search_matches_the_logic_steps(target):
    assert rings(Counter()).search([target])[target] == search_by_hand(target)


def test_search_shares_runs_and_runs_each_band_once():
    counter = Counter()
    targets = [4.0e9, 4.5e9, 5.0e9]
    holders = rings(counter).holders(targets)
    assert len(counter.calls) == len(set(counter.calls))
    for target in targets:
        expected = [band for band in range(16) if synthetic(band)[5] <= target <= synthetic(band)[1]]
        assert holders[target] == expected
        assert len(expected) >= 2


def test_search_plan_asks_for_the_next_trial():
    assert fits.search_plan({}, [4.5e9]) == {4.5e9: 8}
    assert fits.search_plan({8: 5.0e9}, [4.5e9]) == {4.5e9: 4}
    assert fits.search_plan({8: 4.0e9}, [4.5e9]) == {4.5e9: 12}


# BAND TABLE

def test_unmeasured_bands_interpolate_in_log_frequency():
    curves = {2: np.full(7, 4e9), 6: np.full(7, 9e9)}
    table = fits.all_bands(curves)
    assert table[4] == pytest.approx(np.full(7, 6e9))
    assert table[2] == pytest.approx(curves[2])
    assert table[8] == pytest.approx(np.full(7, 9e9 * 1.5))  # beyond the top, same ratio a band
    assert table[0] == pytest.approx(np.full(7, 4e9 / 1.5))
    assert table.shape == (16, 7)


def test_one_band_cannot_fill_the_table():
    with pytest.raises(ValueError):
        fits.all_bands({3: np.full(7, 4e9)})


# CURVES

def test_lock_point_and_gain_on_a_straight_curve():
    frequency = 5e9 - 2e9 * (np.array(VTUNES) - 0.15)
    assert fits.lock_vtune(VTUNES, frequency, 4.6e9) == pytest.approx(0.35, abs=1e-6)
    assert fits.gain_at(VTUNES, frequency, 0.3) == pytest.approx(-2e9, rel=1e-6)


@pytest.mark.parametrize("frequency, target", [
    (5e9 - 2e9 * (np.array(VTUNES) - 0.15), 6e9),
    (4e9 + 2e9 * (np.array(VTUNES) - 0.15), 4.5e9),
])
def test_lock_point_outside_or_on_a_rising_curve_fails(frequency, target):
    with pytest.raises(ValueError):
        fits.lock_vtune(VTUNES, frequency, target)


def test_tap_count():
    assert fits.tap_count(4.5e9) == 2304
    assert fits.tap_count(4.5e9 - 1e5) == 2303
    assert fits.tap_count(4.5e9, trim.SEARCH_CYCLES) == 144


def test_trimmed_code_takes_the_far_tap_from_its_short_count():
    frequency = synthetic(7)
    at_taps = [np.interp(tap, VTUNES, frequency) for tap in (VTUNES[1], VTUNES[3], VTUNES[5])]
    long_counts = [fits.tap_count(value) for value in at_taps]
    short_counts = [fits.tap_count(value, trim.SEARCH_CYCLES) for value in at_taps]
    assert long_counts[0] > long_counts[1] > long_counts[2]
    # the centre sits over the target, so the high tap is the near one and the low tap the far
    assert long_counts[1] > trim.target_count(18)
    counts = (short_counts[0] * trim.FAR_SCALE, long_counts[1], long_counts[2])
    expected = trim.icp_code(18, trim.lock_slope(*counts, 18))
    assert fits.trimmed_code(VTUNES, frequency, 18) == expected
    assert expected != trim.icp_code(18, trim.lock_slope(*long_counts, 18))


def test_brackets():
    assert fits.brackets(synthetic(7), synthetic(7)[3])
    assert not fits.brackets(synthetic(7), synthetic(7)[0])


# PUMP

def write_curve(path, header="v-sweep current", rows=((0.15, 1e-4), (0.35, 1.01e-4), (0.55, 1.02e-4))):
    path.write_text(header + "\n" + "\n".join(f" {v:.6e} {i:.6e}" for v, i in rows) + "\n")
    return path


def test_pump_curve_reads(tmp_path):
    vctrl, current = fits.read_pump_curve(write_curve(tmp_path / "pump.txt"))
    assert vctrl == pytest.approx([0.15, 0.35, 0.55])
    assert current[1] == pytest.approx(1.01e-4)


def test_pump_curve_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimulationError):
        fits.read_pump_curve(tmp_path / "absent.txt")
    with pytest.raises(SimulationError):
        fits.read_pump_curve(write_curve(tmp_path / "a.txt", header="v-sweep other"))
    path = tmp_path / "b.txt"
    path.write_text("v-sweep current\n 0.15 1e-4\n 0.35 abc\n")
    with pytest.raises(SimulationError):
        fits.read_pump_curve(path)


def pump_table(unit, codes=(0, 32, 63)):
    points = np.linspace(0.15, 0.55, 41)
    return {code: (points, np.full(41, (trim.ICP_FIXED_CODES + code) * unit), np.full(41, (trim.ICP_FIXED_CODES + code) * unit * 0.96)) for code in codes}


def test_unit_current_known_answer():
    assert fits.unit_current(pump_table(1.25e-6), VDD) == pytest.approx(1.25e-6 * 0.98, rel=1e-9)
    assert fits.unit_current(pump_table(2.5e-6), VDD) == pytest.approx(2.5e-6 * 0.98, rel=1e-9)


def test_pump_current_at_a_code():
    assert fits.pump_current(pump_table(1.25e-6), 32, 0.3) == pytest.approx((trim.ICP_FIXED_CODES + 32) * 1.25e-6 * 0.98)
    with pytest.raises(ValueError):
        fits.pump_current(pump_table(1.25e-6), 17, 0.3)


# BLOCKS

# The preset bench's reading of a made-up step at 101 ns: the last time that each node is
# 1 mV from the high tap between 100 and 299 ns, on a 10 ps grid.
def preset_log(tau, low, high, vctrl_end=0.0, zero_end=0.0, zero_tau=None, time_step=10e-12):
    time = np.arange(100e-9, 299e-9, time_step)
    lines = [f"tap_low_v = {low:.6e}", f"tap_centre_v = {(low + high) / 2:.6e}", f"tap_high_v = {high:.6e}"]
    for node, prefix, constant, end in (("vctrl", "held", tau, vctrl_end), ("zero", "zero", zero_tau or tau, zero_end)):
        final = high + end
        wave = np.where(time < 101e-9, low, final + (low - final) * np.exp(-(time - 101e-9) / constant))
        outside = np.flatnonzero(np.abs(wave - high) > 1e-3)
        index = outside[-1]
        error = np.abs(wave - high) - 1e-3
        crossing = time[index] + time_step * error[index] / (error[index] - error[index + 1])
        lines += [f"{prefix}_low_error_mv = 0", f"{prefix}_high_error_mv = {end * 1e3:.6e}",
                  f"settle_{node}_ns = {(crossing - 101e-9) * 1e9:.6e}"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("tau, low, high", [(20e-9, 0.2, 0.5), (5.6e-9, 0.19, 0.475), (2.1e-9, 0.21, 0.525)])
def test_preset_fit_recovers_a_known_exponential(tau, low, high):
    assert fits.preset_time_constant(preset_log(tau, low, high)) == pytest.approx(tau, rel=0.002)


def test_preset_fit_reads_the_final_level_against_the_high_tap():
    log = preset_log(20e-9, 0.2, 0.5, vctrl_end=-0.5e-3, zero_end=0.4e-3)
    assert fits.preset_time_constant(log) == pytest.approx(20e-9, rel=0.01)


def test_preset_fit_takes_the_later_node():
    assert fits.preset_time_constant(preset_log(3e-9, 0.2, 0.5, zero_tau=4e-9)) == pytest.approx(4e-9, rel=0.01)


def test_preset_fit_recovers_known_exponentials_at_each_corner():
    for tau, low, high in ((3.6e-9, 0.2, 0.5), (2.1e-9, 0.21, 0.525), (5.6e-9, 0.19, 0.475)):
        assert fits.preset_time_constant(preset_log(tau, low, high)) == pytest.approx(tau, rel=0.01)


@pytest.mark.parametrize("change", [
    ("settle_zero_ns = ", "settle_zero_ns = -1  # "),                  # meas found no crossing
    ("held_low_error_mv = 0", "held_low_error_mv = 299.5"),             # vctrl never left the band
    ("zero_high_error_mv = 0.000000e+00", "zero_high_error_mv = 1.5"),  # zero ends outside the band
    ("settle_vctrl_ns = ", "settle_vctrl = "),                          # a line missing
])
def test_preset_fit_fails_on_a_reading_that_is_no_settling(change):
    log = preset_log(20e-9, 0.2, 0.5).replace(*change)
    with pytest.raises(SimulationError):
        fits.preset_time_constant(log)


def test_divider_delay_from_edges(tmp_path):
    time = np.arange(0, 6e-9, 1e-12)
    clock = VDD * (np.sin(2 * np.pi * 2.25e9 * time) > 0)
    edges = np.arange(1 / 2.25e9, 6e-9, 9 / 2.25e9)  # every ninth rising clock edge
    output = np.zeros_like(time)
    for edge in edges:
        output[(time >= edge + 100e-12) & (time < edge + 100e-12 + 2e-9)] = VDD
    path = tmp_path / "divider.txt"
    rows = "\n".join(f"{t:.6e} {c:.6e} {o:.6e}" for t, c, o in zip(time + 1e-15, clock, output))
    path.write_text("time v(ck) v(out)\n" + rows + "\n")
    assert fits.divider_delay(path, VDD) == pytest.approx(100e-12, abs=1.5e-12)


def test_divider_delay_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        fits.divider_delay(tmp_path / "absent.txt", VDD)


def test_passive_scales(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".param vdd=0.7\n.param rscale=1.2\n.param cscale=0.8\n")
    assert fits.passive_scales(SimpleNamespace(header=header)) == (1.2, 0.8)
    header.write_text(".param vdd=0.7\n.param cscale=0.8\n")
    with pytest.raises(SimulationError):
        fits.passive_scales(SimpleNamespace(header=header))


# PLANT FILE

KEYS = {"corner", "temp_c", "vdd_v", "fref_hz", "taps_v", "window_v", "vtune_v", "f_hz", "icp_unit_a",
        "icp_fixed_codes", "pump_delivery", "filter", "pfd_reset_s", "wide_threshold_s", "divider_delay_s", "bias_settle_s",
        "pump_settle_s", "preset_tau_s", "source"}


def test_plant_keys_and_shape():
    from model.loopeq import Filter
    corner = SimpleNamespace(name="tt", temp=27.0, vdd=VDD)
    table = np.array([synthetic(band) for band in range(16)])
    blocks = {"pfd_reset_s": 88e-12, "divider_delay_s": 1e-10, "bias_settle_s": 1e-7, "preset_tau_s": 2e-8,
              "wide_threshold_s": 2.3e-10}
    document = fits.plant(corner, VTUNES, table, {5: None, 6: None}, 1.25e-6,
                          Filter(7e3, 9e-12, 0.2e-12, 3e3, 0.08e-12), blocks, {10: 0.9, 90: 0.96})
    assert set(document) == KEYS
    assert document["pump_delivery"] == pytest.approx(0.93)
    assert set(document["filter"]) == {"r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"}
    assert len(document["f_hz"]) == 16 and all(len(row) == 7 for row in document["f_hz"])
    assert document["taps_v"] == pytest.approx([0.2, 0.35, 0.5])
    assert document["window_v"] == pytest.approx([0.15, 0.55])
    assert "interpolated" in document["source"] and "bands 5, 6" in document["source"]
    assert document["wide_threshold_s"] == pytest.approx(2.3e-10)
    json.dumps(document)


def test_search_step_of_neighbouring_bands():
    curves = {band: synthetic(band) for band in (6, 7, 8)}
    step, band, tap = fits.search_step(VTUNES, curves)
    expected = trim.SEARCH_CYCLES * (synthetic(7) - synthetic(6))[5] / 2 / 250e6
    assert step == pytest.approx(expected)
    assert (band, tap) == (6, VTUNES[5])
    assert fits.step_resolved(step)


def test_search_step_within_the_count_edge_fails():
    close = {6: synthetic(6), 7: synthetic(6) * 1.003}
    step, _, _ = fits.search_step(VTUNES, close)
    assert not fits.step_resolved(step)
    with pytest.raises(ValueError):
        fits.search_step(VTUNES, {6: synthetic(6), 8: synthetic(8)})


# DELIVERED SHARE

@pytest.mark.parametrize("order", [1, -1])
def test_delivered_share_between_and_beyond_the_codes(order):
    delivery = dict(list({10: 0.90, 90: 0.98}.items())[::order])
    assert fits.delivered_share(delivery, 50) == pytest.approx(0.94)
    assert fits.delivered_share(delivery, 0) == pytest.approx(0.90)
    assert fits.delivered_share(delivery, 127) == pytest.approx(0.98)


def test_no_delivered_share_fails():
    with pytest.raises(SimulationError):
        fits.delivered_share({}, 32)


def test_delivery_ends_are_the_lowest_and_highest_codes():
    curves = {band: synthetic(band) for band in range(16)}
    holders = {ratio * fits.REFERENCE_HZ: [band for band in curves if fits.brackets(curves[band], ratio * fits.REFERENCE_HZ)]
               for ratio in fits.RATIOS}
    codes = [fits.trimmed_code(VTUNES, curves[band], ratio) for ratio in fits.RATIOS
             for band in holders[ratio * fits.REFERENCE_HZ]]
    ends = fits.delivery_ends(VTUNES, curves, holders)
    assert [code for code, _ in ends] == sorted({min(codes), max(codes)})
    with pytest.raises(SimulationError):
        fits.delivery_ends(VTUNES, curves, {target: [] for target in holders})
