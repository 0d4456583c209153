import os

from model import measure
from model.ring import MAX_STEP_S
from model.ring import lock_point as ring_lock_point
from model.mismatch import scatter
from model.spice import SimulationError, prepare, run_many

TARGETS_HZ = (4.0e9, 5.0e9)
SEEDS = tuple(range(1, 11))
PHASES = ("clk0", "clk90", "clk180", "clk270")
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

def phase_run(corner, target_hz, band, vtune, seed, stop):
    """One run folder at the band and vtune, with seed's offsets, or none for seed None."""
    name = f"quad_{label(target_hz)}_" + ("nominal" if seed is None else f"seed{seed}")
    folder = prepare(corner, name)
    if seed is not None:
        cells = folder / "cells.spice"
        text, offsets = scatter(cells.read_text(), sigma_per_fin(), seed)
        cells.write_text(text)
        rows = [f"{path},{nfin},{offset:.6e}" for path, nfin, offset in offsets]
        (folder / "offsets.csv").write_text("device,nfin,delvtrand_v\n" + "\n".join(rows) + "\n")
    settings = {"band": band, "vt": f"{vtune:.5f}", "tstop": f"{stop:.4e}", "maxstep": f"{MAX_STEP_S:.1e}"}
    return folder, "bench/quadrature.sp", settings


def spacing(folder, vdd, window):
    data = measure.read_wrdata(folder / "phases.txt", [f"v({phase})" for phase in PHASES])
    edges = [measure.crossings(data["time"], data[f"v({phase})"], vdd / 2, "rise") for phase in PHASES]
    return measure.spacing_errors(edges, *window)


def run_phases(corner, seeds, stop, windows):
    """Spacing errors of every seed (None for no mismatch) at each target, for each window,
    keyed by (target, seed, window)."""
    points = {target: lock_point(corner, target) for target in TARGETS_HZ}
    cases = [(target, seed) for target in TARGETS_HZ for seed in seeds]
    jobs = [phase_run(corner, target, *points[target], seed, stop) for target, seed in cases]
    run_many(jobs, WORKERS)

    errors = {}
    for (target, seed), (folder, _, _) in zip(cases, jobs):
        for window in windows:
            errors[(target, seed, window)] = spacing(folder, corner.vdd, window)
    return points, errors


def write_spacings(path, errors):
    pairs = zip(PHASES, PHASES[1:] + PHASES[:1])
    lines = ["target_ghz,seed," + ",".join(f"{early}_{late}_error_deg" for early, late in pairs)]
    for (target, seed, _), values in errors.items():
        name = "nominal" if seed is None else seed
        lines.append(f"{target / 1e9:g},{name}," + ",".join(f"{value:.4f}" for value in values))
    path.write_text("\n".join(lines) + "\n")


# BENCHES

def quadrature(corner):
    points, errors = run_phases(corner, (None,) + SEEDS, READ_S[1], [READ_S])
    result = {}
    for target, (band, vtune) in points.items():
        result[f"band_{label(target)}"] = band
        result[f"vtune_{label(target)}_v"] = vtune
        result[f"nominal_{label(target)}_error_deg"] = measure.worst_error(errors[(target, None, READ_S)])
    for seed in SEEDS:
        result[f"seed{seed}_error_deg"] = measure.worst_error([errors[(target, seed, READ_S)]
                                                              for target in TARGETS_HZ])
    result["error_deg"] = measure.worst_error([result[f"seed{seed}_error_deg"] for seed in SEEDS])
    result["seeds"] = len({seed for _, seed, _ in errors if seed is not None})
    return result, errors


def settling(corner, seeds=SEEDS):
    """Worst error read early in a short run against the same seeds read after settling."""
    _, errors = run_phases(corner, seeds, SETTLED_S[1], [READ_S, SETTLED_S])
    result = {}
    for window, name in ((READ_S, "early"), (SETTLED_S, "settled")):
        for target in TARGETS_HZ:
            worst = measure.worst_error([errors[(target, seed, window)] for seed in seeds])
            result[f"{name}_{label(target)}_error_deg"] = worst
        result[f"{name}_error_deg"] = measure.worst_error([errors[key] for key in errors if key[2] == window])
    result["settling_shift_deg"] = result["settled_error_deg"] - result["early_error_deg"]
    return result
