import numpy as np
import pytest

from model import crossings, ring, trim
from model.spice import SimulationError


def printout(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


# CORNERS

@pytest.mark.parametrize("name, model, temp, vdd, passives", [
    ("ss_cold", "7nm_SS.pm", "-40", "0.665", "1.2"),
    ("ff_hot_low", "7nm_FF.pm", "125", "0.665", "0.8"),
    ("ss_passives_low", "7nm_SS.pm", "125", "0.665", "0.8"),
    ("ff_passives_high", "7nm_FF.pm", "-40", "0.735", "1.2"),
    ("tt", "7nm_TT.pm", "27", "0.7", "1.0"),
])
def test_crossing_header(tmp_path, name, model, temp, vdd, passives):
    lines = crossings.corner(name, tmp_path).header_text().splitlines()
    assert lines[0] == f"* {name}"
    assert lines[1].endswith(f"/asap7/models/ngspice/{model}")
    assert f".temp {temp}" in lines
    assert f".param vdd={vdd}" in lines
    assert f".param rscale={passives}" in lines
    assert f".param cscale={passives}" in lines
    assert ".param wire=2.0" in lines
    assert ".param vt_sigma_fin=0.03" in lines


def test_unknown_crossing(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        crossings.corner("nokit", tmp_path)


def test_netlist_holds_leaf_blocks_only(tmp_path):
    text = crossings.corner("ss_cold", tmp_path).write().netlist.read_text()
    for block in ("pfd", "pump", "preset", "bias", "vco_cell", "vco_cell_half", "div2", "div_tspc", "cml2cmos"):
        assert f".subckt {block} " in text
    for level in ("vco", "divider", "pll"):
        assert f".subckt {level} " not in text


# PRINTED RECORDS

def test_records_keep_failed_runs():
    log = "noise\nband=0 vtune=0.15 ratio=2.0\nband=7 vtune=0.55 failed\n"
    assert crossings.records(log, "band") == [{"band": "0", "vtune": "0.15", "ratio": "2.0"},
                                              {"band": "7", "vtune": "0.55", "failed": True}]


def test_records_garbled_or_absent():
    with pytest.raises(SimulationError, match="cannot read"):
        crossings.records("band=0 ratio= 2\n", "band")
    with pytest.raises(SimulationError, match="no line"):
        crossings.records("ratio=2\n", "band")


# DETECTOR

PFD = {"net_ps_lag50": 53.9, "net_ps_advance50": -48.6, "net_ps_lag5": 8.1, "reset_width_ps": 87.7,
       "up_rise_10_90_ps": 11.1}


def test_detector_passes():
    verdict = crossings.judge_pfd(printout(PFD))
    assert verdict.passed
    assert "reset 88 ps" in verdict.summary


@pytest.mark.parametrize("change, message", [
    ({"net_ps_lag50": -53.9}, "net -53.9 ps for a 50 ps lag"),
    ({"net_ps_advance50": -97.2}, "net -97.2 ps for a 50 ps lead"),
    ({"net_ps_lag5": 0.0}, "net 0.0 ps for a 5 ps lag"),
    ({"up_rise_10_90_ps": 30.0}, "reset overlap 87.7 ps"),
])
def test_detector_fails(change, message):
    verdict = crossings.judge_pfd(printout({**PFD, **change}))
    assert verdict.failures and message in verdict.failures[0]


def test_detector_missing_figure():
    with pytest.raises(SimulationError, match="reset_width_ps"):
        crossings.judge_pfd(printout({key: value for key, value in PFD.items() if key != "reset_width_ps"}))


# PUMP

def pump(**changes):
    values = {}
    for code in crossings.PUMP_CODES:
        values[f"up_dev_pct_code{code}"] = 1.5
        values[f"dn_dev_pct_code{code}"] = 2.0
        values[f"mismatch_pct_code{code}"] = 1.2
    values["up_mid_ua_code32"] = 100.6
    return printout({**values, **changes})


def test_pump_passes():
    verdict = crossings.judge_pump(pump(), pump(), 1.0)
    assert verdict.passed
    assert "100.6 uA" in verdict.summary and "2.0%" in verdict.summary


def test_icp_r1_scale():
    typical = crossings.corner("tt", "unused")
    assert crossings.icp_r1_scale(crossings.corner("ss_cold", "unused"), typical) == pytest.approx(1.2632, rel=1e-4)
    assert crossings.icp_r1_scale(crossings.corner("ff_hot_low", "unused"), typical) == pytest.approx(0.8421, rel=1e-4)


@pytest.mark.parametrize("current, scale, message", [
    (62.6, 1.2632, "Icp R1 / vdd -21.4% against typical"),
    (125.8, 1.0, "Icp R1 / vdd +25.0% against typical"),
    (100.6, 0.5, "Icp R1 / vdd -50.0% against typical"),
])
def test_pump_icp_r1_against_typical(current, scale, message):
    verdict = crossings.judge_pump(pump(up_mid_ua_code32=current), pump(), scale)
    assert verdict.failures == [message]


@pytest.mark.parametrize("changes, worst", [
    ({"up_dev_pct_code63": 6.0, "dn_dev_pct_code0": 5.5}, "up at code 63 6.0%"),
    ({"up_dev_pct_code63": 5.5, "dn_dev_pct_code0": 6.0}, "dn at code 0 6.0%"),
])
def test_pump_names_the_worst_deviation(changes, worst):
    assert crossings.judge_pump(pump(**changes), pump(), 1.0).failures == [f"{worst} off mid-window"]


def test_pump_codes_span_the_eight_bit_trim():
    assert min(crossings.PUMP_CODES) == 0
    assert max(crossings.PUMP_CODES) == trim.ICP_CODES - 1


def test_pump_top_code_is_judged():
    verdict = crossings.judge_pump(pump(dn_dev_pct_code255=5.2), pump(), 1.0)
    assert verdict.failures == ["dn at code 255 5.2% off mid-window"]


def test_pump_seven_bit_log_fails():
    seven_bit = "\n".join(line for line in pump().splitlines() if not line.split(" =")[0].endswith(("code128", "code255")))
    with pytest.raises(SimulationError, match="code128"):
        crossings.judge_pump(seven_bit, pump(), 1.0)


@pytest.mark.parametrize("changes, worst", [
    ({"mismatch_pct_code0": -6.5, "mismatch_pct_code32": 5.5}, "-6.5% at code 0"),
    ({"mismatch_pct_code0": 5.5, "mismatch_pct_code32": -6.5}, "-6.5% at code 32"),
])
def test_pump_mismatch_keeps_its_sign(changes, worst):
    assert crossings.judge_pump(pump(**changes), pump(), 1.0).failures == [f"up against down {worst}"]


# PRESET

def preset(vdd, **changes):
    values = {"tap_low_v": 2 / 7 * vdd, "tap_centre_v": vdd / 2, "tap_high_v": 5 / 7 * vdd,
              "held_low_error_mv": 0.0, "held_centre_error_mv": 0.0, "held_high_error_mv": 0.0,
              "settle_ns": 30.2}
    return printout({**values, **changes})


@pytest.mark.parametrize("vdd", [0.665, 0.735])
def test_preset_taps_follow_vdd(vdd):
    assert crossings.judge_preset(preset(vdd), vdd).passed


@pytest.mark.parametrize("changes, message", [
    ({"tap_low_v": 0.5, "tap_high_v": 0.2}, "low tap 0.500 V against 0.200 V"),
    ({"held_centre_error_mv": -3.0}, "centre tap held -3.00 mV off"),
    ({"settle_ns": 100.0}, "settles in 100.0 ns"),
    ({"settle_ns": -1.0}, "settles in -1.0 ns"),
])
def test_preset_fails(changes, message):
    assert message in crossings.judge_preset(preset(0.7, **changes), 0.7).failures[0]


# BIAS

TYPICAL = {"supply_ua": 462.0, "nbias_ua_per_fin": 10.2, "pbias_ua_per_fin": 9.9, "start_ns": 95.0,
           "off_supply_ua": 0.04, "off_nbias_v": 4e-6, "off_pbias_drop_v": 1e-5, "off_pload_drop_v": 0.0024,
           "on_nbias_v": 0.485, "restart_nbias_v": 0.485}


def bias(**factors):
    return printout({**TYPICAL, **{name: TYPICAL[name] * factor for name, factor in factors.items()}})


def test_bias_passes_within_the_factor():
    verdict = crossings.judge_bias(bias(supply_ua=1.9, pbias_ua_per_fin=0.6), printout(TYPICAL))
    assert verdict.passed
    assert "1.90 times typical" in verdict.summary and "0.04 uA disabled" in verdict.summary


@pytest.mark.parametrize("factors, message", [
    ({"supply_ua": 2.2, "nbias_ua_per_fin": 0.3}, "nbias_ua_per_fin 0.30 times typical"),
    ({"supply_ua": 0.3, "nbias_ua_per_fin": 2.2}, "supply_ua 0.30 times typical"),
    ({"pbias_ua_per_fin": 2.1}, "pbias_ua_per_fin 2.10 times typical"),
    ({"start_ns": 3.0}, "starts in 285 ns"),
    ({"restart_nbias_v": 0.5}, "nbias -50.0% after the restart"),
    ({"off_pload_drop_v": 25.0}, "off_pload_drop_v 60 mV"),
    ({"off_nbias_v": 15000.0}, "off_nbias_v 60 mV"),
])
def test_bias_fails(factors, message):
    assert crossings.judge_bias(bias(**factors), printout(TYPICAL)).failures == [message]


def test_bias_current_reversed():
    with pytest.raises(ValueError, match="sign"):
        crossings.judge_bias(bias(supply_ua=-1.0), printout(TYPICAL))


# DIVIDERS AND CONVERTER

def div2(ratios):
    lines = []
    for index, ratio in enumerate(ratios):
        case = f"band={index} vtune=0.15"
        lines.append(f"{case} failed" if ratio is None else f"{case} f_in_ghz={4.0 * ratio / 2} f_out_ghz=2.0 "
                                                            f"ratio={ratio}")
        lines.append(f"{case} swing_v=0.43 common_v=0.5")
    return "\n".join(lines) + "\n"


def test_divide_by_two_passes():
    verdict = crossings.judge_div2(div2([2.0] * crossings.DIV2_RUNS))
    assert verdict.passed and "4.00 to 4.00 GHz" in verdict.summary


@pytest.mark.parametrize("ratio", [1.0, 4.0, 1.97])
def test_divide_by_two_wrong_ratio(ratio):
    verdict = crossings.judge_div2(div2([2.0] * (crossings.DIV2_RUNS - 1) + [ratio]))
    assert verdict.failures == [f"ratio {ratio:.3f} at {2.0 * ratio:.2f} GHz"]


def test_divide_by_two_stopped_or_short():
    verdict = crossings.judge_div2(div2([None] + [2.0] * (crossings.DIV2_RUNS - 1)))
    assert verdict.failures == ["band=0 vtune=0.15 failed"]
    with pytest.raises(SimulationError, match="5 of 6"):
        crossings.judge_div2(div2([2.0] * 5))


def tspc(wrong=None):
    lines = []
    for frequency in (2.0, 2.25, 2.5, 3.6, 4.0):
        for code in range(4):
            expected = (8, 9, 10, 10)[code]
            ratio = wrong if (frequency, code) == (3.6, 1) and wrong else expected
            lines.append(f"f_ghz={frequency} code={code} expected={expected} ratio={ratio} duty_pct=50")
    return "\n".join(lines) + "\n"


def test_tspc_passes():
    verdict = crossings.judge_tspc(tspc())
    assert verdict.passed and "2.00 to 4.00 GHz" in verdict.summary


@pytest.mark.parametrize("wrong", [8.0, 10.0, 4.5])
def test_tspc_wrong_ratio(wrong):
    assert crossings.judge_tspc(tspc(wrong)).failures == [f"f_ghz=3.6 code=1 divides by {wrong:.2f}, not 9"]


def converter(duties):
    return "".join(f"band=7 vtune=0.15 f_ghz=4.5 duty_pct={duty} rise_ps=11\n" for duty in duties)


def test_converter_duty():
    assert crossings.judge_converter(converter([50.2] * 5)).passed
    assert crossings.judge_converter(converter([50.2] * 4 + [41.4])).failures == ["duty 41.4% at 4.50 GHz"]
    assert crossings.judge_converter(converter([58.0] + [50.2] * 4)).failures == ["duty 58.0% at 4.50 GHz"]


# RING

def test_slow_ring_needs_the_longer_read(tmp_path):
    # 1.6 GHz leaves one rising edge in the first 1 ns read and three in 2 ns
    stop = ring.step_windows(3, dwell=crossings.RING_DWELL_S)[-1][1] + 0.05e-9
    time = np.arange(0, stop, 1e-12)
    phases = [0.35 + 0.35 * np.sin(2 * np.pi * 1.6e9 * time - quarter * np.pi / 2) for quarter in range(4)]
    swing = 0.6 + 0.1 * np.sin(2 * np.pi * 1.6e9 * time)
    table = np.column_stack([time, *phases, swing])
    rows = [" ".join(f"{value:.6e}" for value in row) for row in table]
    header = "time v(clk0) v(clk90) v(clk180) v(clk270) v(xvco.ring2p)"
    (tmp_path / "ring.txt").write_text(header + "\n" + "\n".join(rows) + "\n")
    frequencies, swings, _ = ring.read_steps(tmp_path, 0.7, 3, crossings.RING_DWELL_S)
    assert frequencies == pytest.approx(1.6e9, rel=1e-3)
    assert swings == pytest.approx(0.2, rel=1e-3)
    with pytest.raises(ValueError, match="1 edge"):
        ring.read_steps(tmp_path, 0.7, 3)


def slow_ring(vdd, tstops):
    """A stand-in for run_many whose ring runs at 1.5 GHz + 0.25 GHz a band at mid-window,
    falling 1 GHz/V with vtune, and writes each run's ring.txt from its stimulus."""

    def run_many(jobs, workers):
        for folder, _, settings in jobs:
            stop = float(settings["tstop"])
            tstops.append(stop)
            words = (folder / "stimulus.spice").read_text().split("pwl(")[1].rstrip(")\n").split()
            times, drops = np.array(words[0::2], dtype=float), np.array(words[1::2], dtype=float)
            time = np.arange(0, stop, 1e-12)
            vtune = vdd - np.interp(time, times, drops)
            frequency = 1.5e9 + 0.25e9 * int(settings["band"]) - 1.0e9 * (vtune - vdd / 2)
            phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
            columns = [vdd / 2 + 0.3 * np.sin(phase - quarter * np.pi / 2) for quarter in range(4)]
            table = np.column_stack([time, *columns, 0.6 + 0.1 * np.sin(phase)])
            rows = "\n".join(" ".join(f"{value:.6e}" for value in row) for row in table)
            (folder / "ring.txt").write_text("time v(clk0) v(clk90) v(clk180) v(clk270) v(xvco.ring2p)\n" + rows)

    return run_many


def test_lock_point_reads_a_slow_ring_over_the_longer_dwell(tmp_path, monkeypatch):
    # Band 0 runs at 1.28 GHz at the window's high end, one edge or two in a 1 ns read
    corner = crossings.corner("ff_passives_high", tmp_path).write()
    tstops = []
    monkeypatch.setattr(ring, "run_many", slow_ring(corner.vdd, tstops))
    band, vtune, taps = ring.search_lock_point(corner, 1.9e9, workers=1, dwell=crossings.RING_DWELL_S)
    assert band == 2
    assert vtune == pytest.approx(corner.vdd / 2 + 0.1, abs=2e-3)
    assert taps[ring.WINDOW_MARGIN] == pytest.approx(2.2175e9, rel=2e-3)
    assert tstops[0] == pytest.approx(ring.stop_time(1, crossings.RING_DWELL_S))
    assert max(tstops) == pytest.approx(ring.stop_time(5, crossings.RING_DWELL_S))

    tstops.clear()
    with pytest.raises(ValueError, match="1 edge"):
        ring.search_lock_point(corner, 1.9e9, workers=1)
    assert tstops[0] == pytest.approx(ring.stop_time(1))


VDD = 0.7
POINTS = crossings.ring_points(VDD)


def ring_runs(gain=-1.5e9, swing=0.2, odd_band=None, odd_gain=None):
    runs = {}
    for number, band in enumerate(crossings.RING_BANDS):
        slope = odd_gain if band == odd_band else gain
        frequencies = 3.5e9 + 0.5e9 * number + slope * (np.array(POINTS) - POINTS[0])
        runs[band] = (frequencies, np.full(len(POINTS), swing))
    return runs


def lock(band, target, depth=0.4):
    """A band whose range puts target at the given depth from its upper end."""
    top = target + depth * 0.6e9
    return band, 0.35, {point: top - 0.6e9 * index / 4 for index, point in enumerate((0.15, 0.2, 0.35, 0.5, 0.55))}


LOCKS = {4.0e9: lock(5, 4.0e9), 5.0e9: lock(9, 5.0e9)}


def test_ring_passes():
    verdict = crossings.judge_ring(ring_runs(), LOCKS, VDD)
    assert verdict.passed
    assert "-1.50 to -1.50 GHz/V" in verdict.summary
    assert "4.0 GHz in band 5 at 0.350 V" in verdict.summary


@pytest.mark.parametrize("band", [0, 15])
def test_ring_positive_gain_named_by_band(band):
    verdict = crossings.judge_ring(ring_runs(odd_band=band, odd_gain=0.5e9), LOCKS, VDD)
    assert verdict.failures == [f"gain +0.500 GHz/V in band {band}"]


def test_ring_gain_too_small():
    verdict = crossings.judge_ring(ring_runs(odd_band=8, odd_gain=-0.005e9), LOCKS, VDD)
    assert verdict.failures == ["gain -0.005 GHz/V in band 8"]


@pytest.mark.parametrize("swing", [0.1, 0.4])
def test_ring_swing(swing):
    runs = ring_runs()
    runs[8][1][1] = swing
    verdict = crossings.judge_ring(runs, LOCKS, VDD)
    assert verdict.failures == [f"swing {swing * 1e3:.0f} mV in band 8 at 0.350 V"]


def test_ring_target_not_held():
    locks = {4.0e9: "no band holds 4.000 GHz at ss_cold", 5.0e9: lock(9, 5.0e9, depth=0.05)}
    verdict = crossings.judge_ring(ring_runs(), locks, VDD)
    assert verdict.failures == ["no band holds 4.000 GHz at ss_cold", "5.0 GHz 5% inside band 9 at 0.350 V"]
