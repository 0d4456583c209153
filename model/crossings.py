import os
import resource
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import measure, ring
from model.spice import LEVELS, ROOT, SimulationError, prepare, printed, run

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"
LIMITS = ROOT / "signoff/pangolin.limits.toml"
CONFIGURATION = ROOT / "signoff/pangolin.toml"
FOLDER = ROOT / "build/crossings"

# Each crossing takes its devices, supply, temperature and passives from one of the
# locked corners.
CROSSINGS = {
    "ss_cold": {"process": "ss", "vdd": "ss", "temp": "ff", "passives": "ss"},
    "ff_hot_low": {"process": "ff", "vdd": "ss", "temp": "ss", "passives": "ff"},
    "ss_passives_low": {"process": "ss", "vdd": "ss", "temp": "ss", "passives": "ff"},
    "ff_passives_high": {"process": "ff", "vdd": "ff", "temp": "ff", "passives": "ss"},
}


# CORNERS

@dataclass
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    folder: Path

    @property
    def header(self):
        return self.folder / "header.spice"

    @property
    def netlist(self):
        return self.folder / "cells.spice"

    def header_text(self):
        lines = [f"* {self.name}", f".include {MODELS}/7nm_{self.process.upper()}.pm", ".option seed=1",
                 f".temp {self.temp:g}", f".param vdd={self.vdd:g}"]
        lines += [f".param {key}={value}" for key, value in self.params.items()]
        return "\n".join(lines) + "\n"

    def write(self):
        """The header in signoff's form and every leaf block of ip/ as the netlist."""
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header.write_text(self.header_text())
        cells = [f"* {path.stem}\n{path.read_text()}" for path in leaf_cells()]
        self.netlist.write_text("* Every leaf block of ip/\n" + "\n".join(cells))
        return self


def leaf_cells():
    levels = {ROOT / level for level in LEVELS}
    cells = [path for path in sorted((ROOT / "ip").glob("*.sp")) if path not in levels]
    if not cells:
        raise SimulationError("ip/ holds no leaf block")
    return cells


def locked_corners(path=LIMITS):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text())["corner"]}
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


def corner(name, folder=FOLDER, limits=LIMITS):
    """A locked corner, or a crossing of them, ready to run."""
    corners = locked_corners(limits)
    parts = CROSSINGS.get(name, dict.fromkeys(("process", "vdd", "temp", "passives"), name))
    if any(part not in corners for part in parts.values()):
        raise ValueError(f"unknown corner or crossing '{name}'")
    params = dict(corners[parts["process"]]["params"])
    for key in ("rscale", "cscale"):
        params[key] = corners[parts["passives"]]["params"][key]
    return Crossing(name, corners[parts["process"]]["process"], float(corners[parts["vdd"]]["vdd"]),
                    float(corners[parts["temp"]]["temp"]), params, Path(folder) / name)


# PRINTED FIGURES

def records(log, first):
    """The 'key=value key=value' lines that a deck echoes, each starting with key first.
    A line reporting 'failed' keeps that word as the key 'failed'."""
    found = []
    for line in log.splitlines():
        if not line.startswith(f"{first}="):
            continue
        record = {}
        for word in line.split():
            key, equals, value = word.partition("=")
            if word == "failed":
                record["failed"] = True
            elif equals and key and value:
                record[key] = value
            else:
                raise SimulationError(f"cannot read '{word}' in '{line.strip()}'")
        found.append(record)
    if not found:
        raise SimulationError(f"the run printed no line starting with {first}=")
    return found


def number(record, key):
    try:
        return float(record[key])
    except KeyError:
        raise SimulationError(f"no {key} in {record}") from None
    except ValueError:
        raise SimulationError(f"{key}={record[key]} is not a number") from None


def case(record, keys):
    return " ".join(f"{key}={record[key]}" for key in keys if key in record)


@dataclass
class Verdict:
    failures: list
    summary: str

    @property
    def passed(self):
        return not self.failures

    def row(self):
        verdict = "pass" if self.passed else "FAIL " + "; ".join(self.failures)
        return f"{verdict} ({self.summary})" if self.summary else verdict


def row_limit(name, bound, path=CONFIGURATION):
    """A bound of one of the project's own rows in the sign-off configuration."""
    for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
        if spec.get("name") == name and bound in spec:
            return float(spec[bound])
    raise ValueError(f"{path}: no {bound} for row {name}")


# DETECTOR
# A 50 ps lead or lag must give 50 ps of net pulse within 20%, and a 5 ps lag at least
# half its own width, or there is a dead zone. The reset overlap must span three
# switching times of the pump, read as up's 10-90% rise into the switch load.
PFD_LAG_PS = 50
PFD_GAIN_TOLERANCE = 0.2
PFD_SMALL_LAG_PS = 5
PFD_RESET_EDGES = 3


def judge_pfd(log):
    late, early, small = (printed(log, f"net_ps_{name}") for name in ("lag50", "advance50", "lag5"))
    reset, rise = printed(log, "reset_width_ps"), printed(log, "up_rise_10_90_ps")
    failures = [f"net {value:.1f} ps for {name}"
                for name, value, expected in (("a 50 ps lag", late, PFD_LAG_PS), ("a 50 ps lead", early, -PFD_LAG_PS))
                if abs(value / expected - 1) > PFD_GAIN_TOLERANCE]
    if small < PFD_SMALL_LAG_PS / 2:
        failures.append(f"net {small:.1f} ps for a 5 ps lag")
    if reset < PFD_RESET_EDGES * rise:
        failures.append(f"reset overlap {reset:.1f} ps against a {rise:.1f} ps rise")
    return Verdict(failures, f"reset {reset:.0f} ps, {small:.1f} ps net for a 5 ps lag")


# PUMP
# The window budget of the loop gain: up and down each within 5% of their mid-window
# value at the lowest and highest codes, at both sides of the top bit's step and at
# code 32, and within 5% of each other there. The unit current is meant to be a share
# of vdd across a resistor of the filter's kind, so Icp R1 / vdd at code 32 must also
# hold within 5% of typical.
PUMP_CODES = (0, 32, 63, 64, 127, 128, 255)
PUMP_TOLERANCE_PCT = 5


def icp_r1_scale(corner, typical):
    """The factor that turns Icp's ratio to typical into the ratio of Icp R1 / vdd."""
    return (corner.params["rscale"] / corner.vdd) / (typical.params["rscale"] / typical.vdd)


def judge_pump(log, typical, scale):
    deviations = {f"{side} at code {code}": printed(log, f"{side}_dev_pct_code{code}")
                  for code in PUMP_CODES for side in ("up", "dn")}
    mismatches = {f"code {code}": printed(log, f"mismatch_pct_code{code}") for code in PUMP_CODES}
    deviation_case, deviation = measure.worst(deviations)
    mismatch_case, _ = measure.worst({key: abs(value) for key, value in mismatches.items()})
    mismatch = mismatches[mismatch_case]

    failures = []
    if deviation > PUMP_TOLERANCE_PCT:
        failures.append(f"{deviation_case} {deviation:.1f}% off mid-window")
    if abs(mismatch) > PUMP_TOLERANCE_PCT:
        failures.append(f"up against down {mismatch:+.1f}% at {mismatch_case}")
    middle = printed(log, "up_mid_ua_code32")
    gain = middle / printed(typical, "up_mid_ua_code32") * scale - 1
    if abs(gain) * 100 > PUMP_TOLERANCE_PCT:
        failures.append(f"Icp R1 / vdd {gain * 100:+.1f}% against typical")
    return Verdict(failures, f"{middle:.1f} uA at code 32, {deviation:.1f}% over the window, "
                             f"{mismatch:+.1f}% up against down, Icp R1 / vdd {gain * 100:+.1f}%")


# PRESET
# Taps at a fixed share of vdd (0.20, 0.35 and 0.50 V at 0.70 V), held to 2 mV. The
# settling limit is twice the search's eight settle cycles, because the 64-cycle count
# that follows averages out a 2 mV tail.
PRESET_TAPS = {"low": 2 / 7, "centre": 1 / 2, "high": 5 / 7}
PRESET_TAP_PCT = 2
PRESET_HELD_MV = 2
PRESET_SETTLE_NS = 64


def judge_preset(log, vdd):
    failures = []
    taps = {}
    for name, share in PRESET_TAPS.items():
        taps[name] = printed(log, f"tap_{name}_v")
        if abs(taps[name] / (share * vdd) - 1) * 100 > PRESET_TAP_PCT:
            failures.append(f"{name} tap {taps[name]:.3f} V against {share * vdd:.3f} V")
        held = printed(log, f"held_{name}_error_mv")
        if abs(held) > PRESET_HELD_MV:
            failures.append(f"{name} tap held {held:+.2f} mV off")
    settle = printed(log, "settle_ns")
    if not 0 < settle <= PRESET_SETTLE_NS:
        failures.append(f"settles in {settle:.1f} ns")
    return Verdict(failures, f"taps {' / '.join(f'{tap:.3f}' for tap in taps.values())} V, settles in {settle:.1f} ns")


# BIAS
# The bias must start within the cold start's 0.25 us, counted here from the start of
# the supply ramp, park its outputs within 50 mV of their rails while disabled, come
# back on, and keep its currents within a factor of 2 of the typical corner. The
# disabled supply current is leakage and is only printed.
BIAS_CURRENTS = ("supply_ua", "nbias_ua_per_fin", "pbias_ua_per_fin")
BIAS_FACTOR = 2
BIAS_START_NS = 250
BIAS_PARKED_V = 0.05
BIAS_RESTART_PCT = 1


def judge_bias(log, typical):
    ratios = {}
    for name in BIAS_CURRENTS:
        ratio = printed(log, name) / printed(typical, name)
        if ratio <= 0:
            raise ValueError(f"{name} changes sign against the typical corner")
        ratios[name] = ratio
    farthest, spread = measure.worst({name: max(ratio, 1 / ratio) for name, ratio in ratios.items()})

    failures = []
    if spread > BIAS_FACTOR:
        failures.append(f"{farthest} {ratios[farthest]:.2f} times typical")
    start = printed(log, "start_ns")
    if not 0 < start <= BIAS_START_NS:
        failures.append(f"starts in {start:.0f} ns")
    for name in ("off_nbias_v", "off_pbias_drop_v", "off_pload_drop_v"):
        if abs(printed(log, name)) > BIAS_PARKED_V:
            failures.append(f"{name} {printed(log, name) * 1e3:.0f} mV")
    restart = printed(log, "restart_nbias_v") / printed(log, "on_nbias_v") - 1
    if abs(restart) * 100 > BIAS_RESTART_PCT:
        failures.append(f"nbias {restart * 100:+.1f}% after the restart")
    supply, off = printed(log, "supply_ua"), printed(log, "off_supply_ua")
    return Verdict(failures, f"{supply:.0f} uA, {ratios[farthest]:.2f} times typical at most, "
                             f"starts in {start:.0f} ns, {off:.2f} uA disabled")


# DIVIDERS AND CONVERTER
# Counts of the runs each deck makes, so that a short log fails.
DIV2_RUNS = 6
TSPC_RUNS = 20
CONVERTER_RUNS = 5
RATIO_TOLERANCE = 0.02
CONVERTER_DUTY_PCT = (45, 55)


def measured_runs(log, first, key, count):
    """The runs that printed key, after checking that every run printed it."""
    runs = [record for record in records(log, first) if key in record or "failed" in record]
    if len(runs) != count:
        raise SimulationError(f"{len(runs)} of {count} runs printed {key}")
    return runs


def judge_div2(log):
    runs = measured_runs(log, "band", "ratio", DIV2_RUNS)
    failures = [f"{case(run, ('band', 'vtune'))} failed" for run in runs if "failed" in run]
    measured = [run for run in runs if "failed" not in run]
    failures += [f"ratio {number(run, 'ratio'):.3f} at {number(run, 'f_in_ghz'):.2f} GHz"
                 for run in measured if abs(number(run, "ratio") - 2) > RATIO_TOLERANCE]
    inputs = [number(run, "f_in_ghz") for run in measured] or [np.nan]
    return Verdict(failures, f"divides by 2 from {min(inputs):.2f} to {max(inputs):.2f} GHz")


def judge_tspc(log):
    runs = measured_runs(log, "f_ghz", "ratio", TSPC_RUNS)
    failures = []
    for run in runs:
        label = case(run, ("f_ghz", "code"))
        if "failed" in run:
            failures.append(f"{label} failed")
        elif abs(number(run, "ratio") - number(run, "expected")) > RATIO_TOLERANCE:
            failures.append(f"{label} divides by {number(run, 'ratio'):.2f}, not {number(run, 'expected'):.0f}")
    inputs = [number(run, "f_ghz") for run in runs]
    return Verdict(failures, f"8, 9 and 10 from {min(inputs):.2f} to {max(inputs):.2f} GHz")


def judge_converter(log):
    runs = measured_runs(log, "band", "duty_pct", CONVERTER_RUNS)
    failures = [f"{case(run, ('band', 'vtune'))} failed" for run in runs if "failed" in run]
    measured = [run for run in runs if "failed" not in run]
    low, high = CONVERTER_DUTY_PCT
    failures += [f"duty {number(run, 'duty_pct'):.1f}% at {number(run, 'f_ghz'):.2f} GHz"
                 for run in measured if not low <= number(run, "duty_pct") <= high]
    duties = [number(run, "duty_pct") for run in measured] or [np.nan]
    inputs = [number(run, "f_ghz") for run in measured] or [np.nan]
    return Verdict(failures, f"duty {min(duties):.1f} to {max(duties):.1f}% from {min(inputs):.2f} to "
                             f"{max(inputs):.2f} GHz")


# RING
# Bands at both ends and either side of the middle, read at the window's ends and
# middle, and the lock point of both ends of the range. The gain, swing and centring
# limits are those of the vco bench's rows. Every step, the lock point's search
# included, is read over about 2 ns, because band 0 runs near 1.9 GHz in the fast, cold
# case with high passives, which leaves a single rising edge in the vco bench's 1 ns read.
RING_BANDS = (0, 7, 8, 15)
RING_TARGETS_HZ = (4.0e9, 5.0e9)
RING_DWELL_S = ring.SETTLE_S + 2.0e-9


def ring_points(vdd):
    return [ring.WINDOW_MARGIN, vdd / 2, vdd - ring.WINDOW_MARGIN]


def judge_ring(runs, locks, vdd, configuration=CONFIGURATION):
    """runs holds each band's (frequencies, swings) at ring_points, and locks each target's
    (band, vtune, {tap: frequency}) from ring.search_lock_point, or the reason it failed."""
    least_gain = row_limit("tuning_gain_sign", "min", configuration) * 1e9
    swing_low = row_limit("swing_low", "min", configuration) / 1e3
    swing_high = row_limit("swing_high", "max", configuration) / 1e3
    centring = row_limit("target_centring", "min", configuration)
    points = ring_points(vdd)

    failures = []
    gains = {band: ring.tuning_gains(points, frequencies) for band, (frequencies, *_) in runs.items()}
    flattest_band, flattest = measure.worst({band: float(np.max(gain)) for band, gain in gains.items()})
    if flattest > -least_gain:
        failures.append(f"gain {flattest / 1e9:+.3f} GHz/V in band {flattest_band}")
    swings = {(band, point): swing for band, (_, values, *_) in runs.items() for point, swing in zip(points, values)}
    for (band, point), swing in swings.items():
        if not swing_low <= swing <= swing_high:
            failures.append(f"swing {swing * 1e3:.0f} mV in band {band} at {point:.3f} V")

    held = []
    for target, lock in locks.items():
        if isinstance(lock, str):
            failures.append(lock)
            continue
        band, vtune, taps = lock
        depth = ring.centring_pct({band: np.array(list(taps.values()))}, target)
        if depth < centring or not points[0] <= vtune <= points[-1]:
            failures.append(f"{target / 1e9:.1f} GHz {depth:.0f}% inside band {band} at {vtune:.3f} V")
        held.append(f"{target / 1e9:.1f} GHz in band {band} at {vtune:.3f} V")

    frequencies = np.concatenate([frequency for frequency, *_ in runs.values()])
    every_gain = np.concatenate(list(gains.values()))
    summary = (f"{frequencies.min() / 1e9:.2f} to {frequencies.max() / 1e9:.2f} GHz, "
               f"{every_gain.max() / 1e9:.2f} to {every_gain.min() / 1e9:.2f} GHz/V, "
               f"swing {min(swings.values()) * 1e3:.0f} to {max(swings.values()) * 1e3:.0f} mV, "
               + ", ".join(held))
    return Verdict(failures, summary)


def check_ring(corner):
    runs = ring.tuning_runs(corner, RING_BANDS, ring_points(corner.vdd), "ring", workers=1, dwell=RING_DWELL_S)
    locks = {}
    for target in RING_TARGETS_HZ:
        try:
            locks[target] = ring.search_lock_point(corner, target, f"lock_{target / 1e9:.1f}ghz", workers=1,
                                            dwell=RING_DWELL_S)
        except SimulationError as failure:
            locks[target] = str(failure)
    return judge_ring(runs, locks, corner.vdd)


# RUNS

def deck_log(corner, block):
    return run(prepare(corner, block), f"bench/{block}.sp", {})


class Typical:
    """Block logs at the typical corner, each run once when first needed."""

    def __init__(self, folder):
        self.corner = corner("tt", folder)
        self.logs = {}

    def log(self, block):
        if block not in self.logs:
            self.logs[block] = deck_log(self.corner.write(), block)
        return self.logs[block]


CHECKS = {
    "pfd": lambda corner, typical: judge_pfd(deck_log(corner, "pfd")),
    "pump": lambda corner, typical: judge_pump(deck_log(corner, "pump"), typical.log("pump"),
                                               icp_r1_scale(corner, typical.corner)),
    "preset": lambda corner, typical: judge_preset(deck_log(corner, "preset"), corner.vdd),
    "bias": lambda corner, typical: judge_bias(deck_log(corner, "bias"), typical.log("bias")),
    "div2": lambda corner, typical: judge_div2(deck_log(corner, "div2")),
    "div_tspc": lambda corner, typical: judge_tspc(deck_log(corner, "div_tspc")),
    "cml2cmos": lambda corner, typical: judge_converter(deck_log(corner, "cml2cmos")),
    "ring": lambda corner, typical: check_ring(corner),
}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_crossings(blocks=None, names=None, folder=FOLDER):
    """(block, crossing, verdict, CPU seconds) for each block at each crossing, one run at a time.
    names may also hold locked corners, to recheck a mended block there."""
    blocks = blocks or list(CHECKS)
    typical = Typical(folder)
    rows = []
    for name in names or CROSSINGS:
        crossing = corner(name, folder).write()
        for block in blocks:
            start = cpu_seconds()
            try:
                verdict = CHECKS[block](crossing, typical)
            except (SimulationError, ValueError) as failure:
                verdict = Verdict([f"did not run: {failure}"], "")
            rows.append((block, name, verdict, cpu_seconds() - start))
            print(f"{block:<9} {name:<17} {rows[-1][3] / 60:6.2f} min  {verdict.row()}", flush=True)
    return rows
