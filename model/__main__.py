import argparse
import resource
import sys

from model import crossings, enable, figures, fits, measure, plant_cases, ring, trim
from model.bias_mismatch import bias_mismatch
from model.jitter import NOISE_NODES, standalone
from model.leakage import LIMIT_MV, pload_leakage, worst_shift
from model.loop import (CHECK_FLAGS, LAST_CYCLES, MAX_STEP_S as MAX_LOOP_STEP_S, RATIO, REFERENCE_HZ, TWO_RUN_CORNERS,
                        WHOLE_FINE_CORNERS, pulse_charge, run_loop, run_two, trimmed_code)
from model.agreement import recompute
from model.pulse import CORNERS, delivered_gain, gain_spread, pulse_gains, write_delivery
from model.spice import ROOT
from model.tuning_step import tuning_step
from model.quadrature import SHARE_PLACES, label, quadrature, settling, shares, write_spacings
from model.diagnose import BANDS, diagnose_band
from model.div_state import div_state_figures
from model.ring import DWELL_LIMIT_PCT, dwell_check, dwell_move_pct, supply_sensitivity
from model.temperature import temperature_drift
from model import technique
from model.vco import vco_figures
from model.spice import Corner, SimulationError
from model.supply import MAX_STEP_S, TARGETS_HZ, run_supply
from model.short_checks import check_pump_unit, check_spacing
from model import wide
from model.window import check_window


def loop_bench(whole=False, fine=False, two_run=False, max_step=MAX_LOOP_STEP_S):
    """The whole transistor loop, or the two-run form at the corners that take it in CI
    (or anywhere, for diagnosis)."""
    corner = Corner()
    if two_run or (corner.name in TWO_RUN_CORNERS and not whole):
        return two_run_bench(corner)
    whole_bench(corner, fine or corner.name in WHOLE_FINE_CORNERS, max_step)


def whole_bench(corner, fine, max_step):
    result = run_loop(corner, fine, max_step)
    print(f"note: every figure is from the whole transistor loop, {result['cycles']} cycles from the lock "
          f"voltage with a 200 ps reference lead, at a {max_step * 1e12:g} ps maximum step and the "
          f"{'fine' if fine else 'default'} charge tolerance")
    print("note: step_error_pct compares the model, with the ring's local gain, the run's start and the pump's "
          "measured pulse charge, with the run; step_error_typed_pct to step_error_pulse_pct add them in turn")
    print_loop(result)
    print_check(result)


def two_run_bench(corner):
    result = run_two(corner)
    print("note: phase_error_ps, freq_error_ppm, settle_cycles, spare_cycles and first_error_ps "
          "are from the settling run with behavioural ring and dividers")
    print("note: step_error_pct compares the model with the settling run, with that run's ring slope, start "
          "and the pump's measured pulse charge; step_error_typed_pct to step_error_pulse_pct add them in turn")
    print(f"note: count, phase errors, correction, the pump's response and power_mw are from "
          f"{result['transistor_cycles']} cycles of the whole transistor loop")
    print_loop(result)
    print(f"divider_delay_ps = {result['divider_delay_ps']:.2f}")
    print_check(result)


def print_check(result):
    """The transistor check's figures and the bench's CPU; fails on a failed check."""
    for key in ("transistor_cycles", "divider_periods", "count_ok", "errors_ok", "correction_sign",
                "correction_sign_ok", "pump_ok"):
        print(f"{key} = {result[key]}")
    for key in ("check_first_error_ps", "check_last_error_ps", "check_largest_error_ps"):
        print(f"{key} = {result[key]:.2f}")
    for key in ("pump_gain_ratio", "pump_offset_fc"):
        print(f"{key} = {result[key]:.4f}")
    for key in ("pulse_gain_lead_20ps", "pulse_gain_lag_20ps", "pulse_gain_lead_200ps",
                "pulse_gain_lag_200ps", "start_frequency_ppm", "start_vctrl_mv", "step_error_typed_pct",
                "step_error_slope_pct", "step_error_start_pct", "step_error_pulse_pct"):
        print(f"{key} = {result[key]:.4g}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    failed = [flag for flag in CHECK_FLAGS if not result[flag]]
    if failed:
        raise SimulationError(f"the transistor check failed {', '.join(failed)}")


def print_loop(result):
    print(f"band = {result['band']}")
    print(f"icp_code = {result['icp_code']}")
    print(f"vlock_v = {result['vlock_v']:.4f}")
    print(f"first_error_ps = {result['first_error_ps']:.2f}")
    print(f"cycles = {result['cycles']}")
    settled = result["settle_cycles"]
    print(f"settle_cycles = {result['cycles'] if settled is None else settled}")
    print(f"spare_cycles = {result['cycles'] - LAST_CYCLES - (result['cycles'] if settled is None else settled)}")
    for key in ("phase_error_ps", "freq_error_ppm", "power_mw"):
        print(f"{key} = {result[key]:.4g}")
    model_settled = result["model_settle_cycles"]
    print(f"model_settle_cycles = {result['cycles'] if model_settled is None else model_settled}")
    for key in ("model_kvco_ghz_per_v", "model_icp_ua", "model_bw_mhz", "model_pm_deg", "step_error_pct"):
        print(f"{key} = {result[key]:.4g}")


def figures_bench():
    corner = Corner()
    fit = fits.fit_corner(corner)
    points = figures.operating_points(fit["vtunes"], fit["curves"], fit["holders"], fit["pumps"], fit["delivery"])
    result = figures.loop_figures(points, fit["filter"], fit["net_charge_c"])
    print(f"note: figures from the z-domain model fitted to schematic block benches at {corner.name}")
    print(f"icp_unit_ua = {fit['plant']['icp_unit_a'] * 1e6:.4f}")
    print_operating_points(fit, points, result)
    print(f"plant_pump_delivery = {fit['plant']['pump_delivery']:.4f}")

    failures = []
    step, band, tap = fits.search_step(fit["vtunes"], fit["curves"])
    print(f"search_step_edges = {step:.2f}")
    print(f"search_step_band = {band}")
    print(f"search_step_tap_v = {tap:.3f}")
    if not fits.step_resolved(step):
        failures.append(f"bands {band} and {band + 1} are {step:.2f} edges apart at {tap:.3f} V in a "
                        f"{trim.SEARCH_CYCLES}-cycle count, within the count's edge at both counts")

    # Jitter and cold start come from modules of their own; each fails loudly if absent.
    plant_path = corner.folder / "plant.json"
    for keys, figure in ((("rj_ps",), lambda: {"rj_ps": print_jitter(corner, points, fit)}),
                         (("lock_time_us", "settle_time_us"), lambda: figures.cold_start(plant_path))):
        try:
            values = figure()
            for key in keys:
                print(f"{key} = {values[key]:.4g}", flush=True)
        except (SimulationError, ValueError, KeyError) as failure:
            failures.append(f"{' and '.join(keys)}: {failure}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    if failures:
        raise SimulationError("; ".join(failures))


def print_operating_points(fit, points, result):
    """Each band and ratio that holds a target, the codes that the trim gives there and the
    loop figures over them."""
    print(f"measured_bands = {len(fit['curves'])}")
    print("note: every loop takes the pump's delivered charge per second of phase error, its DC current "
          "times the delivered share measured with vctrl free at the lowest and highest trimmed codes")
    for code, share in sorted(fit["delivery"].items()):
        print(f"delivery_code{code} = {share:.4f}")
    for point in points:
        label = f"n{point['ratio']}_b{point['band']}"
        print(f"vlock_{label}_v = {point['vtune']:.4f}")
        print(f"kvco_{label}_ghz_per_v = {point['kvco'] / 1e9:.4f}")
        print(f"code_{label} = {point['code']}")
        print(f"delivery_{label} = {point['delivery']:.4f}")
        print(f"icp_delivered_{label}_ua = {point['icp'] * point['delivery'] * 1e6:.3f}")
        print(f"code_{label}_edge_low = {min(point['edge_codes'])}")
        print(f"code_{label}_edge_high = {max(point['edge_codes'])}")
        bottom, top = zip(*(trim.code_headroom(code) for code in point["edge_codes"]))
        print(f"headroom_{label}_bottom_pct = {min(bottom) * 100:.1f}")
        print(f"headroom_{label}_top_pct = {min(top) * 100:.1f}")
        print(f"bw_{label}_mhz = {point['fc'] / 1e6:.3f}")
        print(f"bw_{label}_edge_low_mhz = {point['fc_low'] / 1e6:.3f}")
        print(f"bw_{label}_edge_high_mhz = {point['fc_high'] / 1e6:.3f}")
        print(f"pm_{label}_deg = {point['pm']:.2f}")
        if "spur" in point:
            print(f"spur_{label}_dbc = {point['spur']:.2f}")
    print("note: bw_min_mhz, bw_max_mhz and pm_min_deg take every code that each count "
          f"{trim.COUNT_EDGE} edge either way gives; bw_chosen_* are the bands that the search keeps")
    for ratio, point in sorted(figures.centred(points).items()):
        print(f"chosen_n{ratio}_band = {point['band']}")
    codes = [point["code"] for point in points]
    print(f"code_lowest = {min(codes)}")
    print(f"code_highest = {max(codes)}")
    print(f"code_edge_lowest = {min(min(point['edge_codes']) for point in points)}")
    print(f"code_edge_highest = {max(max(point['edge_codes']) for point in points)}")
    edge_codes = sorted({code for point in points for code in point["edge_codes"]})
    print(f"headroom_bottom_pct = {min(trim.code_headroom(code)[0] for code in edge_codes) * 100:.1f}")
    print(f"headroom_top_pct = {min(trim.code_headroom(code)[1] for code in edge_codes) * 100:.1f}")
    print(f"lowest_code_step_pct = {trim.lowest_code_step(edge_codes[0]) * 100:.2f}")
    print(f"code_headroom_ok = {int(all(trim.headroom_ok(code) for code in edge_codes))}")
    for key, value in result.items():
        print(f"{key} = {value:.4g}", flush=True)


def bandwidth_bench():
    corner = Corner()
    fit = fits.fit_loop(corner)
    points = figures.operating_points(fit["vtunes"], fit["curves"], fit["holders"], fit["pumps"], fit["delivery"])
    print(f"note: bandwidth and margin from the z-domain model fitted to schematic block benches at {corner.name}, "
          f"{corner.vdd:g} V and {corner.temp:g} C")
    print_operating_points(fit, points, figures.loop_figures(points, fit["filter"]))
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def print_jitter(corner, points, fit):
    results = figures.random_jitter(corner, points, fit["filter"], fit["pfd_reset_s"])
    values = figures.jitter_figures(results)
    print("note: random jitter is an estimate from the schematic by .noise and the ring's impulse "
          "sensitivity, as ngspice has no periodic noise analysis")
    print("note: random jitter leaves out the detector's, divider's and output converters' own noise, "
          "which no bench at the corner measures")
    print(f"note: rj_ring_ps to rj_r3_ps are the sources at N = {values['rj_worst_ratio']}, the worst ratio; "
          "pload, nswing and R3 go through the loop from a control input of the ring")
    measured = results[figures.MEASURED_RATIO]
    print(f"pump_on_time_ps = {measured['pump_on_time_s'] * 1e12:.2f}")
    for node, gain in measured["bias_gain_hz_per_v"].items():
        print(f"gain_{node}_ghz_per_v = {gain / 1e9:.3f}")
        print(f"noise_{node}_nv_1mhz = {measured['bias_nv_1mhz'][node]:.2f}")
    print(f"rj_worst_ratio = {values['rj_worst_ratio']}")
    for key, value in values.items():
        if key not in ("rj_ps", "rj_worst_ratio"):
            print(f"{key} = {value:.4g}")
    path = figures.phase_noise_plot(corner, results)
    print(f"note: phase noise by source at N = {figures.MEASURED_RATIO} in {path.name}")
    return values["rj_ps"]


def vco_bench():
    for key, value in vco_figures(Corner()).items():
        print(f"{key} = {value:.4g}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def dwell_bench():
    corner = Corner()
    vtunes, short, long = dwell_check(corner)
    for band in sorted(short):
        for vtune, first, second in zip(vtunes, short[band], long[band]):
            print(f"b{band}_{vtune:.3f}v_ghz = {first / 1e9:.5f}")
            print(f"b{band}_{vtune:.3f}v_double_ghz = {second / 1e9:.5f}")
    move, band, index = dwell_move_pct(short, long)
    print(f"dwell_ns = {(ring.SETTLE_S + ring.READ_S) * 1e9:.2f}")
    print(f"dwell_move_pct = {move:.4f}")
    print(f"dwell_move_band = {band}")
    print(f"dwell_move_vtune_v = {vtunes[index]:.3f}")
    print(f"dwell_ok = {int(move <= DWELL_LIMIT_PCT)}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    if move > DWELL_LIMIT_PCT:
        raise SimulationError(f"a read at twice the dwell moves band {band} by {move:.4f}%")


def supply_dc_bench():
    for key, value in supply_sensitivity(Corner()).items():
        print(f"{key} = {value:.4g}")


def temperature_bench():
    for key, value in temperature_drift(Corner()).items():
        print(f"{key} = {value:.4g}")



def plant_cases_job():
    try:
        for path in plant_cases.write_cases():
            print(f"wrote {path.relative_to(plant_cases.ROOT)}")
    except FileNotFoundError as failure:
        raise SimulationError(str(failure)) from None


def plant_temperature_bench():
    plant_cases.temperature_tuning(Corner())


def plant_blocks_bench():
    plant_cases.block_runs(Corner())


def crossings_bench(block=None, corners=None):
    rows = crossings.run_crossings([block] if block else None, corners)
    failures = sum(not verdict.passed for _, _, verdict, _ in rows)
    print(f"cpu_minutes = {sum(seconds for *_, seconds in rows) / 60:.1f}")
    print(f"failures = {failures}")
    if failures:
        raise SimulationError(f"{failures} of {len(rows)} rows failed")


def print_supply(results):
    for label in TARGETS_HZ:
        result = results[(label, MAX_STEP_S)]
        print(f"band_{label} = {result['band']}")
        print(f"vtune_{label}_v = {result['vtune_v']:.4f}")
        print(f"f_{label}_ghz = {result['f_ghz']:.4f}")
        for phase, value in result["phases_pp_ps"].items():
            print(f"sj_{label}_{phase}_pp_ps = {value:.3f}")
        print(f"sj_{label}_pp_ps = {result['sj_pp_ps']:.3f}")
        print(f"s_{label}_per_v = {result['s_per_v']:.4f}")
        print(f"vtune_drift_{label}_mv = {result['vtune_drift_mv']:.4f}")
        print(f"vdd_vtune_{label}_v = {result['vdd_vtune_v']:.4f}")

    _, jitter = measure.worst({label: results[(label, MAX_STEP_S)]["sj_pp_ps"] for label in TARGETS_HZ})
    drifts = {label: results[(label, MAX_STEP_S)]["vtune_drift_mv"] for label in TARGETS_HZ}
    largest, _ = measure.worst({label: abs(drift) for label, drift in drifts.items()})
    print(f"sj_pp_ps = {jitter:.3f}")
    print(f"vtune_drift_mv = {drifts[largest]:.4f}")


def supply_bench():
    print_supply(run_supply(Corner()))
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def supply_step_bench():
    half = MAX_STEP_S / 2
    results = run_supply(Corner(), (MAX_STEP_S, half))
    print_supply(results)
    changes = {}
    for label in TARGETS_HZ:
        full, fine = results[(label, MAX_STEP_S)]["sj_pp_ps"], results[(label, half)]["sj_pp_ps"]
        changes[label] = (full - fine) / fine * 100
        print(f"sj_{label}_half_step_pp_ps = {fine:.3f}")
        print(f"step_change_{label}_pct = {changes[label]:.2f}")
    largest, _ = measure.worst({label: abs(change) for label, change in changes.items()})
    print(f"step_change_pct = {changes[largest]:.2f}")


def quadrature_bench():
    corner = Corner()
    result, errors = quadrature(corner)
    write_spacings(corner.folder / "quadrature.csv", errors)
    for key, value in result.items():
        print(f"{key} = {value:.4g}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def quadrature_shares_bench():
    corner = Corner()
    print("note: one-sigma threshold offsets one device at a time, falling edges at the switches' turn-off "
          "level; each share counts the places that the sampled one stands for")
    print("note: left out: the bias and the swing control, common to every phase; the band drivers; "
          "the slices whose band bit is low")
    print("note: " + ", ".join(f"{instance} for {count}" for (_, instance), count, _ in SHARE_PLACES))
    rows = ["target_ghz,group,device,share_deg"]
    for target, (groups, devices, total, nominal, band, vtune) in shares(corner).items():
        name = label(target)
        print(f"band_{name} = {band}")
        print(f"vtune_{name}_v = {vtune:.4f}")
        print(f"nominal_{name}_error_deg = {max(abs(value) for value in nominal):.4f}")
        for group, share in sorted(groups.items(), key=lambda item: -item[1]):
            print(f"share_{name}_{group.replace(' ', '_')}_deg = {share:.4f}")
        print(f"sigma_{name}_deg = {total:.4f}")
        for (group, device), share in sorted(devices.items(), key=lambda item: -item[1])[:8]:
            print(f"largest_{name}_{group.replace(' ', '_')}_{device.lower()}_deg = {share:.4f}")
        rows += [f"{target / 1e9:g},{group},{device},{share:.5f}" for (group, device), share in devices.items()]
    (corner.folder / "shares.csv").write_text("\n".join(rows) + "\n")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    print("shares_ok = 1")


def quadrature_settling_bench():
    for key, value in settling(Corner()).items():
        print(f"{key} = {value:.4g}")


def jitter_bench():
    corner = Corner()
    result = standalone(corner)
    print("note: estimate from the schematic; random jitter and phase noise come from .noise and the "
          "ring's impulse sensitivity, as ngspice has no periodic noise analysis")
    print("note: estimate; the detector's, divider's and output converters' own noise is left out")
    print(f"band = {result['band']}")
    print(f"vtune_v = {result['vtune_v']:.4f}")
    print(f"kvco_ghz_per_v = {result['kvco_hz_per_v'] / 1e9:.4f}")
    print(f"crossover_mhz = {result['crossover_hz'] / 1e6:.2f}")
    print(f"ring_ghz = {result['ring_frequency_hz'] / 1e9:.4f}")
    print(f"isf_rms = {result['isf_rms']:.4f}")
    print(f"isf_dc = {result['isf_dc']:.4f}")
    for node in NOISE_NODES:
        print(f"qmax_{node}_fc = {result['qmax_fc'][node]:.3f}")
        print(f"flicker_corner_{node}_khz = {result['flicker_corner_hz'][node] / 1e3:.1f}")
    print(f"icp_ua = {result['icp_a'] * 1e6:.2f}")
    print(f"pump_on_time_ps = {result['pump_on_time_s'] * 1e12:.2f}")
    for node, gain in result["bias_gain_hz_per_v"].items():
        print(f"gain_{node}_ghz_per_v = {gain / 1e9:.3f}")
        print(f"noise_{node}_nv_1mhz = {result['bias_nv_1mhz'][node]:.2f}")
    print(f"bias_l_1mhz_dbc = {result['bias_l_1mhz_dbc']:.2f}")
    print(f"ring_l_1mhz_dbc = {result['ring_l_1mhz_dbc']:.2f}")
    print(f"ring_l_12p5mhz_dbc = {result['ring_l_12p5mhz_dbc']:.2f}")
    for name, value in result["rj_by_source_ps"].items():
        print(f"rj_{name.lower()}_ps = {value:.3f}")
    print(f"rj_ps = {result['rj_ps']:.3f}")


def pload_leakage_bench():
    resistor, rows = pload_leakage(Corner())
    print(f"filter_kohm = {resistor / 1e3:.1f}")
    for band, row in rows.items():
        print(f"band {band:2d}: pload {row['pload_v']:.4f} V, {row['leak_na']:8.3f} nA into the filtered side "
              f"({row['ring_na']:8.3f} nA from the ring), shift {row['shift_mv']:+.4f} mV")
    band, row = worst_shift(rows)
    print(f"worst_band = {band}")
    print(f"worst_leak_na = {row['leak_na']:.4f}")
    print(f"worst_shift_mv = {row['shift_mv']:.4f}")
    if abs(row["shift_mv"]) >= LIMIT_MV:
        raise SimulationError(f"band {band} moves pload {row['shift_mv']:+.3f} mV, over {LIMIT_MV} mV")
    print("shift_within_limit = 1")


def bias_mismatch_bench():
    result, failed = bias_mismatch(Corner())
    for key, value in result.items():
        print(f"{key} = {value:.5g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"failed_runs = {len(failed)}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    if failed:
        raise SimulationError("no frequency from " + ", ".join(failed))


def block_verdict(figures, verdict):
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    print(f"failures = {len(verdict.failures)}")
    print(f"verdict: {verdict.row()}")
    if not verdict.passed:
        raise SimulationError("; ".join(verdict.failures))


def pump_pulse_bench(vlock=None, code=None):
    corner = Corner()
    if vlock is None or code is None:
        _, vlock, curve = ring.lock_point(corner, RATIO * REFERENCE_HZ)
        code = trimmed_code(curve, corner.vdd)
    table = pulse_charge(corner, vlock, code)
    icp = fits.pump_current(fits.pump_curves(corner, [code]), code, vlock)
    offset, gains = pulse_gains(table, icp)
    print(f"vlock_v = {vlock:.5f}")
    print(f"icp_code = {code}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"pulse_offset_fc = {offset * 1e15:.4f}")
    for lead, charge in zip(table.leads, table.charges):
        print(f"pulse_lead_{lead * 1e12:+.1f}ps_charge_fc = {charge * 1e15:.4f}")
    for lead, gain in gains.items():
        print(f"pulse_gain_{lead * 1e12:+.1f}ps = {gain:.4f}")
    middle, spread = gain_spread(gains)
    print(f"pulse_gain_middle = {middle:.4f}")
    print(f"pulse_gain_spread_pct = {spread:.2f}")
    print(f"pulse_delivered_gain = {delivered_gain(table, icp):.4f}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def tuning_step_bench(band=None, vlock=None):
    corner = Corner()
    if band is None or vlock is None:
        band, vlock, _ = ring.lock_point(corner, RATIO * REFERENCE_HZ)
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.5f}")
    for key, value in tuning_step(corner, band, vlock, fits.corner_filter(corner)).items():
        print(f"{key} = {value:.4g}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def agreement_job(run, pulse_run, output):
    if not (run and pulse_run and output):
        raise SimulationError("the agreement job needs --run, --pulse and --out")
    for key, value in recompute(run, pulse_run, output).items():
        print(f"{key} = {value:.4g}" if value is not None else f"{key} = none")


def window_bench():
    block_verdict(*check_window(Corner()))


def wide_bench():
    result = wide.check_wide(Corner())
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    block_verdict(*result)


def wide_sample_bench():
    result = wide.check_sample(Corner())
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    block_verdict(*result)


def spacing_check_bench():
    block_verdict(*check_spacing(Corner()))
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def pump_unit_bench():
    block_verdict(*check_pump_unit(Corner()))
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def pump_enable_bench():
    figures = enable.enable_figures(Corner())
    print(f"note: the references start on, go off at 0.2 ns and come up with the bias at {enable.OFF_S * 1e9:g} ns; "
          f"the code is set {enable.CODE_LEAD_S * 1e9:g} ns before the close at {enable.CLOSE_S * 1e9:g} ns; the close_ "
          "rows step the references at the close; each is read against a settled pump's same edge")
    block_verdict(figures, enable.enable_verdict(figures))
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def preset_parked_bench():
    corner = Corner()
    figures, verdict = enable.preset_parked(corner)
    print("note: parked_ figures are the preset bench's with the bias and the parked pump on vctrl (code 255, up and "
          "dn held on); shift_ figures are those less the same bench's without them")
    block_verdict(figures, verdict)
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")


def div_state_bench(fastest=False):
    figures = div_state_figures(Corner(), fastest)
    for key, value in figures.items():
        print(f"{key} = {value}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    if not figures["words_ok"]:
        raise SimulationError(f"{figures['wrong_words']} captured words wrong, {figures['late_captures']} captures late")


def technique_bench():
    corner = Corner()
    figures, cpu = technique.technique(corner)
    print(f"note: band {technique.BAND} at vtune {technique.VTUNE_V} V, clk0 read over {technique.READ_CYCLES} "
          f"cycles after {technique.SETTLE_S * 1e9:g} ns")
    print(f"note: supply_ma is the {technique.SUPPLY}")
    print(f"band = {technique.BAND}")
    print(f"vtune_v = {technique.VTUNE_V}")
    print(f"settle_ns = {technique.SETTLE_S * 1e9:g}")
    print(f"read_cycles = {technique.READ_CYCLES}")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    for name, minutes in cpu.items():
        print(f"{name}_cpu_minutes = {minutes:.2f}")
    path = corner.folder / "technique.json"
    technique.write_result(path, corner, figures, cpu)
    print(f"note: figures written to {path}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.1f}")
    print("technique_ok = 1")


def diagnose_bench():
    corner = Corner()
    for band in BANDS:
        for key, value in diagnose_band(corner, band).items():
            print(f"{key} = {value:.4g}", flush=True)


JOBS = {"figures": figures_bench, "bandwidth": bandwidth_bench, "loop": loop_bench, "loop-fine": lambda: loop_bench(whole=True, fine=True),
        "loop-whole": lambda: loop_bench(whole=True), "loop-two-run": lambda: loop_bench(two_run=True),
        "loop-half-step": lambda: loop_bench(whole=True, max_step=MAX_LOOP_STEP_S / 2), "quadrature": quadrature_bench, "quadrature-settling": quadrature_settling_bench,
        "quadrature-shares": quadrature_shares_bench,
        "supply": supply_bench, "supply-dc": supply_dc_bench, "supply-step": supply_step_bench,
        "temperature": temperature_bench, "vco": vco_bench, "dwell-check": dwell_bench, "diagnose": diagnose_bench,
        "plant-cases": plant_cases_job, "plant-temperature": plant_temperature_bench,
        "plant-blocks": plant_blocks_bench,
        "jitter": jitter_bench, "pload-leakage": pload_leakage_bench, "bias-mismatch": bias_mismatch_bench,
        "window": window_bench, "pfd-wide": wide_bench, "pfd-wide-sample": wide_sample_bench, "div-state": div_state_bench,
        "div-state-fast": lambda: div_state_bench(fastest=True),
        "spacing-check": spacing_check_bench, "pump-unit": pump_unit_bench, "pump-enable": pump_enable_bench, "preset-parked": preset_parked_bench, "technique": technique_bench}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("job", choices=sorted(JOBS) + ["crossings", "agreement", "pump-pulse", "pump-delivery", "tuning-step",
                                                           "wide-thresholds"])
    parser.add_argument("--block", choices=sorted(crossings.CHECKS),
                        help="the crossings job's block, every block if omitted")
    corners = sorted(crossings.CROSSINGS) + sorted(crossings.locked_corners())
    parser.add_argument("--corners", nargs="+", choices=corners,
                        help="the crossings job's corners, the four crossings if omitted")
    parser.add_argument("--vlock", type=float, help="the pump-pulse and tuning-step jobs' lock voltage, searched if omitted")
    parser.add_argument("--band", type=int, help="the tuning-step job's band, searched if omitted")
    parser.add_argument("--run", help="the agreement job's loop bench folder of one corner")
    parser.add_argument("--pulse", help="the agreement job's pump-pulse run folder at that corner")
    parser.add_argument("--out", help="the agreement job's output folder")
    parser.add_argument("--code", type=int, help="the pump-pulse job's pump code, trimmed if omitted")
    arguments = parser.parse_args()
    try:
        if arguments.job == "crossings":
            crossings_bench(arguments.block, arguments.corners)
        elif arguments.job == "tuning-step":
            tuning_step_bench(arguments.band, arguments.vlock)
        elif arguments.job == "agreement":
            agreement_job(arguments.run, arguments.pulse, arguments.out)
        elif arguments.job == "pump-pulse":
            pump_pulse_bench(arguments.vlock, arguments.code)
        elif arguments.job == "pump-delivery":
            folders = {corner: ROOT / "build" / "signoff" / f"pump-pulse-{corner}" for corner in CORNERS}
            print(write_delivery(folders)["source"])
        elif arguments.job == "wide-thresholds":
            folders = {corner: wide.ROOT / "build" / "signoff" / f"pfd-wide-{corner}" for corner in wide.CORNERS}
            print(wide.write_thresholds(folders)["source"])
        else:
            JOBS[arguments.job]()
    except (SimulationError, ValueError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
