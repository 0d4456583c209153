from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import measure
from model.mismatch import scatter
from model.quadrature import sigma_per_fin
from model.ring import MAX_STEP_S, PHASES
from model.ring import search_lock_point as ring_lock_point
from model.ring import stimulus
from model.spice import SimulationError, prepare, run

TARGET_HZ = 4.5e9
SEEDS = tuple(range(1, 11))
READ_S = (3.0e-9, 5.0e-9)  # two edges even at 1 GHz, so a badly pulled seed still reads
STOP_S = 5.1e-9
WORKERS = 2

# Band and vtune for 4.5 GHz without mismatch, from one lock point search a corner
LOCK_POINTS = {
    "tt": (9, 0.29555),
    "ss": (12, 0.33866),
}

# The bias is instantiated in the deck, and offsets go only on instances inside a
# subcircuit, so the deck instantiates it through this wrapper.
WRAPPER = """
.subckt bias_wrap en quiet nbias pbias pload ntail vdd vss
Xcore en quiet nbias pbias pload ntail vdd vss bias
.ends bias_wrap
"""
GROUPS = {
    "both": (("bias_wrap", "Xcore"), ("vco", "Xswing")),
    "bias": (("bias_wrap", "Xcore"),),
    "swing": (("vco", "Xswing"),),
}


# MEASUREMENT

def moves_pct(nominal, frequencies):
    """Each frequency's move from the nominal one, in percent."""
    if not np.isfinite(nominal) or nominal <= 0:
        raise ValueError(f"nominal frequency {nominal} is not positive")
    if not frequencies:
        raise ValueError("no frequencies to compare")
    moves = {}
    for name, value in frequencies.items():
        if value is None or not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name}: frequency {value} is not positive")
        moves[name] = (value - nominal) / nominal * 100
    return moves


def worst_move(moves):
    """Name and signed value of the largest move in either direction."""
    name, _ = measure.worst({key: abs(value) for key, value in moves.items()})
    return name, moves[name]


def read_frequency(folder, vdd):
    data = measure.read_wrdata(folder / "ring.txt", [f"v({phase})" for phase in PHASES])
    edges = measure.crossings(data["time"], data["v(clk0)"], vdd / 2, "rise")
    return measure.edge_frequency(edges, *READ_S)


# RUNS

def lock_point(corner):
    if corner.name in LOCK_POINTS:
        return LOCK_POINTS[corner.name]
    band, vtune, _ = ring_lock_point(corner, TARGET_HZ, "lock_4.5g")
    return band, vtune


def job(corner, band, vtune, group=None, seed=None):
    """One run folder at the band and vtune, with seed's offsets on group, or none."""
    name = "nominal" if group is None else f"{group}_seed{seed}"
    folder = prepare(corner, f"bias_mismatch_{name}")
    cells = folder / "cells.spice"
    text = cells.read_text() + WRAPPER
    if group is not None:
        text, offsets = scatter(text, sigma_per_fin(), seed, GROUPS[group])
        rows = [f"{path},{nfin},{offset:.6e}" for path, nfin, offset in offsets]
        (folder / "offsets.csv").write_text("device,nfin,delvtrand_v\n" + "\n".join(rows) + "\n")
    cells.write_text(text)
    (folder / "stimulus.spice").write_text(stimulus(corner.vdd, [vtune]))
    settings = {"band": band, "dv": "0", "tstop": f"{STOP_S:.4e}", "maxstep": f"{MAX_STEP_S:.1e}"}
    return folder, "bench/bias_mismatch.sp", settings


def run_seeds(corner, groups, seeds=SEEDS, workers=WORKERS):
    """Nominal frequency and each (group, seed)'s frequency, None where the ring gave none."""
    band, vtune = lock_point(corner)
    cases = [(None, None)] + [(group, seed) for group in groups for seed in seeds]
    jobs = [job(corner, band, vtune, group, seed) for group, seed in cases]

    def attempt(one):
        try:
            run(*one)
            return read_frequency(one[0], corner.vdd)
        except (SimulationError, ValueError):
            return None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        frequencies = dict(zip(cases, pool.map(attempt, jobs)))
    return band, vtune, frequencies


def bias_mismatch(corner, groups=tuple(GROUPS)):
    """Figures by name, and the cases whose ring gave no frequency."""
    band, vtune, frequencies = run_seeds(corner, groups)
    nominal = frequencies.pop((None, None))
    if nominal is None:
        raise SimulationError("the nominal run gave no frequency")
    result = {"band": band, "vtune_v": vtune, "nominal_ghz": nominal / 1e9}
    failed = [f"{group} seed {seed}" for (group, seed), value in frequencies.items() if value is None]
    for group in groups:
        read = {seed: frequencies[(group, seed)] for seed in SEEDS if frequencies[(group, seed)] is not None}
        for seed, value in read.items():
            result[f"{group}_seed{seed}_ghz"] = value / 1e9
        if not read:
            continue
        moves = moves_pct(nominal, read)
        for seed, value in moves.items():
            result[f"{group}_seed{seed}_move_pct"] = value
        seed, value = worst_move(moves)
        result[f"{group}_worst_seed"] = seed
        result[f"{group}_worst_move_pct"] = value
    return result, failed
