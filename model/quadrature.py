import os

from model import measure
from model.ring import MAX_STEP_S
from model.ring import shared_lock_point as ring_lock_point
from model.mismatch import scatter
from model.sampler import PHASES, SWITCHES, sampling_edges, switch_device, turn_off_levels
from model.spice import ROOT, SimulationError, prepare, run_many

TARGETS_HZ = (4.0e9, 5.0e9)
SEEDS = tuple(range(1, 11))
DECK = "bench/quadrature.sp"
READ_S = (3e-9, 4e-9)  # a spacing is a ratio, so the bias's slow settling barely moves it
SETTLED_S = (25e-9, 26e-9)
WORKERS = 1  # as the supply bench's, to leave the closed loops their cores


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


def run_phases(corner, seeds, stop, windows):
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

    run_many(jobs, WORKERS)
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

def quadrature(corner):
    points, readings, levels = run_phases(corner, (None,) + SEEDS, READ_S[1], [READ_S])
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
