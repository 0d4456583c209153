import dataclasses
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import fits, loopeq, measure, pulse, trim
from model.ring import TAP_MARGIN, lock_point, read_frequency, tuning_curves
from model.spice import SimulationError, prepare, run, run_many

REFERENCE_HZ = 250e6
RATIO = 18
NSEL = {16: (0, 0), 18: (1, 0), 20: (0, 1)}
LEAD_S = 200e-12
RELEASE_S = 3e-9
# The whole loop's divider is released later. From the operating point the ring at tt ran
# 5000 ppm slow over its first 2 ns, crossed the tuning run's frequency near 5 ns and read
# 750, 1070 and 1190 ppm fast at 10, 15 and 20 ns (a copy of the whole-loop deck held idle
# for 26 ns, design failures, "Whole loop against the model at tt").
WHOLE_RELEASE_S = 16e-9
PROBE_S = 3e-9  # the first divider edge comes about 0.9 ns after the release
LAST_CYCLES = 20
SETTLED_PS = 25
MAX_STEP_S = 4e-12


# LOOP RUNS

def write_table(path, header, rows):
    lines = [",".join(header)] + [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# MODEL OF THE RUN

MODEL_CYCLES = 200
GAIN_STEP_V = 0.025


def local_gain(corner, band, vlock):
    """Tuning gain magnitude at the lock point, from one stepped run either side of it."""
    points = [vlock - GAIN_STEP_V, vlock + GAIN_STEP_V]
    frequency = tuning_curves(corner, [band], points, "loop_gain", workers=1)[band]
    gain = (frequency[1] - frequency[0]) / (points[1] - points[0])
    if not gain < 0:
        raise SimulationError(f"tuning gain {gain / 1e9:.3f} GHz/V at the lock point is not negative")
    return -gain


def trimmed_code(curve, vdd):
    """The logic's pump code from the counts at the preset's three taps."""
    points = sorted(curve)
    taps = [min(points, key=lambda point: abs(point - tap)) for tap in (TAP_MARGIN, vdd / 2, vdd - TAP_MARGIN)]
    if max(abs(point - tap) for point, tap in zip(taps, (TAP_MARGIN, vdd / 2, vdd - TAP_MARGIN))) > 1e-6:
        raise SimulationError("the lock point's curve does not hold the three taps")
    return trim.trim_code(*fits.counts_at([curve[tap] for tap in taps]), RATIO)


def pulse_charge(corner, vlock, code):
    """The detector and pump's charge against the lead, at the loop's own step (at 8 and
    16 ps runs stopped at their start; design failures, "Pulse deck at a longer step").
    The fine charge tolerance is kept at every corner: at the default both tt and ss
    stopped with a time step too small at a reference edge."""
    return pulse.pulse_run(corner, vlock, code, MAX_STEP_S, f".options chgtol={FINE_CHARGE_C:.0e}")


def fitted_loop(corner, band, vlock, code):
    """The z-domain loop at the run's band, lock point and pump code, with the pump's
    measured charge against the lead."""
    kvco = local_gain(corner, band, vlock)
    icp = fits.pump_current(fits.pump_curves(corner, [code]), code, vlock)
    # The vtune step bench (make tuning-step) found the ring's own response complete
    # within about 1.2 ns, a pole of 1.5 to 3 GHz at tt, ss and ff, so the loop bench
    # leaves it out and saves 2.3 CPU-minutes a corner.
    return loopeq.Loop(fits.corner_filter(corner), icp, kvco, RATIO, REFERENCE_HZ,
                       pump=pulse_charge(corner, vlock, code))


PULSE_LEADS_PS = (20, 200)


def measured_inputs(loop, leads_ps=PULSE_LEADS_PS):
    """The pump's charge over Icp t at a lead and a lag of each width, against the
    zero-lead charge."""
    result = {}
    offset = loop.pump(0.0)
    for lead in leads_ps:
        for name, sign in (("lead", 1), ("lag", -1)):
            width = sign * lead * 1e-12
            result[f"pulse_gain_{name}_{lead}ps"] = -(loop.pump(width) - offset) / (loop.icp * width)
    return result


def ring_slope(curve, vlock):
    """Tuning gain magnitude of the settling run's ring at vlock: its pwl table is linear
    between the taps."""
    taps = np.array(sorted(curve))
    frequency = np.array([curve[tap] for tap in taps])
    if not taps[0] < vlock < taps[-1]:
        raise SimulationError(f"the lock voltage {vlock:.4f} V lies outside the ring's taps")
    index = int(np.searchsorted(taps, vlock)) - 1
    gain = (frequency[index + 1] - frequency[index]) / (taps[index + 1] - taps[index])
    if not gain < 0:
        raise SimulationError(f"the settling run's ring gains {gain / 1e9:.3f} GHz/V at the lock point")
    return -gain


# A least-squares period over the 3 ns before the first edge; a read from two edges 2 ns
# apart wandered by 500 ppm with the settling run's 4 ps steps.
START_READ_S = 3e-9


def run_start(wave, first_edge, vlock, kvco, target=RATIO * REFERENCE_HZ, read=START_READ_S):
    """The run's ring frequency and filter before its first reference edge.

    The decks save vctrl alone, and the filter carries no current before the first
    edge, so zero and vtune are taken at vctrl's offset. The ring's error is referred to
    the lock voltage, so that the model's own vtune offset is not counted twice."""
    frequency = read_frequency([wave["clk0"]], first_edge - read, first_edge)
    offset = float(np.interp(first_edge, wave["time"], wave["vctrl"])) - vlock
    error = (frequency + kvco * offset) / target - 1
    return loopeq.Start(frequency_error=error, zero_v=offset, vctrl_v=offset, vtune_v=offset)


# Cycles after the 20 read: the model's step error of 5 to 9% moves the 25 ps crossing by 4
# to 6 cycles on the loop's slow tail, a time constant of about 11 cycles.
MARGIN_CYCLES = 6
# The run's length takes the model's settling within 20 ps, not 25. At tt, band 9, the
# model's undershoot stayed at -23.6 ps and read settled at cycle 5, while the transistor
# loop's reached -26.4 ps and settled at cycle 13, after the run's last 20 cycles began.
RUN_SETTLED_PS = 20


def run_length(loop, start=None):
    """Cycles for the closed run: the model's settling within 20 ps, from the run's start
    where it is known, the 20 cycles read and the margin."""
    errors = loopeq.step_errors(loop, LEAD_S, MODEL_CYCLES, start) * 1e12
    settled = loopeq.settling_cycle(errors, RUN_SETTLED_PS)
    if settled is None:
        raise SimulationError(f"the model does not settle within {MODEL_CYCLES} cycles")
    return settled + LAST_CYCLES + MARGIN_CYCLES


def step_error_pct(model_ps, transistor_ps):
    """Largest difference in phase error after the start, as a share of the start error."""
    model_ps = np.asarray(model_ps, dtype=float)
    transistor_ps = np.asarray(transistor_ps, dtype=float)
    if model_ps.shape != transistor_ps.shape or model_ps.size < 2:
        raise SimulationError(f"{model_ps.size} model and {transistor_ps.size} transistor cycles")
    if not (np.all(np.isfinite(model_ps)) and np.all(np.isfinite(transistor_ps))) or transistor_ps[0] == 0:
        raise SimulationError("a phase error is not finite, or the start error is zero")
    return float(np.max(np.abs(model_ps[1:] - transistor_ps[1:])) / abs(transistor_ps[0]) * 100)


def read_errors(path):
    """Phase errors in ps from a loop_errors.csv."""
    lines = [line for line in path.read_text().splitlines() if line.strip()] if path.is_file() else []
    if not lines or lines[0] != "cycle,phase_error_ps":
        raise SimulationError(f"{path}: missing, or not a phase error table")
    try:
        rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]])
    except ValueError as failure:
        raise SimulationError(f"{path}: {failure}") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or rows.shape[0] < 2 or np.any(rows[:, 0] != np.arange(len(rows))):
        raise SimulationError(f"{path}: garbled table")
    return rows[:, 1]


def agreement_steps(loop, errors_ps, start, kvco):
    """The step error as each measured input joins the model, in this order: the ring's
    slope, the run's start, the pump's pulse charge."""
    first = errors_ps[0] * 1e-12
    typed = dataclasses.replace(loop, pump=None)
    models = {"typed": (typed, None),
              "slope": (dataclasses.replace(typed, kvco=kvco), None),
              "start": (dataclasses.replace(typed, kvco=kvco), start),
              "pulse": (dataclasses.replace(loop, kvco=kvco), start)}
    return {name: step_error_pct(loopeq.step_errors(model, first, len(errors_ps), begin) * 1e12, errors_ps)
            for name, (model, begin) in models.items()}


def first_reference(wave, tref, period=1 / REFERENCE_HZ):
    edges = measure.window(wave["ref"], tref - period / 4, tref + period / 2)
    if edges.size != 1:
        raise SimulationError(f"{edges.size} reference edges near the first, expected 1")
    return float(edges[0])


def settling_comparison(corner, loop, wave, tref, curve, vlock, errors_ps):
    """The model with the settling run's own ring slope, started from that run's ring and
    filter, against the run; with the step error as each measured input joins."""
    # The settling run's ring is a table, which follows vtune at once.
    loop = dataclasses.replace(loop, tuning_pole_hz=np.inf)
    return run_comparison(corner, loop, wave, tref, vlock, errors_ps, ring_slope(curve, vlock))


def run_comparison(corner, loop, wave, tref, vlock, errors_ps, kvco):
    """The model with the run's ring slope kvco, started from the run's own ring and filter
    before its first reference edge, against the run; with the step error as each measured
    input joins."""
    start = run_start(wave, first_reference(wave, tref), vlock, kvco)
    result = comparison(corner, loop, errors_ps, start, kvco)
    for name, value in agreement_steps(loop, errors_ps, start, kvco).items():
        result[f"step_error_{name}_pct"] = value
    return result


def comparison(corner, loop, errors_ps, start=None, kvco=None):
    """The model from the run's own first error, and its start where given, against the
    run. kvco is the run's own ring slope where it differs from the fitted loop's."""
    if kvco is not None:
        loop = dataclasses.replace(loop, kvco=kvco)
    model_ps = loopeq.step_errors(loop, errors_ps[0] * 1e-12, len(errors_ps), start) * 1e12
    write_table(corner.folder / "model_errors.csv", ["cycle", "model_ps", "transistor_ps"],
                [(cycle, model, run) for cycle, (model, run) in enumerate(zip(model_ps, errors_ps))])
    fc, margin = loopeq.phase_margin(loop)
    result = {"step_error_pct": step_error_pct(model_ps, errors_ps),
              "model_settle_cycles": loopeq.settling_cycle(model_ps, SETTLED_PS),
              "model_kvco_ghz_per_v": loop.kvco / 1e9, "model_icp_ua": loop.icp * 1e6,
              "model_bw_mhz": fc / 1e6, "model_pm_deg": margin}
    if start is not None:
        result["start_frequency_ppm"] = start.frequency_error * 1e6
        result["start_vctrl_mv"] = start.vctrl_v * 1e3
    return result


def loop_settings(corner, band, vlock, tref, stop, code, max_step=MAX_STEP_S, release=RELEASE_S):
    nsel0, nsel1 = NSEL[RATIO]
    return {"band": band, "vlock": f"{vlock:.5f}", "tref": f"{tref:.6e}", "trelease": f"{release:.3e}",
            "nsel0": nsel0, "nsel1": nsel1, "icp": code, "tstop": f"{stop:.4e}",
            "maxstep": f"{max_step:.1e}"}


def waveforms(folder, vdd):
    data = measure.read_wrdata(folder / "loop.txt", ["v(ref)", "v(div)", "v(clk0)", "v(vctrl)", "i(vdd)"])
    time = data["time"]
    return {
        "time": time,
        "ref": measure.crossings(time, data["v(ref)"], vdd / 2, "rise"),
        "div": measure.crossings(time, data["v(div)"], vdd / 2, "rise"),
        "clk0": measure.crossings(time, data["v(clk0)"], vdd / 2, "rise"),
        "vctrl": data["v(vctrl)"],
        "current": -data["i(vdd)"],
    }


def reference_delay(wave, probe, lead=LEAD_S, release=RELEASE_S):
    """Source delay that puts the first reference edge at the detector lead ahead of
    the first divider edge after the reset, less the fixture's own delay."""
    first = wave["div"][wave["div"] > release]
    arrival = wave["ref"][wave["ref"] > probe]
    if first.size == 0 or first[0] >= probe:
        raise SimulationError("no divider edge came between the reset and the probe edge")
    if arrival.size == 0:
        raise SimulationError("the probe reference edge did not reach the detector")
    return first[0] - lead - (arrival[0] - probe)


def settling_cycle(errors, limit):
    """First cycle after which every phase error stays within limit; None if never."""
    outside = np.flatnonzero(np.abs(np.asarray(errors)) > limit)
    if outside.size == 0:
        return 0
    if outside[-1] == len(errors) - 1:
        return None
    return int(outside[-1] + 1)


# The fine run's charge tolerance, against ngspice's default of 1e-14 C
FINE_CHARGE_C = 1e-17


def tolerance(folder, fine):
    line = f".options chgtol={FINE_CHARGE_C:.0e}" if fine else "* default charge tolerance"
    (folder / "tolerance.spice").write_text(line + "\n")
    return folder


PROBE_EDGE_S = RELEASE_S + PROBE_S


def first_edge_run(corner, band, vlock, fine, code, max_step=MAX_STEP_S, release=RELEASE_S):
    """The first divider edge comes from the reset release and the ring's phase alone, so
    a run whose only reference edge comes later times it exactly. That late edge also
    gives the delay of the reference fixture."""
    folder = tolerance(prepare(corner, "loop_first_edge"), fine)
    probe = release + PROBE_S
    run(folder, "bench/loop.sp", loop_settings(corner, band, vlock, probe, probe + 1e-9, code, max_step, release))
    return waveforms(folder, corner.vdd)


def loop_waveforms(folder, vdd):
    """The run's edges, vctrl and current, with the filter's other two nodes for the
    pump's gain."""
    wave = waveforms(folder, vdd)
    nodes = measure.read_wrdata(folder / "loop.txt", ["v(xpll.zero)", "v(vtune)"])
    wave.update({"zero": nodes["v(xpll.zero)"], "vtune": nodes["v(vtune)"]})
    return wave


def run_loop(corner, fine=False, max_step=MAX_STEP_S):
    """The whole transistor loop from the lock voltage with a 200 ps reference lead, its
    lock figures, the transistor check over every cycle, and the model against it."""
    target = RATIO * REFERENCE_HZ
    band, vlock, curve = lock_point(corner, target)
    code = trimmed_code(curve, corner.vdd)

    # FITTED MODEL AND FIRST DIVIDER EDGE
    # The model's runs (the local gain, the pump and its pulses) go beside the first-edge run.
    with ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(fitted_loop, corner, band, vlock, code)
        wave = first_edge_run(corner, band, vlock, fine, code, max_step, WHOLE_RELEASE_S)
        model = fitting.result()
    tref = reference_delay(wave, WHOLE_RELEASE_S + PROBE_S, release=WHOLE_RELEASE_S)

    # The closed run is the first-edge run up to its first reference edge, so the ring's
    # start, read over the 3 ns before that edge, is known before it runs and sets its length.
    first, _ = divider_delay(wave, WHOLE_RELEASE_S)
    cycles = run_length(model, run_start(wave, first - LEAD_S, vlock, model.kvco))

    # CLOSED-LOOP RUN
    folder = tolerance(prepare(corner, "loop_closed"), fine)
    stop = tref + cycles / REFERENCE_HZ + 0.5e-9
    run(folder, "bench/loop.sp", loop_settings(corner, band, vlock, tref, stop, code, max_step, WHOLE_RELEASE_S))
    wave = loop_waveforms(folder, corner.vdd)
    result = closed_figures(corner, wave, tref, cycles)
    check = transistor_check(corner, wave, tref, model.icp, fits.corner_filter(corner), cycles)
    check.pop("power_mw")
    result.update(whole_comparison(corner, model, wave, tref, vlock, result["errors_ps"]))
    return {"band": band, "vlock_v": vlock, "icp_code": code, **result, **check, **measured_inputs(model)}


def whole_comparison(corner, loop, wave, tref, vlock, errors_ps):
    """The model against the whole run, whose ring's slope is the fitted loop's local gain."""
    return run_comparison(corner, loop, wave, tref, vlock, errors_ps, loop.kvco)


def closed_figures(corner, wave, tref, cycles):
    target = RATIO * REFERENCE_HZ
    period = 1 / REFERENCE_HZ

    # The last 20 reference edges at the detector, and exactly 20 periods from the first.
    reference = measure.window(wave["ref"], tref - period / 4, tref + (cycles - 0.5) * period)
    if len(reference) != cycles:
        raise SimulationError(f"{len(reference)} reference edges reached the detector, expected {cycles}")
    errors = measure.phase_errors(reference, wave["div"], reference[0], reference[-1])
    last = reference[-LAST_CYCLES - 1]
    end = reference[-1]
    tail = errors[-LAST_CYCLES:]
    frequency = measure.cycle_frequency(wave["clk0"], last, end)
    power = measure.mean_power(wave["time"], wave["current"], corner.vdd, last, end)

    write_table(corner.folder / "loop_errors.csv", ["cycle", "phase_error_ps"], enumerate(errors * 1e12))
    return {
        "cycles": cycles,
        "settle_cycles": settling_cycle(errors * 1e12, SETTLED_PS),
        "first_error_ps": errors[0] * 1e12,
        "phase_error_ps": measure.largest_phase_error(tail) * 1e12,
        "freq_error_ppm": measure.frequency_error_ppm(frequency, target),
        "power_mw": power * 1e3,
        "errors_ps": errors * 1e12,
    }


# TWO-RUN FORM

# The loop bench runs the whole transistor loop at tt and ss. At ff it runs two shorter runs
# instead, a settling run with a behavioural ring and dividers and ten cycles of the whole
# loop from the lock voltage, and make loop CORNER=ff runs the whole loop there (signoff
# pending, whole_loop_ff). make loop-two-run runs the two-run form at any corner.
TWO_RUN_CORNERS = ("ff",)
CHECK_CYCLES = 10
CHECK_LEAD_S = 20e-12
# The two-run form at ff takes the fine charge tolerance, with which its check ran through
# at 4 ps steps, in 21 CPU-minutes, with the pump's gain at 0.870 against 0.867 at 2 ps in
# the same run folder.
FINE_CORNERS = ("ff",)
# Corners whose whole loop takes the fine charge tolerance. At ff the whole loop at the
# default stopped with a time step too small at a reference edge, with and without a wire on
# ref (design failures, "Whole loop at ff at the default charge tolerance").
WHOLE_FINE_CORNERS = ("ff",)


def divider_delay(wave, release=RELEASE_S):
    """First divider edge after the reset against the ring edge that launched it."""
    first = wave["div"][wave["div"] > release]
    if first.size == 0:
        raise SimulationError("no divider edge after the reset")
    launch = wave["clk0"][wave["clk0"] < first[0]]
    if launch.size == 0:
        raise SimulationError("no ring edge before the first divider edge")
    return first[0], first[0] - launch[-1]


def divider_counts(divider_edges, ring_edges):
    """Ring edges in each divider period, counted from each divider edge up to the next."""
    divider = np.sort(np.asarray(divider_edges, dtype=float))
    ring = np.sort(np.asarray(ring_edges, dtype=float))
    if divider.size < 2:
        raise SimulationError(f"{divider.size} divider edge(s), need 2 for a count")
    if ring.size == 0 or ring[0] > divider[0] or ring[-1] < divider[-1]:
        raise SimulationError("the ring edges do not cover the divider periods")
    positions = np.searchsorted(ring, divider)
    return np.diff(positions)


def correction_sign(errors):
    """+1 where the phase error moved toward zero over the run, -1 where it grew."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 4 or errors[0] == 0:
        raise SimulationError("need a nonzero first phase error and at least four cycles")
    moved = errors[0] - np.mean(errors[-3:])
    return 1 if moved * np.sign(errors[0]) > 0 else -1


def settling_model(loop, curve, vlock, target=RATIO * REFERENCE_HZ):
    """The model of the settling run before it runs: its table ring's slope at vlock, no
    tuning pole, and the table's own frequency at vlock, which the ring keeps from the
    start (at ff it lay 2720 ppm off the target on commit 7f7c864)."""
    taps = sorted(curve)
    frequency = float(np.interp(vlock, taps, [curve[tap] for tap in taps]))
    model = dataclasses.replace(loop, kvco=ring_slope(curve, vlock), tuning_pole_hz=np.inf)
    return model, loopeq.Start(frequency_error=frequency / target - 1)


def ring_curve(folder, curve):
    taps = sorted(curve)
    points = ", ".join(f"{tap:.5f}, {curve[tap]:.6e}" for tap in taps)
    (folder / "ring_curve.spice").write_text(f"Bphase 0 phase I = 1p*pwl(v(vtune), {points})\n")


def settling_settings(corner, band, vlock, tref, curve, first, delay, code, cycles):
    """Start the behavioural ring so that its first divider edge falls where the
    transistor divider's did."""
    taps = sorted(curve)
    frequency = float(np.interp(vlock, taps, [curve[tap] for tap in taps]))
    delay_cycles = delay * frequency
    turns = np.ceil(frequency * first / RATIO)
    settings = loop_settings(corner, band, vlock, tref, tref + cycles / REFERENCE_HZ + 0.5e-9, code)
    settings.update({"ratio": RATIO, "delaycycles": f"{delay_cycles:.6f}",
                     "phase0": f"{RATIO * turns + delay_cycles - frequency * first:.6f}",
                     "tgate": f"{first - RATIO / frequency / 4:.6e}"})
    return settings


# The pump's gain in the check: the charge that the filter's capacitors gain in each cycle,
# read just before each reference edge when the pump is off, fitted against that cycle's
# phase error with a constant for the pump's own offset. The slope must lie within a
# factor of 2 of -Icp, so that a dead pump (slope 0) or one at twice its current fails.
PUMP_FACTOR = 2.0
PUMP_READ_BEFORE_S = 50e-12


def count_ok(counts, cycles, ratio=RATIO):
    """Exactly cycles - 1 divider periods, each of ratio ring edges."""
    counts = np.asarray(counts)
    return bool(counts.size == cycles - 1 and np.all(counts == ratio))


def errors_ok(errors, period=1 / REFERENCE_HZ):
    """Every phase error under a quarter of a reference period."""
    errors = np.asarray(errors, dtype=float)
    return bool(errors.size > 0 and np.all(np.isfinite(errors)) and np.all(np.abs(errors) < period / 4))


def filter_charge(wave, instants, filter):
    """Charge on C1, C2 and C3 against vdd at each instant."""
    def at(node):
        return np.interp(instants, wave["time"], wave[node])
    return filter.c1 * at("zero") + filter.c2 * at("vctrl") + filter.c3 * at("vtune")


def pump_gain(wave, reference, errors, filter):
    """Fitted charge per second of phase error and the offset charge per cycle.

    A positive error is a reference lead, which the pump answers by sinking Icp from the
    filter, so the slope is about -Icp."""
    if len(reference) < 4 or len(errors) != len(reference):
        raise SimulationError(f"{len(reference)} reference edges and {len(errors)} errors for the pump's gain")
    charge = filter_charge(wave, np.asarray(reference) - PUMP_READ_BEFORE_S, filter)
    moves = np.diff(charge)
    errors = np.asarray(errors[:-1], dtype=float)
    if np.ptp(errors) == 0:
        raise SimulationError("the phase error did not move, so the pump's gain can't be fitted")
    slope, offset = np.linalg.lstsq(np.vstack([errors, np.ones_like(errors)]).T, moves, rcond=None)[0]
    return float(slope), float(offset)


def pump_ok(ratio, factor=PUMP_FACTOR):
    """The fitted gain over Icp lies within factor of 1."""
    return bool(np.isfinite(ratio) and 1 / factor <= ratio <= factor)


def transistor_check(corner, wave, tref, icp, filter, cycles=CHECK_CYCLES):
    """The divider's count, the phase errors, the correction's sign and the pump's gain over
    a transistor run's cycles: the ten of the check, or every cycle of the whole loop."""
    period = 1 / REFERENCE_HZ
    reference = measure.window(wave["ref"], tref - period / 4, tref + (cycles - 0.5) * period)
    if len(reference) != cycles:
        raise SimulationError(f"{len(reference)} reference edges reached the detector, expected {cycles}")
    errors = measure.phase_errors(reference, wave["div"], reference[0], reference[-1])
    divider = measure.window(wave["div"], reference[0] - period / 2, reference[-1] + period / 2)
    counts = divider_counts(divider, wave["clk0"]) if divider.size >= 2 else np.array([], dtype=int)
    sign = correction_sign(errors)
    slope, offset = pump_gain(wave, reference, errors, filter)
    ratio = -slope / icp
    power = measure.mean_power(wave["time"], wave["current"], corner.vdd, reference[0], reference[-1])
    return {
        "transistor_cycles": cycles,
        "divider_periods": len(counts),
        "count_ok": int(count_ok(counts, cycles)),
        "check_first_error_ps": errors[0] * 1e12,
        "check_last_error_ps": errors[-1] * 1e12,
        "check_largest_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "errors_ok": int(errors_ok(errors)),
        "correction_sign": sign,
        "correction_sign_ok": int(sign == 1),
        "pump_gain_ratio": ratio,
        "pump_offset_fc": offset * 1e15,
        "pump_ok": int(pump_ok(ratio)),
        "power_mw": power * 1e3,
    }


# The bench fails on these. pump_gain_ratio is the loop_pump_gain row's figure instead, so
# that a weak pump at one corner still leaves that corner's lock figures.
CHECK_FLAGS = ("count_ok", "errors_ok", "correction_sign_ok")


def run_two(corner):
    target = RATIO * REFERENCE_HZ
    band, vlock, curve = lock_point(corner, target)
    code = trimmed_code(curve, corner.vdd)
    fine = corner.name in FINE_CORNERS

    # FITTED MODEL AND FIRST DIVIDER EDGE
    # The model's runs (the local gain, the pump and its pulses) go beside the first-edge
    # run, which takes them off the bench's wall time at ff.
    with ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(fitted_loop, corner, band, vlock, code)
        wave = first_edge_run(corner, band, vlock, fine, code)
        model = fitting.result()
    cycles = run_length(*settling_model(model, curve, vlock))
    first, delay = divider_delay(wave)

    # SETTLING RUN AND TRANSISTOR CHECK
    # The two run side by side, which takes the check's 30 minutes at ff off the bench's
    # wall time. The transistor detector stopped the settling run at ff at the default
    # charge tolerance too.
    settling = tolerance(prepare(corner, "loop_settling"), fine)
    ring_curve(settling, curve)
    settling_tref = reference_delay(wave, PROBE_EDGE_S)
    check = tolerance(prepare(corner, "loop_check"), fine)
    check_tref = reference_delay(wave, PROBE_EDGE_S, CHECK_LEAD_S)
    stop = check_tref + CHECK_CYCLES / REFERENCE_HZ + 0.5e-9
    settings = loop_settings(corner, band, vlock, check_tref, stop, code)
    run_many([(settling, "bench/loop_settling.sp",
               settling_settings(corner, band, vlock, settling_tref, curve, first, delay, code, cycles)),
              (check, "bench/loop.sp", settings)], 2)

    settling_wave = waveforms(settling, corner.vdd)
    settled = closed_figures(corner, settling_wave, settling_tref, cycles)
    settled.update(settling_comparison(corner, model, settling_wave, settling_tref, curve, vlock, settled["errors_ps"]))
    wave = loop_waveforms(check, corner.vdd)
    check = transistor_check(corner, wave, check_tref, model.icp, fits.corner_filter(corner))

    settled.pop("power_mw")
    return {"band": band, "vlock_v": vlock, "icp_code": code, "divider_delay_ps": delay * 1e12, **settled, **check,
            **measured_inputs(model)}
