import json
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from model import enable, loopeq, measure, pulse, ring, trim, wide
from model.spice import SimulationError, prepare, printed, run, run_many

REFERENCE_HZ = 250e6
RATIOS = (16, 18, 20)
WORKERS = 1  # signoff hands each bench command one core
DIVIDER_RATIO = 18  # the loop bench's ratio

PRESET_BAND_V = 0.001  # the preset bench's settling band
PRESET_NODES = {"vctrl": "held", "zero": "zero"}  # node and the prefix of its held error


# CORNER

def passive_scales(corner):
    """rscale and cscale from the corner header."""
    text = corner.header.read_text()
    scales = {}
    for name in ("rscale", "cscale"):
        match = re.search(rf"\.param\s+{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise SimulationError(f"{corner.header}: no {name}")
        scales[name] = float(match.group(1))
    return scales["rscale"], scales["cscale"]


def corner_filter(corner):
    rscale, cscale = passive_scales(corner)
    return loopeq.filter_from_netlist(corner.netlist.read_text(), rscale, cscale)


# RING

def taps(vtunes):
    """Low tap, centre and high tap among the window points."""
    return vtunes[1], vtunes[3], vtunes[5]


def brackets(frequency, target):
    """True where the end taps' frequencies hold the target; the low tap is the fast end."""
    return frequency[5] <= target <= frequency[1]


def search_plan(centres, targets):
    """For each target, the next band that its successive approximation must count at
    the centre tap, or ("done", band) once the centre frequencies seen so far decide it.
    The steps are the logic's: keep a trial band whose centre lies at or below the target."""
    plan = {}
    for target in targets:
        band = 0
        for bit in (8, 4, 2, 1):
            trial = band + bit
            if trial not in centres:
                plan[target] = trial
                break
            if centres[trial] <= target:
                band = trial
        else:
            plan[target] = ("done", band)
    return plan


class RingCurves:
    """Tuning curves at the window points, one stepped run a band, each band run once
    whichever ratio asked for it."""

    def __init__(self, corner, runner=None):
        self.corner = corner
        self.vtunes = ring.window_points(corner.vdd)
        self.curves = {}
        self.runner = runner or self.simulate

    def simulate(self, bands):
        # The vco bench's step, so that a signoff run makes each band once for every bench
        runs = ring.shared_tuning_runs(self.corner, bands, self.vtunes, "band", max_step=ring.BAND_STEP_S)
        return {band: steps[0] for band, steps in runs.items()}

    def measure(self, bands):
        needed = sorted(set(bands) - set(self.curves))
        if needed:
            self.curves.update({band: np.asarray(f, dtype=float) for band, f in self.runner(needed).items()})

    def search(self, targets):
        """The band each target's successive approximation ends on at the centre tap."""
        while True:
            plan = search_plan({band: f[3] for band, f in self.curves.items()}, targets)
            trials = [step for step in plan.values() if not isinstance(step, tuple)]
            if not trials:
                return {target: step[1] for target, step in plan.items()}
            self.measure(trials)

    def holders(self, targets):
        """Every band whose end taps hold each target, measuring outward from the search's
        band until a band on each side does not hold it."""
        found = self.search(targets)
        self.measure([band + 1 for band in found.values() if band + 1 < ring.BANDS])
        while True:
            wanted = []
            for target in targets:
                held = [band for band in self.curves if brackets(self.curves[band], target)]
                for band in held:
                    for neighbour in (band - 1, band + 1):
                        if 0 <= neighbour < ring.BANDS and neighbour not in self.curves:
                            wanted.append(neighbour)
            if not wanted:
                break
            self.measure(wanted)
        return {target: sorted(band for band in self.curves if brackets(self.curves[band], target))
                for target in targets}


def all_bands(curves, bands=ring.BANDS):
    """Curves of every band: measured ones as they are, the others interpolated across
    band index in log frequency at each window point, linearly beyond the ends."""
    measured = sorted(curves)
    if len(measured) < 2:
        raise ValueError("need at least two measured bands to fill the others")
    logs = np.log(np.array([curves[band] for band in measured]))
    table = np.empty((bands, logs.shape[1]))
    for point in range(logs.shape[1]):
        for band in range(bands):
            if band in curves:
                table[band, point] = logs[measured.index(band), point]
                continue
            index = int(np.clip(np.searchsorted(measured, band), 1, len(measured) - 1))
            low, high = measured[index - 1], measured[index]
            share = (band - low) / (high - low)
            table[band, point] = logs[index - 1, point] + share * (logs[index, point] - logs[index - 1, point])
    return np.exp(table)


# CURVE ALGEBRA

def lock_vtune(vtunes, frequency, target):
    """vtune that gives target on a falling curve, monotone cubic between the points."""
    vtunes = np.asarray(vtunes, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    if np.any(np.diff(frequency) >= 0):
        raise ValueError("tuning curve must fall as vtune rises")
    if not frequency[-1] <= target <= frequency[0]:
        raise ValueError(f"{target / 1e9:.4f} GHz is outside the curve")
    curve = PchipInterpolator(vtunes, frequency)
    return brentq(lambda v: curve(v) - target, vtunes[0], vtunes[-1], xtol=1e-7)


def gain_at(vtunes, frequency, vtune):
    """Tuning gain in Hz/V at vtune, from the same monotone cubic."""
    return float(PchipInterpolator(np.asarray(vtunes, dtype=float), np.asarray(frequency, dtype=float))(vtune, 1))


def tap_count(frequency, cycles=trim.SLOPE_CYCLES):
    """Divide-by-two edges in one count window at a ring frequency."""
    return int(np.floor(cycles * frequency / 2 / REFERENCE_HZ))


def counts_at(frequencies):
    """Counts at the low tap, centre and high tap from the ring's frequency at each: the slope
    counts' SLOPE_CYCLES and the bracket counts' SEARCH_CYCLES."""
    return ([tap_count(value) for value in frequencies],
            [tap_count(value, trim.SEARCH_CYCLES) for value in frequencies])


def tap_counts(vtunes, frequency):
    return counts_at([np.interp(tap, vtunes, frequency) for tap in taps(vtunes)])


def trimmed_code(vtunes, frequency, ratio):
    """The logic's icp code from the counts that the curve gives at the three taps."""
    return trim.trim_code(*tap_counts(vtunes, frequency), ratio)


def trimmed_codes(vtunes, frequency, ratio):
    """Every code that the counts give with the count's edge at each tap."""
    return trim.edge_codes(ratio, *tap_counts(vtunes, frequency))


def search_step(vtunes, curves, cycles=trim.SEARCH_CYCLES):
    """The smallest step between neighbouring measured bands at the centre tap and at the
    end taps, in edges of a search count, with its band and tap."""
    steps = []
    for band in sorted(curves):
        if band + 1 not in curves:
            continue
        for tap in taps(vtunes):
            step = abs(np.interp(tap, vtunes, curves[band + 1]) - np.interp(tap, vtunes, curves[band]))
            steps.append((cycles * step / 2 / REFERENCE_HZ, band, tap))
    if not steps:
        raise ValueError("no two neighbouring bands measured")
    return min(steps)


def step_resolved(step):
    """A band step in search-count edges stays clear of the count's edge at both counts."""
    return step > 2 * trim.COUNT_EDGE


# PUMP

def pump_job(corner, code, side):
    folder = prepare(corner, f"pump_code{code}_{side}")
    settings = {"code": code, "up_on": int(side == "up"), "dn_on": int(side == "dn")}
    return folder, "bench/pump_curve.sp", settings


def read_pump_curve(path):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["v-sweep", "current"]:
        raise SimulationError(f"{path}: expected columns v-sweep and current")
    try:
        table = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as failure:
        raise SimulationError(f"{path}: {failure}") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2 or not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: garbled table")
    return table[:, 0], table[:, 1]


def pump_curves(corner, codes):
    """Up (sinking) and down (sourcing) current against vctrl at each code, both positive."""
    codes = sorted(set(codes))
    jobs = [pump_job(corner, code, side) for code in codes for side in ("up", "dn")]
    run_many(jobs, WORKERS)
    result = {}
    for index, code in enumerate(codes):
        vctrl, up = read_pump_curve(jobs[2 * index][0] / "pump_curve.txt")
        _, dn = read_pump_curve(jobs[2 * index + 1][0] / "pump_curve.txt")
        result[code] = (vctrl, up, -dn)
    for code, (_, up, dn) in result.items():
        if np.any(up <= 0) or np.any(dn <= 0):
            raise SimulationError(f"pump code {code}: a current runs the wrong way")
    return result


# DELIVERED CHARGE
# The pump's charge into the filter per second of phase error, over its DC current, from
# the detector and pump bench with vctrl free at the lowest and highest trimmed codes.

def delivery_ends(vtunes, curves, holders):
    """(code, lock voltage) of the lowest and of the highest trimmed code over every band
    and ratio that holds a target."""
    points = []
    for ratio in RATIOS:
        target = ratio * REFERENCE_HZ
        for band in holders[target]:
            points.append((trimmed_code(vtunes, curves[band], ratio), lock_vtune(vtunes, curves[band], target)))
    if not points:
        raise SimulationError("no band holds a target, so the pump has no code to measure")
    return sorted({min(points), max(points)})


def pump_delivery(corner, ends, pumps):
    """{code: delivered share} from one pulse run at each end."""
    from model.loop import pulse_charge  # the loop module imports this one

    delivery = {}
    for code, vtune in ends:
        table = pulse_charge(corner, vtune, code)
        delivery[code] = pulse.delivered_gain(table, pump_current(pumps, code, vtune))
    return delivery


def delivered_share(delivery, code):
    """The delivered share at a code, linear between the measured codes and held beyond them."""
    if not delivery:
        raise SimulationError("no delivered charge was measured")
    codes = sorted(delivery)
    return float(np.interp(code, codes, [delivery[each] for each in codes]))


def unit_current(curves, vdd):
    """Least-squares unit of Icp = (fixed units + code) * unit at mid-window, up and down averaged."""
    codes = np.array(sorted(curves), dtype=float)
    means = np.array([np.interp(vdd / 2, curves[code][0], (curves[code][1] + curves[code][2]) / 2)
                      for code in sorted(curves)])
    weights = trim.ICP_FIXED_CODES + codes
    return float(np.sum(weights * means) / np.sum(weights**2))


def pump_current(curves, code, vctrl):
    """Mean of up and down at vctrl, from the run at that code."""
    if code not in curves:
        raise ValueError(f"no pump run at code {code}")
    points, up, dn = curves[code]
    return float(np.interp(vctrl, points, (up + dn) / 2))


# BLOCK DECKS

def settling_tau(settle_s, start_v, final_v, reference_v, band_v=PRESET_BAND_V):
    """Time constant of a single-pole step from start_v to final_v that stays within band_v
    of reference_v from settle_s on. The band is taken about the bench's reference, so a final
    level a little off it narrows or widens the band that the exponential itself must enter."""
    step = final_v - start_v
    remaining = band_v + np.sign(step) * (final_v - reference_v)
    if not settle_s > 0:
        raise SimulationError(f"settling time {settle_s} s is not positive")
    if not (abs(final_v - reference_v) < band_v and remaining < abs(step)):
        raise SimulationError(f"a step from {start_v:.4f} to {final_v:.4f} V is not read in a "
                              f"{band_v * 1e3:g} mV band about {reference_v:.4f} V")
    return settle_s / np.log(abs(step) / remaining)


def preset_time_constant(log):
    """Time constant of the preset's step from the low to the high tap, read as the preset bench
    reads it: vctrl and the zero node each from the level held at the low tap to the level held
    at the high tap, within 1 mV of the high tap, and the later of the two."""
    reference = printed(log, "tap_high_v")
    taus = []
    for node, held in PRESET_NODES.items():
        start = printed(log, "tap_low_v") + printed(log, f"{held}_low_error_mv") * 1e-3
        final = reference + printed(log, f"{held}_high_error_mv") * 1e-3
        taus.append(settling_tau(printed(log, f"settle_{node}_ns") * 1e-9, start, final, reference))
    return max(taus)


def divider_delay(path, vdd):
    """Divider output edge against the clock edge that launched it, from the second
    output edge on."""
    data = measure.read_wrdata(path, ["v(ck)", "v(out)"])
    clock = measure.crossings(data["time"], data["v(ck)"], vdd / 2, "rise")
    output = measure.crossings(data["time"], data["v(out)"], vdd / 2, "rise")
    output = output[output > 1.5e-9]
    if output.size == 0 or clock.size == 0 or clock[0] > output[0]:
        raise SimulationError(f"{path}: no divider edge after the reset")
    return float(np.mean([edge - clock[clock < edge][-1] for edge in output]))


def charge_job(corner, name, vctrl):
    return prepare(corner, f"block_charge_{name}"), "bench/pump_ripple.sp", {"vctrl": f"{vctrl:.4f}"}


def detector_reset(corner):
    """The detector's reset width at mid-window, for a job that runs no other block."""
    return printed(run(*charge_job(corner, "centre", corner.vdd / 2)), "reset_width_ps") * 1e-12


def block_jobs(corner):
    jobs = {
        "bias": (prepare(corner, "block_bias"), "bench/bias_settle.sp", {}),
        "preset": (prepare(corner, "block_preset"), "bench/preset.sp", {"parked": 0}),
    }
    for name, vctrl in zip(("low", "centre", "high"), (ring.TAP_MARGIN, corner.vdd / 2, corner.vdd - ring.TAP_MARGIN)):
        jobs[f"charge_{name}"] = charge_job(corner, name, vctrl)
    half_clock = DIVIDER_RATIO * REFERENCE_HZ / 2
    jobs["divider"] = (prepare(corner, "block_divider"), "bench/divider_delay.sp",
                       {"fclock": f"{half_clock:.6e}", "select0": 1, "select1": 0, "tstop": "6.6n"})
    return jobs


def wide_threshold(corner):
    """The wide flag's threshold at the corner's process, from the flag bench's runs."""
    return wide.corner_threshold(corner.name)


def block_figures(corner, jobs, logs):
    log = dict(zip(jobs, logs))
    charges = {name: printed(log[f"charge_{name}"], "net_charge_fc") * 1e-15 for name in ("low", "centre", "high")}
    largest, _ = measure.worst({name: abs(charge) for name, charge in charges.items()})
    return {
        "pfd_reset_s": printed(log["charge_centre"], "reset_width_ps") * 1e-12,
        "net_charge_c": charges[largest],
        "bias_settle_s": max(printed(log["bias"], "nbias_settle_ns"), printed(log["bias"], "pload_settle_ns")) * 1e-9,
        "preset_tau_s": preset_time_constant(log["preset"]),
        "divider_delay_s": divider_delay(jobs["divider"][0] / "divider.txt", corner.vdd),
        "wide_threshold_s": wide_threshold(corner),
    }


# PLANT FILE

def plant(corner, vtunes, table, measured, unit, filter, blocks, delivery):
    interpolated = [band for band in range(len(table)) if band not in measured]
    source = (f"schematic block benches at {corner.name}; ring curves measured in bands "
              f"{', '.join(str(band) for band in sorted(measured))}")
    if interpolated:
        source += (f"; bands {', '.join(str(band) for band in interpolated)} interpolated across band "
                   "index in log frequency, linearly beyond the measured ends")
    source += ("; wide_threshold_s is the flag bench's shorter threshold pulse at this corner, from the model's "
               "wide thresholds file; bias_settle_s is the later of nbias within 1% and pload within 2 mV after enable; "
               "pump_delivery is the mean of the pump's delivered share of Icp t at the lowest and highest trimmed codes")
    return {
        "corner": corner.name,
        "temp_c": corner.temp,
        "vdd_v": corner.vdd,
        "fref_hz": REFERENCE_HZ,
        "taps_v": [round(value, 6) for value in taps(vtunes)],
        "window_v": [round(vtunes[0], 6), round(vtunes[-1], 6)],
        "vtune_v": [round(value, 6) for value in vtunes],
        "f_hz": [[float(value) for value in row] for row in table],
        "icp_unit_a": unit,
        "icp_fixed_codes": trim.ICP_FIXED_CODES,
        "pump_delivery": float(np.mean(list(delivery.values()))),
        "filter": {"r1_ohm": filter.r1, "c1_f": filter.c1, "c2_f": filter.c2, "r3_ohm": filter.r3,
                   "c3_f": filter.c3},
        "pfd_reset_s": blocks["pfd_reset_s"],
        "wide_threshold_s": blocks["wide_threshold_s"],
        "divider_delay_s": blocks["divider_delay_s"],
        "bias_settle_s": blocks["bias_settle_s"],
        "pump_settle_s": enable.pump_settle(corner.name),
        "preset_tau_s": blocks["preset_tau_s"],
        "source": source,
    }


def fit_loop(corner):
    """The ring in every band that holds a target, the pump at every trimmed code and its
    delivered charge at the lowest and highest: what the bandwidth and margin need."""
    rings = RingCurves(corner)
    targets = [ratio * REFERENCE_HZ for ratio in RATIOS]
    holders = rings.holders(targets)
    for ratio, target in zip(RATIOS, targets):
        if not holders[target]:
            raise SimulationError(f"no band holds {target / 1e9:.2f} GHz at {corner.name}")

    codes = {0, trim.ICP_CODES - 1}
    for ratio, target in zip(RATIOS, targets):
        for band in holders[target]:
            codes.update(trimmed_codes(rings.vtunes, rings.curves[band], ratio))
    pumps = pump_curves(corner, codes)
    delivery = pump_delivery(corner, delivery_ends(rings.vtunes, rings.curves, holders), pumps)
    return {"rings": rings, "curves": rings.curves, "holders": holders, "pumps": pumps, "delivery": delivery,
            "filter": corner_filter(corner), "vtunes": rings.vtunes}


def fit_corner(corner):
    """Every block fit at the corner; the plant file and what the figures need."""
    jobs = block_jobs(corner)
    logs = run_many(list(jobs.values()), WORKERS)
    blocks = block_figures(corner, jobs, logs)

    fit = fit_loop(corner)
    rings = fit.pop("rings")
    unit = unit_current(fit["pumps"], corner.vdd)
    table = all_bands(rings.curves)
    document = plant(corner, rings.vtunes, table, rings.curves, unit, fit["filter"], blocks, fit["delivery"])
    (corner.folder / "plant.json").write_text(json.dumps(document, indent=1) + "\n")
    return {"plant": document, "net_charge_c": blocks["net_charge_c"], "pfd_reset_s": blocks["pfd_reset_s"], **fit}
