import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import measure
from model.ring import shared_lock_point as ring_lock_point
from model.mismatch import offset_devices, offset_one, scatter
from model.sampler import PHASES, SWITCHES, sampling_edges, switch_device, turn_off_levels
from model.spice import ROOT, SimulationError, prepare, run_many
from model.ring import BAND_STEP_S, BANDS, shared_tuning_runs, window_points

TARGETS_HZ = (4.0e9, 5.0e9)
SEEDS = tuple(range(1, 11))
DECK = "bench/quadrature.sp"
READ_S = (3e-9, 4e-9)  # a spacing is a ratio, so the bias's slow settling barely moves it
SETTLED_S = (25e-9, 26e-9)
WORKERS = 1  # as the supply bench's, to leave the closed loops their cores
# At 4 ps the integration error on the converters' falling edges beats with the time grid
# and moved one spacing by up to 0.6 deg at ff. At 2 ps it stays under 0.1 deg.
MAX_STEP_S = 2e-12


def lock_point(corner, target_hz):
    """Band and tuning voltage that give target_hz at the corner."""
    band, vtune, _ = ring_lock_point(corner, target_hz, f"lock_{target_hz / 1e9:.1f}g")
    return band, vtune


def sigma_per_fin(environment=os.environ):
    try:
        value = float(environment["SIGNOFF_VT_SIGMA_FIN"])
    except KeyError:
        raise SimulationError("SIGNOFF_VT_SIGMA_FIN is not set; run through signoff") from None
    if not value > 0:
        raise SimulationError(f"SIGNOFF_VT_SIGMA_FIN is {value}, expected a positive sigma")
    return value


def label(target_hz):
    return f"{target_hz / 1e9:g}ghz"


# RUNS

def scattered_deck(folder, seed):
    """The deck with cells.spice written into it and seed's offset on every device, saved
    in folder. Returns its path and the offsets as (device path, nfin, volts)."""
    deck = (ROOT / DECK).read_text()
    include = ".include cells.spice"
    if deck.count(include) != 1:
        raise SimulationError(f"{DECK} must include cells.spice exactly once")
    whole = deck.replace(include, (folder / "cells.spice").read_text())
    text, offsets = scatter(whole, sigma_per_fin(), seed)
    path = folder / "quadrature_scattered.sp"
    path.write_text(text)
    return path, offsets


def phase_run(corner, target_hz, band, vtune, seed, stop):
    """One run folder at the band and vtune, with seed's offsets, or none for seed None.
    Returns the job and each phase's switch device."""
    name = f"quad_{label(target_hz)}_" + ("nominal" if seed is None else f"seed{seed}")
    folder = prepare(corner, name)
    if seed is None:
        deck = DECK
        text = (ROOT / DECK).read_text()
        switches = {phase: switch_device(text) for phase in PHASES}
    else:
        deck, offsets = scattered_deck(folder, seed)
        text = deck.read_text()
        switches = {phase: switch_device(text, instance) for phase, instance in SWITCHES.items()}
        rows = [f"{path},{nfin},{offset:.6e}" for path, nfin, offset in offsets]
        (folder / "offsets.csv").write_text("device,nfin,delvtrand_v\n" + "\n".join(rows) + "\n")
    settings = {"band": band, "vt": f"{vtune:.5f}", "tstop": f"{stop:.4e}", "maxstep": f"{MAX_STEP_S:.1e}"}
    return (folder, str(deck), settings), switches


def read_phases(folder, vdd, levels, window):
    """Falling-edge spacing errors at the switches' levels, rising-edge spacing errors at
    vdd/2, each phase's duty cycle at vdd/2 and clk0's frequency, over window."""
    data = measure.read_wrdata(folder / "phases.txt", [f"v({phase})" for phase in PHASES])
    falls = sampling_edges(data, levels)
    rises = [measure.crossings(data["time"], data[f"v({phase})"], vdd / 2, "rise") for phase in PHASES]
    middles = [measure.crossings(data["time"], data[f"v({phase})"], vdd / 2, "fall") for phase in PHASES]
    return {"fall": measure.spacing_errors(falls, *window),
            "rise": measure.spacing_errors(rises, *window),
            "duty": [measure.duty_cycle(rise, fall, *window) * 100 for rise, fall in zip(rises, middles)],
            "frequency": measure.edge_frequency(rises[0], *window)}


def run_phases(corner, seeds, stop, windows, workers=WORKERS):
    """Readings of every seed (None for no mismatch) at each target, for each window,
    keyed by (target, seed, window), and the switches' turn-off levels by (seed, phase)."""
    points = {target: lock_point(corner, target) for target in TARGETS_HZ}
    cases = [(target, seed) for target in TARGETS_HZ for seed in seeds]
    made = [phase_run(corner, target, *points[target], seed, stop) for target, seed in cases]
    jobs = [job for job, _ in made]

    # A seed's offsets do not depend on the target, so one sweep serves both targets.
    devices = {}
    for (target, seed), (_, switches) in zip(cases, made):
        for phase, device in switches.items():
            devices[f"{'n' if seed is None else seed}_{phase}"] = device
    found = turn_off_levels(jobs[0][0], devices)
    levels = {(seed, phase): found[f"{'n' if seed is None else seed}_{phase}"] for seed in seeds for phase in PHASES}

    run_many(jobs, workers)
    readings = {}
    for (target, seed), (folder, _, _) in zip(cases, jobs):
        own = {phase: levels[(seed, phase)] for phase in PHASES}
        for window in windows:
            readings[(target, seed, window)] = read_phases(folder, corner.vdd, own, window)
    return points, readings, levels


def write_spacings(path, readings):
    pairs = list(zip(PHASES, PHASES[1:] + PHASES[:1]))
    lines = ["target_ghz,seed,"
             + ",".join(f"{early}_{late}_error_deg" for early, late in pairs) + ","
             + ",".join(f"{early}_{late}_rise_error_deg" for early, late in pairs) + ","
             + ",".join(f"{phase}_duty_pct" for phase in PHASES)]
    for (target, seed, _), reading in readings.items():
        name = "nominal" if seed is None else seed
        values = list(reading["fall"]) + list(reading["rise"]) + list(reading["duty"])
        lines.append(f"{target / 1e9:g},{name}," + ",".join(f"{value:.4f}" for value in values))
    path.write_text("\n".join(lines) + "\n")


# BENCHES

def quadrature(corner, workers=WORKERS):
    points, readings, levels = run_phases(corner, (None,) + SEEDS, READ_S[1], [READ_S], workers)
    result = {}
    for phase in PHASES:
        result[f"level_{phase}_v"] = levels[(None, phase)]
    for target, (band, vtune) in points.items():
        nominal = readings[(target, None, READ_S)]
        result[f"band_{label(target)}"] = band
        result[f"vtune_{label(target)}_v"] = vtune
        result[f"nominal_{label(target)}_error_deg"] = measure.worst_error(nominal["fall"])
        result[f"nominal_{label(target)}_rise_error_deg"] = measure.worst_error(nominal["rise"])
        for phase, duty in zip(PHASES, nominal["duty"]):
            result[f"nominal_{label(target)}_{phase}_duty_pct"] = duty
    for seed in SEEDS:
        taken = [readings[(target, seed, READ_S)] for target in TARGETS_HZ]
        result[f"seed{seed}_error_deg"] = measure.worst_error([reading["fall"] for reading in taken])
        result[f"seed{seed}_rise_error_deg"] = measure.worst_error([reading["rise"] for reading in taken])
    # A seed's bias offsets move every current, so its ring can run off the target.
    for target in TARGETS_HZ:
        frequencies = [readings[(target, seed, READ_S)]["frequency"] for seed in SEEDS]
        result[f"seed_min_{label(target)}_ghz"] = min(frequencies) / 1e9
        result[f"seed_max_{label(target)}_ghz"] = max(frequencies) / 1e9
    duties = [duty for (_, seed, _), reading in readings.items() if seed is not None for duty in reading["duty"]]
    result["duty_min_pct"] = min(duties)
    result["duty_max_pct"] = max(duties)
    result["rise_error_deg"] = measure.worst_error([result[f"seed{seed}_rise_error_deg"] for seed in SEEDS])
    result["error_deg"] = measure.worst_error([result[f"seed{seed}_error_deg"] for seed in SEEDS])
    result["seeds"] = len({seed for _, seed, _ in readings if seed is not None})
    return result, readings


def settling(corner, seeds=SEEDS):
    """Worst error read early in a short run against the same seeds read after settling."""
    _, readings, _ = run_phases(corner, seeds, SETTLED_S[1], [READ_S, SETTLED_S])
    result = {}
    for window, name in ((READ_S, "early"), (SETTLED_S, "settled")):
        for target in TARGETS_HZ:
            worst = measure.worst_error([readings[(target, seed, window)]["fall"] for seed in seeds])
            result[f"{name}_{label(target)}_error_deg"] = worst
        result[f"{name}_error_deg"] = measure.worst_error([reading["fall"] for key, reading in readings.items()
                                                           if key[2] == window])
    result["settling_shift_deg"] = result["settled_error_deg"] - result["early_error_deg"]
    return result


# SHARES OF ONE SPACING'S SIGMA
# One place of each kind takes a one-sigma offset a device at a time. The ring's rotation
# by two cells maps cell 1 on cell 3 and cell 2 on cell 4, and each converter and switch
# stands for four, so a place's mean square move over the four spacings counts that many
# times. The divider's input (on cell 4) and its dummy (on cell 2) count once each. The
# bias and the swing control feed every cell alike and are left out, as are the band
# drivers, which swing rail to rail, and the slices whose band bit is low.
SHARE_PLACES = ((("vco", "X3"), 2, "half cell"), (("vco", "X4"), 2, "full cell"),
                (("vco", "Xc90"), 4, "converter"), ((None, "Xs90"), 4, "switch"),
                (("vco", "Xdummy"), 1, "dummy"), (("divider", "Xhalf"), 1, "divider input"))
ROLES = {
    "half cell": (("pair", r"NM\d"), ("base tail", r"NT\d"), ("base loads", r"NLB"), ("tuning loads", r"NLT"),
                  ("tuning tail share", r"N(RT|RD|TT)\d"), ("band slices", r"N[WLS](\d)"), (None, r"NG\d")),
    "converter": (("pair", r"NM\d"), ("tail", r"NT\d"), ("first inverter", r"N[PN]1"),
                  ("output inverter", r"N[PN]2")),
    "switch": (("switch", r"NS"),),
    "dummy": (("devices", r"N"),),
}
ROLES["full cell"] = ROLES["half cell"]
ROLES["divider input"] = ROLES["dummy"]
SHARE_WORKERS = 8
# Three sigma a device lifts each move well above the 2 ps step's residue of about 0.1 deg,
# and the move is scaled back to one sigma.
SHARE_SIGMAS = 3


def role(kind, device, band):
    """The device's group within its place, or None for a device left out at the band."""
    for name, pattern in ROLES[kind]:
        match = re.match(pattern, device, re.IGNORECASE)
        if match:
            if name is None:
                return None
            if match.groups() and match.group(1) and match.group(1).isdigit():
                return name if band >> int(match.group(1)) & 1 else None
            return name
    raise ValueError(f"no group for {device} in the {kind}")


def place_devices(text, parent, instance):
    """Names of the devices under one instance, in netlist order."""
    names = []

    def note(path, nfin):
        names.append(path.rsplit(".", 1)[1].upper())
        return 0.0

    offset_devices(text, [(parent, instance)], note)
    return names


def share_table(nominal, moves, copies):
    """Each group's share of one spacing's sigma, in degrees, and each device's.

    nominal holds the four spacing errors without mismatch; moves maps (group, device)
    to the four spacing errors with that device's one-sigma offset, and copies maps each
    group to the places it stands for. A share is the root of the summed mean square move
    over the four spacings, each device's counted copies times.
    """
    nominal = np.asarray(nominal, dtype=float)
    if nominal.shape != (4,):
        raise ValueError(f"nominal holds {nominal.size} spacings, expected 4")
    devices, groups = {}, {}
    for (group, device), errors in moves.items():
        errors = np.asarray(errors, dtype=float)
        if errors.shape != (4,) or not np.all(np.isfinite(errors)):
            raise ValueError(f"{group} {device}: expected four finite spacing errors")
        variance = copies[group] * float(np.mean((errors - nominal) ** 2))
        devices[(group, device)] = np.sqrt(variance)
        groups[group] = groups.get(group, 0.0) + variance
    if not groups:
        raise ValueError("no device was moved")
    total = float(np.sqrt(sum(groups.values())))
    return {group: float(np.sqrt(value)) for group, value in groups.items()}, devices, total


def tuning_bands(corner, workers):
    """The shared tuning runs of every band, side by side, so the lock points need none."""
    vtunes = window_points(corner.vdd)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda band: shared_tuning_runs(corner, [band], vtunes, "band", max_step=BAND_STEP_S),
                      range(BANDS)))


def shares(corner, workers=SHARE_WORKERS):
    """Group shares of one spacing's sigma at each target, from offsets one device at a
    time, scaled to one sigma. Returns {target: (groups, devices, total, nominal, band, vtune)}."""
    tuning_bands(corner, workers)
    sigma = sigma_per_fin()
    whole = None
    result = {}
    for target in TARGETS_HZ:
        band, vtune = lock_point(corner, target)
        settings = {"band": band, "vt": f"{vtune:.5f}", "tstop": f"{READ_S[1]:.4e}", "maxstep": f"{MAX_STEP_S:.1e}"}
        nominal_folder = prepare(corner, f"share_{label(target)}_nominal")
        if whole is None:
            deck = (ROOT / DECK).read_text()
            whole = deck.replace(".include cells.spice", (nominal_folder / "cells.spice").read_text())
        jobs = [(nominal_folder, DECK, settings)]
        cases, copies = [], {}
        for (parent, instance), count, kind in SHARE_PLACES:
            for device in place_devices(whole, parent, instance):
                name = role(kind, device, band)
                if name is None:
                    continue
                group = f"{kind} {name}"
                copies[group] = count
                folder = prepare(corner, f"share_{label(target)}_{instance.lower()}_{device.lower()}")
                text, _ = offset_one(whole, parent, instance, device, SHARE_SIGMAS * sigma)
                path = folder / "quadrature_offset.sp"
                path.write_text(text)
                jobs.append((folder, str(path), settings))
                cases.append((group, device, instance, folder, text))

        # Only the offset switch turns off at a level of its own.
        plain = switch_device(whole)
        devices = {"plain": plain}
        for group, device, instance, folder, text in cases:
            if (None, instance) == SHARE_PLACES[3][0]:
                devices[device] = switch_device(text, instance)
        found = turn_off_levels(nominal_folder, devices)

        run_many(jobs, workers)
        levels = {phase: found["plain"] for phase in PHASES}
        nominal = read_phases(nominal_folder, corner.vdd, levels, READ_S)["fall"]
        moves = {}
        for group, device, instance, folder, _ in cases:
            own = dict(levels)
            if (None, instance) == SHARE_PLACES[3][0]:
                own[PHASES[list(SWITCHES.values()).index(instance)]] = found[device]
            moved = read_phases(folder, corner.vdd, own, READ_S)["fall"]
            moves[(group, device)] = nominal + (moved - nominal) / SHARE_SIGMAS
        groups, each, total = share_table(nominal, moves, copies)
        result[target] = (groups, each, total, nominal, band, vtune)
    return result
