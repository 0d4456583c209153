import re

import numpy as np

from model import measure
from model.fits import passive_scales
from model.spice import SimulationError, prepare, printed, run_many

DECK = "bench/pload_leakage.sp"
BANDS = range(16)
WORKERS = 2
LIMIT_MV = 1.0

# The deck joins the bias's pload to the ring's through a 0 V source, so two nodes of
# the filtered net carry the bench's shunt to ground.
RSHUNT_OHM = 1e10
SHUNTED_NODES = 2


def filtered_current(pdiode_v, pload_v, resistor_ohm, rshunt_ohm=RSHUNT_OHM, shunted_nodes=SHUNTED_NODES):
    """Current flowing into the filtered pload node from its leaking paths (A), which
    leaves through the filter resistor and the bench's shunts."""
    values = {"pdiode": pdiode_v, "pload": pload_v, "resistor": resistor_ohm, "rshunt": rshunt_ohm}
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
    if resistor_ohm <= 0 or rshunt_ohm <= 0:
        raise ValueError("the filter resistor and the shunt must be positive")
    return (pload_v - pdiode_v) / resistor_ohm + shunted_nodes * pload_v / rshunt_ohm


def filter_resistor(netlist, rscale):
    """The filter resistor RF of the bias in ohms, from the corner's netlist."""
    match = re.search(r"^RF\s+pdiode\s+pload\s+\{\s*([0-9.]+)([kKmM]?)\s*\*\s*rscale\s*\}", netlist, re.MULTILINE)
    if not match:
        raise SimulationError("the bias holds no filter resistor RF from pdiode to pload")
    scale = {"": 1.0, "k": 1e3, "K": 1e3, "m": 1e-3, "M": 1e-3}[match.group(2)]
    return float(match.group(1)) * scale * rscale


def band_leakage(log, resistor_ohm):
    """Leakage into the filtered pload and its shift (current x resistor) for one run."""
    pdiode, pload = printed(log, "pdiode_v"), printed(log, "pload_v")
    current = filtered_current(pdiode, pload, resistor_ohm)
    return {"leak_na": current * 1e9, "shift_mv": current * resistor_ohm * 1e3,
            "ring_na": printed(log, "ring_na"), "pload_v": pload}


def worst_shift(rows):
    """Band and row with the largest shift of either sign."""
    band, _ = measure.worst({band: abs(row["shift_mv"]) for band, row in rows.items()})
    return band, rows[band]


def pload_leakage(corner):
    rscale, _ = passive_scales(corner)
    resistor = filter_resistor(corner.netlist.read_text(), rscale)
    jobs = []
    for band in BANDS:
        folder = prepare(corner, f"pload_leakage_b{band}")
        jobs.append((folder, DECK, {"band": band, "vt": f"{corner.vdd / 2:.4f}", "rshunt": f"{RSHUNT_OHM:.1e}"}))
    logs = run_many(jobs, WORKERS)
    rows = {band: band_leakage(log, resistor) for band, log in zip(BANDS, logs)}
    return resistor, rows
